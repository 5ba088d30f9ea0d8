.subckt tx_driver dm dmb dp dpb
+ en_up0 en_up1 en_up2 en_up3 en_up4 en_up5 en_up6 en_up7 en_up8 en_up9 en_up10 en_up11 en_up12 en_up13 en_up14 en_up15
+ en_dn0 en_dn1 en_dn2 en_dn3 en_dn4 en_dn5 en_dn6 en_dn7 en_dn8 en_dn9 en_dn10 en_dn11 en_dn12 en_dn13 en_dn14 en_dn15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ padp padn vddp vddtx vss

* p side slices
XPP0 dm dmb dp dpb en_up0 en_dn0 sel0 pg_p0 ng_p0 vddp vss predrv
XPP1 dm dmb dp dpb en_up1 en_dn1 sel1 pg_p1 ng_p1 vddp vss predrv
XPP2 dm dmb dp dpb en_up2 en_dn2 sel2 pg_p2 ng_p2 vddp vss predrv
XPP3 dm dmb dp dpb en_up3 en_dn3 sel3 pg_p3 ng_p3 vddp vss predrv
XPP4 dm dmb dp dpb en_up4 en_dn4 sel4 pg_p4 ng_p4 vddp vss predrv
XPP5 dm dmb dp dpb en_up5 en_dn5 sel5 pg_p5 ng_p5 vddp vss predrv
XPP6 dm dmb dp dpb en_up6 en_dn6 sel6 pg_p6 ng_p6 vddp vss predrv
XPP7 dm dmb dp dpb en_up7 en_dn7 sel7 pg_p7 ng_p7 vddp vss predrv
XPP8 dm dmb dp dpb en_up8 en_dn8 sel8 pg_p8 ng_p8 vddp vss predrv
XPP9 dm dmb dp dpb en_up9 en_dn9 sel9 pg_p9 ng_p9 vddp vss predrv
XPP10 dm dmb dp dpb en_up10 en_dn10 sel10 pg_p10 ng_p10 vddp vss predrv
XPP11 dm dmb dp dpb en_up11 en_dn11 sel11 pg_p11 ng_p11 vddp vss predrv
XPP12 dm dmb dp dpb en_up12 en_dn12 sel12 pg_p12 ng_p12 vddp vss predrv
XPP13 dm dmb dp dpb en_up13 en_dn13 sel13 pg_p13 ng_p13 vddp vss predrv
XPP14 dm dmb dp dpb en_up14 en_dn14 sel14 pg_p14 ng_p14 vddp vss predrv
XPP15 dm dmb dp dpb en_up15 en_dn15 sel15 pg_p15 ng_p15 vddp vss predrv

* n side slices, lines crossed
XPN0 dmb dm dpb dp en_up0 en_dn0 sel0 pg_n0 ng_n0 vddp vss predrv
XPN1 dmb dm dpb dp en_up1 en_dn1 sel1 pg_n1 ng_n1 vddp vss predrv
XPN2 dmb dm dpb dp en_up2 en_dn2 sel2 pg_n2 ng_n2 vddp vss predrv
XPN3 dmb dm dpb dp en_up3 en_dn3 sel3 pg_n3 ng_n3 vddp vss predrv
XPN4 dmb dm dpb dp en_up4 en_dn4 sel4 pg_n4 ng_n4 vddp vss predrv
XPN5 dmb dm dpb dp en_up5 en_dn5 sel5 pg_n5 ng_n5 vddp vss predrv
XPN6 dmb dm dpb dp en_up6 en_dn6 sel6 pg_n6 ng_n6 vddp vss predrv
XPN7 dmb dm dpb dp en_up7 en_dn7 sel7 pg_n7 ng_n7 vddp vss predrv
XPN8 dmb dm dpb dp en_up8 en_dn8 sel8 pg_n8 ng_n8 vddp vss predrv
XPN9 dmb dm dpb dp en_up9 en_dn9 sel9 pg_n9 ng_n9 vddp vss predrv
XPN10 dmb dm dpb dp en_up10 en_dn10 sel10 pg_n10 ng_n10 vddp vss predrv
XPN11 dmb dm dpb dp en_up11 en_dn11 sel11 pg_n11 ng_n11 vddp vss predrv
XPN12 dmb dm dpb dp en_up12 en_dn12 sel12 pg_n12 ng_n12 vddp vss predrv
XPN13 dmb dm dpb dp en_up13 en_dn13 sel13 pg_n13 ng_n13 vddp vss predrv
XPN14 dmb dm dpb dp en_up14 en_dn14 sel14 pg_n14 ng_n14 vddp vss predrv
XPN15 dmb dm dpb dp en_up15 en_dn15 sel15 pg_n15 ng_n15 vddp vss predrv

* output stage
XSST pg_p0 pg_p1 pg_p2 pg_p3 pg_p4 pg_p5 pg_p6 pg_p7 pg_p8 pg_p9 pg_p10 pg_p11 pg_p12 pg_p13 pg_p14 pg_p15
+ ng_p0 ng_p1 ng_p2 ng_p3 ng_p4 ng_p5 ng_p6 ng_p7 ng_p8 ng_p9 ng_p10 ng_p11 ng_p12 ng_p13 ng_p14 ng_p15
+ pg_n0 pg_n1 pg_n2 pg_n3 pg_n4 pg_n5 pg_n6 pg_n7 pg_n8 pg_n9 pg_n10 pg_n11 pg_n12 pg_n13 pg_n14 pg_n15
+ ng_n0 ng_n1 ng_n2 ng_n3 ng_n4 ng_n5 ng_n6 ng_n7 ng_n8 ng_n9 ng_n10 ng_n11 ng_n12 ng_n13 ng_n14 ng_n15
+ padp padn vddtx vss sst_out

Cw_dm dm vss 52f   ; wire: about 260 um of Metal3 along the slices, 0.2 fF/um
Cw_dmb dmb vss 52f   ; wire: about 260 um of Metal3 along the slices
Cw_dp dp vss 52f   ; wire: about 260 um of Metal3 along the slices
Cw_dpb dpb vss 52f   ; wire: about 260 um of Metal3 along the slices
.ends tx_driver
