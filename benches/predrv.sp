predrv: edges, delay, main/post skew and input capacitance of one slice's pre-driver
.include spice/predrv.sp
.include spice/sst_out.sp

VDDP vddp 0 {vdd}
VDDT vddt 0 {vdd}
VHI ghi 0 {vdd}
VLO glo 0 0
VCM vcm 0 {vdd/2}

* data, 1010 at 3 Gb/s
VIN in_s 0 PULSE(0 {vdd} 100p 66.67p 66.67p 266.67p 666.67p)
VINB inb_s 0 PULSE({vdd} 0 100p 66.67p 66.67p 266.67p 666.67p)
VM m_s in_s 0
RM m_s m 200
RMB inb_s mb 200
RPB in_s pb 200
RP inb_s p 200
* the post slice gets its own copies so that the m charge is xmain's alone
RM2 inb_s m2 200
RMB2 in_s mb2 200
RPB2 in_s pb2 200
RP2 inb_s p2 200

* static controls
RSEL0 glo sel0 1k
RSEL1 ghi sel1 1k
REU ghi en_up 1k
RED ghi en_dn 1k

XMAIN m mb p pb en_up en_dn sel0 pg_p0 ng_p0 vddp 0 predrv
XPOST m2 mb2 p2 pb2 en_up en_dn sel1 pg_n0 ng_n0 vddp 0 predrv

* output stage, other legs off
RPGP1 ghi pg_p1 200
RPGP2 ghi pg_p2 200
RPGP3 ghi pg_p3 200
RPGP4 ghi pg_p4 200
RPGP5 ghi pg_p5 200
RPGP6 ghi pg_p6 200
RPGP7 ghi pg_p7 200
RPGP8 ghi pg_p8 200
RPGP9 ghi pg_p9 200
RPGP10 ghi pg_p10 200
RPGP11 ghi pg_p11 200
RPGP12 ghi pg_p12 200
RPGP13 ghi pg_p13 200
RPGP14 ghi pg_p14 200
RPGP15 ghi pg_p15 200
RNGP1 glo ng_p1 200
RNGP2 glo ng_p2 200
RNGP3 glo ng_p3 200
RNGP4 glo ng_p4 200
RNGP5 glo ng_p5 200
RNGP6 glo ng_p6 200
RNGP7 glo ng_p7 200
RNGP8 glo ng_p8 200
RNGP9 glo ng_p9 200
RNGP10 glo ng_p10 200
RNGP11 glo ng_p11 200
RNGP12 glo ng_p12 200
RNGP13 glo ng_p13 200
RNGP14 glo ng_p14 200
RNGP15 glo ng_p15 200
RPGN1 ghi pg_n1 200
RPGN2 ghi pg_n2 200
RPGN3 ghi pg_n3 200
RPGN4 ghi pg_n4 200
RPGN5 ghi pg_n5 200
RPGN6 ghi pg_n6 200
RPGN7 ghi pg_n7 200
RPGN8 ghi pg_n8 200
RPGN9 ghi pg_n9 200
RPGN10 ghi pg_n10 200
RPGN11 ghi pg_n11 200
RPGN12 ghi pg_n12 200
RPGN13 ghi pg_n13 200
RPGN14 ghi pg_n14 200
RPGN15 ghi pg_n15 200
RNGN1 glo ng_n1 200
RNGN2 glo ng_n2 200
RNGN3 glo ng_n3 200
RNGN4 glo ng_n4 200
RNGN5 glo ng_n5 200
RNGN6 glo ng_n6 200
RNGN7 glo ng_n7 200
RNGN8 glo ng_n8 200
RNGN9 glo ng_n9 200
RNGN10 glo ng_n10 200
RNGN11 glo ng_n11 200
RNGN12 glo ng_n12 200
RNGN13 glo ng_n13 200
RNGN14 glo ng_n14 200
RNGN15 glo ng_n15 200
XSST pg_p0 pg_p1 pg_p2 pg_p3 pg_p4 pg_p5 pg_p6 pg_p7 pg_p8 pg_p9 pg_p10 pg_p11 pg_p12 pg_p13 pg_p14 pg_p15
+ ng_p0 ng_p1 ng_p2 ng_p3 ng_p4 ng_p5 ng_p6 ng_p7 ng_p8 ng_p9 ng_p10 ng_p11 ng_p12 ng_p13 ng_p14 ng_p15
+ pg_n0 pg_n1 pg_n2 pg_n3 pg_n4 pg_n5 pg_n6 pg_n7 pg_n8 pg_n9 pg_n10 pg_n11 pg_n12 pg_n13 pg_n14 pg_n15
+ ng_n0 ng_n1 ng_n2 ng_n3 ng_n4 ng_n5 ng_n6 ng_n7 ng_n8 ng_n9 ng_n10 ng_n11 ng_n12 ng_n13 ng_n14 ng_n15
+ padp padn vddt 0 sst_out
* one leg's share of the load
RLP padp vcm 550
CLP padp 0 18f
RLN padn vcm 550
CLN padn 0 18f

