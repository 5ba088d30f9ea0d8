.subckt sst_out pg_p0 pg_p1 pg_p2 pg_p3 pg_p4 pg_p5 pg_p6 pg_p7 pg_p8 pg_p9 pg_p10 pg_p11 pg_p12 pg_p13 pg_p14 pg_p15 
+ ng_p0 ng_p1 ng_p2 ng_p3 ng_p4 ng_p5 ng_p6 ng_p7 ng_p8 ng_p9 ng_p10 ng_p11 ng_p12 ng_p13 ng_p14 ng_p15 
+ pg_n0 pg_n1 pg_n2 pg_n3 pg_n4 pg_n5 pg_n6 pg_n7 pg_n8 pg_n9 pg_n10 pg_n11 pg_n12 pg_n13 pg_n14 pg_n15 
+ ng_n0 ng_n1 ng_n2 ng_n3 ng_n4 ng_n5 ng_n6 ng_n7 ng_n8 ng_n9 ng_n10 ng_n11 ng_n12 ng_n13 ng_n14 ng_n15 
+ padp padn vdd vss
* side p legs
XMP_p0 d_p0 pg_p0 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; 129 ohm of the 548 at tt, matched to the nmos at the operating point; 12 fingers of 1.31 um, 0.32 mA a source strip at 1.9 mA
XMN_p0 d_p0 ng_p0 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; 129 ohm of the 548 at tt; 14 fingers of 0.44 um, one contact a strip at 0.27 mA for 1.9 mA
XR_p0 padp d_p0 vss rppd w=2.8u l=4.26u   ; 419 ohm at tt with its heads (25 ohm): 76 % of the leg; 2.8 um for eight head contacts at 2 mA (0.25 mA each)
XMP_p1 d_p1 pg_p1 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p1 d_p1 ng_p1 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p1 padp d_p1 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p2 d_p2 pg_p2 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p2 d_p2 ng_p2 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p2 padp d_p2 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p3 d_p3 pg_p3 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p3 d_p3 ng_p3 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p3 padp d_p3 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p4 d_p4 pg_p4 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p4 d_p4 ng_p4 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p4 padp d_p4 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p5 d_p5 pg_p5 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p5 d_p5 ng_p5 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p5 padp d_p5 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p6 d_p6 pg_p6 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p6 d_p6 ng_p6 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p6 padp d_p6 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p7 d_p7 pg_p7 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p7 d_p7 ng_p7 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p7 padp d_p7 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p8 d_p8 pg_p8 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p8 d_p8 ng_p8 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p8 padp d_p8 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p9 d_p9 pg_p9 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p9 d_p9 ng_p9 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p9 padp d_p9 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p10 d_p10 pg_p10 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p10 d_p10 ng_p10 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p10 padp d_p10 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p11 d_p11 pg_p11 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p11 d_p11 ng_p11 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p11 padp d_p11 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p12 d_p12 pg_p12 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p12 d_p12 ng_p12 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p12 padp d_p12 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p13 d_p13 pg_p13 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p13 d_p13 ng_p13 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p13 padp d_p13 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p14 d_p14 pg_p14 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p14 d_p14 ng_p14 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p14 padp d_p14 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_p15 d_p15 pg_p15 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_p15 d_p15 ng_p15 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_p15 padp d_p15 vss rppd w=2.8u l=4.26u   ; as leg 0

* side n legs
XMP_n0 d_n0 pg_n0 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; 129 ohm of the 548 at tt, matched to the nmos at the operating point; 12 fingers of 1.31 um, 0.32 mA a source strip at 1.9 mA
XMN_n0 d_n0 ng_n0 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; 129 ohm of the 548 at tt; 14 fingers of 0.44 um, one contact a strip at 0.27 mA for 1.9 mA
XR_n0 padn d_n0 vss rppd w=2.8u l=4.26u   ; 419 ohm at tt with its heads (25 ohm): 76 % of the leg; 2.8 um for eight head contacts at 2 mA (0.25 mA each)
XMP_n1 d_n1 pg_n1 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n1 d_n1 ng_n1 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n1 padn d_n1 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n2 d_n2 pg_n2 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n2 d_n2 ng_n2 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n2 padn d_n2 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n3 d_n3 pg_n3 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n3 d_n3 ng_n3 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n3 padn d_n3 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n4 d_n4 pg_n4 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n4 d_n4 ng_n4 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n4 padn d_n4 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n5 d_n5 pg_n5 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n5 d_n5 ng_n5 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n5 padn d_n5 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n6 d_n6 pg_n6 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n6 d_n6 ng_n6 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n6 padn d_n6 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n7 d_n7 pg_n7 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n7 d_n7 ng_n7 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n7 padn d_n7 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n8 d_n8 pg_n8 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n8 d_n8 ng_n8 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n8 padn d_n8 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n9 d_n9 pg_n9 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n9 d_n9 ng_n9 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n9 padn d_n9 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n10 d_n10 pg_n10 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n10 d_n10 ng_n10 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n10 padn d_n10 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n11 d_n11 pg_n11 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n11 d_n11 ng_n11 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n11 padn d_n11 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n12 d_n12 pg_n12 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n12 d_n12 ng_n12 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n12 padn d_n12 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n13 d_n13 pg_n13 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n13 d_n13 ng_n13 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n13 padn d_n13 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n14 d_n14 pg_n14 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n14 d_n14 ng_n14 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n14 padn d_n14 vss rppd w=2.8u l=4.26u   ; as leg 0
XMP_n15 d_n15 pg_n15 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMN_n15 d_n15 ng_n15 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XR_n15 padn d_n15 vss rppd w=2.8u l=4.26u   ; as leg 0
.ends sst_out