.options klu
.tran 0.5p 2.8n 0 0.5p

* 20-80 % edges, main slice
.meas tran predrv_e_pgm_fall trig v(pg_p0) val={0.8*vdd} fall=3 targ v(pg_p0) val={0.2*vdd} fall=3
.meas tran predrv_e_pgm_rise trig v(pg_p0) val={0.2*vdd} rise=3 targ v(pg_p0) val={0.8*vdd} rise=3
.meas tran predrv_e_ngm_fall trig v(ng_p0) val={0.8*vdd} fall=3 targ v(ng_p0) val={0.2*vdd} fall=3
.meas tran predrv_e_ngm_rise trig v(ng_p0) val={0.2*vdd} rise=3 targ v(ng_p0) val={0.8*vdd} rise=3

* 20-80 % edges, post slice
.meas tran predrv_e_pgp_fall trig v(pg_n0) val={0.8*vdd} fall=3 targ v(pg_n0) val={0.2*vdd} fall=3
.meas tran predrv_e_pgp_rise trig v(pg_n0) val={0.2*vdd} rise=3 targ v(pg_n0) val={0.8*vdd} rise=3
.meas tran predrv_e_ngp_fall trig v(ng_n0) val={0.8*vdd} fall=3 targ v(ng_n0) val={0.2*vdd} fall=3
.meas tran predrv_e_ngp_rise trig v(ng_n0) val={0.2*vdd} rise=3 targ v(ng_n0) val={0.8*vdd} rise=3
.meas tran predrv_edge_ps param='1e12*max(max(max(predrv_e_pgm_fall, predrv_e_pgm_rise), max(predrv_e_ngm_fall, predrv_e_ngm_rise)), max(max(predrv_e_pgp_fall, predrv_e_pgp_rise), max(predrv_e_ngp_fall, predrv_e_ngp_rise)))'

* delays, 50 % to 50 %
.meas tran predrv_dm_pgf trig v(m) val={0.5*vdd} rise=3 targ v(pg_p0) val={0.5*vdd} fall=3
.meas tran predrv_dm_pgr trig v(m) val={0.5*vdd} fall=3 targ v(pg_p0) val={0.5*vdd} rise=3
.meas tran predrv_dm_ngf trig v(m) val={0.5*vdd} rise=3 targ v(ng_p0) val={0.5*vdd} fall=3
.meas tran predrv_dm_ngr trig v(m) val={0.5*vdd} fall=3 targ v(ng_p0) val={0.5*vdd} rise=3
.meas tran predrv_dp_pgf trig v(pb2) val={0.5*vdd} rise=3 targ v(pg_n0) val={0.5*vdd} fall=3
.meas tran predrv_dp_pgr trig v(pb2) val={0.5*vdd} fall=3 targ v(pg_n0) val={0.5*vdd} rise=3
.meas tran predrv_dp_ngf trig v(pb2) val={0.5*vdd} rise=3 targ v(ng_n0) val={0.5*vdd} fall=3
.meas tran predrv_dp_ngr trig v(pb2) val={0.5*vdd} fall=3 targ v(ng_n0) val={0.5*vdd} rise=3
.meas tran predrv_delay_ps param='1e12*max(max(predrv_dm_pgf, predrv_dm_pgr), max(predrv_dm_ngf, predrv_dm_ngr))'
.meas tran predrv_post_skew_ps param='1e12*max(max(abs(predrv_dm_pgf - predrv_dp_pgf), abs(predrv_dm_pgr - predrv_dp_pgr)), max(abs(predrv_dm_ngf - predrv_dp_ngf), abs(predrv_dm_ngr - predrv_dp_ngr)))'

* input capacitance of m
.meas tran predrv_qm integ i(VM) from=1420p to=1690p
.meas tran predrv_input_ff param='abs(predrv_qm)/vdd*1e15'
.end
