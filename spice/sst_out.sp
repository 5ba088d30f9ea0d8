* sst_out: the SST output stage, 16 identical legs a side, flat.  Leg i of side s (p or n):
*   PMOS (gate pg_<s><i>) from vdd and NMOS (gate ng_<s><i>) to vss, drains joined at d_<s><i>,
*   one rppd from d_<s><i> to the pad.  A leg pulls the pad up with pg low, down with ng high,
*   and is off (tri-stated) with pg high and ng low.
* Ports: pg_p0..15 ng_p0..15 pg_n0..15 ng_n0..15 padp padn vdd vss
* Budget:
*   leg resistance 550 ohm at tt at the driver's operating point (vdd/4, about 0.3 V, across
*   the leg, 0.55 mA), the rppd (heads included) carrying >= 85 % of it; pad-node capacitance
*   of the block <= 150 fF per side.
* Sizing (ngspice 45 with the kit's models; figures from the sst_leg bench):
*   rppd w=1u l=1.57u: about 473 ohm at tt (heads 2 x 35 ohm um / 1 um = 70 ohm, body 1.56
*     squares of 260 ohm).  Width: the replica and the legs share this size, so the systematic
*     width error (0.01 um) cancels in calibration, and the random part is averaged over the
*     9..14 legs that are on (1.5 % of rsh a leg is about 0.5 % of the driver); a 2 um wide
*     resistor would add 0.7 fF a leg on the pad for matching that the array already has.
*   NMOS w=9.6u: 708 ohm um at tt and 40 mV -> 74 ohm.
*   PMOS w=26.4u: 1980 ohm um at tt -> 75 ohm, 2.75x the NMOS so that pull-up and pull-down
*     legs match at tt.  PMOS moves 1.36x to slow and 0.70x to fast, NMOS 1.40x and 0.83x:
*     the up and down legs stay within 2 % of each other at every corner.
*   Transistor about 14 % of the leg at tt (no more than 15 %), so the rppd sets the leg and
*     the count moves mostly with the rppd's corners.  sst_leg bench, one leg at the
*     operating point: 550 ohm up / 547 down at tt, 621 / 622 at slow, 487 / 495 at fast, so
*     the count the calibration needs (leg / 50 ohm) is about 11 at tt, 12.4 at slow and
*     9.7 to 9.9 at fast, all inside the search's 8..16 (R8).
*   Widths no larger than the 15 % share needs: an off leg hangs about 18 fF of drain
*     (junction and overlap, 0.53 fF a um of width) on the pad through its rppd, and that sets
*     the pad-node capacitance.  Multi-finger devices with an even count share the drain
*     diffusion between fingers.  sst_leg bench, worse side: 129 fF at tt, 135 at slow and
*     125 at fast with 11 legs on (5 off); 169, 175 and 165 fF with 9 legs on (7 off), which
*     is over the 150 fF budget; 338, 346 and 333 fF with all 16 off.  Each off leg adds
*     about 20 fF, so the budget holds down to 10 legs on.

.subckt sst_out pg_p0 pg_p1 pg_p2 pg_p3 pg_p4 pg_p5 pg_p6 pg_p7 pg_p8 pg_p9 pg_p10 pg_p11 pg_p12 pg_p13 pg_p14 pg_p15 
+ ng_p0 ng_p1 ng_p2 ng_p3 ng_p4 ng_p5 ng_p6 ng_p7 ng_p8 ng_p9 ng_p10 ng_p11 ng_p12 ng_p13 ng_p14 ng_p15 
+ pg_n0 pg_n1 pg_n2 pg_n3 pg_n4 pg_n5 pg_n6 pg_n7 pg_n8 pg_n9 pg_n10 pg_n11 pg_n12 pg_n13 pg_n14 pg_n15 
+ ng_n0 ng_n1 ng_n2 ng_n3 ng_n4 ng_n5 ng_n6 ng_n7 ng_n8 ng_n9 ng_n10 ng_n11 ng_n12 ng_n13 ng_n14 ng_n15 
+ padp padn vdd vss
* ---- side p: 16 legs to padp
XMP_p0 d_p0 pg_p0 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; 75 ohm at 40 mV at tt (1980 ohm um); 12 fingers of 2.2 um share drains
XMN_p0 d_p0 ng_p0 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; 74 ohm at 40 mV at tt (708 ohm um), matched to the PMOS; 8 fingers of 1.2 um
XR_p0 padp d_p0 vss rppd w=1u l=1.57u   ; 473 ohm at tt with its heads (70 ohm): 86 % of the leg
C_dp0 d_p0 vss 1f   ; wire: drain strap from both devices to the rppd head, about 10 um of Metal1/2
XMP_p1 d_p1 pg_p1 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p1 d_p1 ng_p1 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p1 padp d_p1 vss rppd w=1u l=1.57u   ; as leg 0
C_dp1 d_p1 vss 1f   ; wire: as leg 0
XMP_p2 d_p2 pg_p2 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p2 d_p2 ng_p2 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p2 padp d_p2 vss rppd w=1u l=1.57u   ; as leg 0
C_dp2 d_p2 vss 1f   ; wire: as leg 0
XMP_p3 d_p3 pg_p3 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p3 d_p3 ng_p3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p3 padp d_p3 vss rppd w=1u l=1.57u   ; as leg 0
C_dp3 d_p3 vss 1f   ; wire: as leg 0
XMP_p4 d_p4 pg_p4 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p4 d_p4 ng_p4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p4 padp d_p4 vss rppd w=1u l=1.57u   ; as leg 0
C_dp4 d_p4 vss 1f   ; wire: as leg 0
XMP_p5 d_p5 pg_p5 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p5 d_p5 ng_p5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p5 padp d_p5 vss rppd w=1u l=1.57u   ; as leg 0
C_dp5 d_p5 vss 1f   ; wire: as leg 0
XMP_p6 d_p6 pg_p6 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p6 d_p6 ng_p6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p6 padp d_p6 vss rppd w=1u l=1.57u   ; as leg 0
C_dp6 d_p6 vss 1f   ; wire: as leg 0
XMP_p7 d_p7 pg_p7 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p7 d_p7 ng_p7 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p7 padp d_p7 vss rppd w=1u l=1.57u   ; as leg 0
C_dp7 d_p7 vss 1f   ; wire: as leg 0
XMP_p8 d_p8 pg_p8 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p8 d_p8 ng_p8 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p8 padp d_p8 vss rppd w=1u l=1.57u   ; as leg 0
C_dp8 d_p8 vss 1f   ; wire: as leg 0
XMP_p9 d_p9 pg_p9 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p9 d_p9 ng_p9 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p9 padp d_p9 vss rppd w=1u l=1.57u   ; as leg 0
C_dp9 d_p9 vss 1f   ; wire: as leg 0
XMP_p10 d_p10 pg_p10 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p10 d_p10 ng_p10 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p10 padp d_p10 vss rppd w=1u l=1.57u   ; as leg 0
C_dp10 d_p10 vss 1f   ; wire: as leg 0
XMP_p11 d_p11 pg_p11 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p11 d_p11 ng_p11 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p11 padp d_p11 vss rppd w=1u l=1.57u   ; as leg 0
C_dp11 d_p11 vss 1f   ; wire: as leg 0
XMP_p12 d_p12 pg_p12 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p12 d_p12 ng_p12 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p12 padp d_p12 vss rppd w=1u l=1.57u   ; as leg 0
C_dp12 d_p12 vss 1f   ; wire: as leg 0
XMP_p13 d_p13 pg_p13 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p13 d_p13 ng_p13 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p13 padp d_p13 vss rppd w=1u l=1.57u   ; as leg 0
C_dp13 d_p13 vss 1f   ; wire: as leg 0
XMP_p14 d_p14 pg_p14 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p14 d_p14 ng_p14 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p14 padp d_p14 vss rppd w=1u l=1.57u   ; as leg 0
C_dp14 d_p14 vss 1f   ; wire: as leg 0
XMP_p15 d_p15 pg_p15 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_p15 d_p15 ng_p15 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_p15 padp d_p15 vss rppd w=1u l=1.57u   ; as leg 0
C_dp15 d_p15 vss 1f   ; wire: as leg 0
C_padp padp vss 15f   ; wire: pad bus along the 16 rppd heads to the pad, about 100 um of wide top metal
* ---- side n: 16 legs to padn
XMP_n0 d_n0 pg_n0 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; 75 ohm at 40 mV at tt (1980 ohm um); 12 fingers of 2.2 um share drains
XMN_n0 d_n0 ng_n0 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; 74 ohm at 40 mV at tt (708 ohm um), matched to the PMOS; 8 fingers of 1.2 um
XR_n0 padn d_n0 vss rppd w=1u l=1.57u   ; 473 ohm at tt with its heads (70 ohm): 86 % of the leg
C_dn0 d_n0 vss 1f   ; wire: drain strap from both devices to the rppd head, about 10 um of Metal1/2
XMP_n1 d_n1 pg_n1 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n1 d_n1 ng_n1 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n1 padn d_n1 vss rppd w=1u l=1.57u   ; as leg 0
C_dn1 d_n1 vss 1f   ; wire: as leg 0
XMP_n2 d_n2 pg_n2 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n2 d_n2 ng_n2 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n2 padn d_n2 vss rppd w=1u l=1.57u   ; as leg 0
C_dn2 d_n2 vss 1f   ; wire: as leg 0
XMP_n3 d_n3 pg_n3 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n3 d_n3 ng_n3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n3 padn d_n3 vss rppd w=1u l=1.57u   ; as leg 0
C_dn3 d_n3 vss 1f   ; wire: as leg 0
XMP_n4 d_n4 pg_n4 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n4 d_n4 ng_n4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n4 padn d_n4 vss rppd w=1u l=1.57u   ; as leg 0
C_dn4 d_n4 vss 1f   ; wire: as leg 0
XMP_n5 d_n5 pg_n5 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n5 d_n5 ng_n5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n5 padn d_n5 vss rppd w=1u l=1.57u   ; as leg 0
C_dn5 d_n5 vss 1f   ; wire: as leg 0
XMP_n6 d_n6 pg_n6 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n6 d_n6 ng_n6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n6 padn d_n6 vss rppd w=1u l=1.57u   ; as leg 0
C_dn6 d_n6 vss 1f   ; wire: as leg 0
XMP_n7 d_n7 pg_n7 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n7 d_n7 ng_n7 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n7 padn d_n7 vss rppd w=1u l=1.57u   ; as leg 0
C_dn7 d_n7 vss 1f   ; wire: as leg 0
XMP_n8 d_n8 pg_n8 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n8 d_n8 ng_n8 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n8 padn d_n8 vss rppd w=1u l=1.57u   ; as leg 0
C_dn8 d_n8 vss 1f   ; wire: as leg 0
XMP_n9 d_n9 pg_n9 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n9 d_n9 ng_n9 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n9 padn d_n9 vss rppd w=1u l=1.57u   ; as leg 0
C_dn9 d_n9 vss 1f   ; wire: as leg 0
XMP_n10 d_n10 pg_n10 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n10 d_n10 ng_n10 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n10 padn d_n10 vss rppd w=1u l=1.57u   ; as leg 0
C_dn10 d_n10 vss 1f   ; wire: as leg 0
XMP_n11 d_n11 pg_n11 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n11 d_n11 ng_n11 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n11 padn d_n11 vss rppd w=1u l=1.57u   ; as leg 0
C_dn11 d_n11 vss 1f   ; wire: as leg 0
XMP_n12 d_n12 pg_n12 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n12 d_n12 ng_n12 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n12 padn d_n12 vss rppd w=1u l=1.57u   ; as leg 0
C_dn12 d_n12 vss 1f   ; wire: as leg 0
XMP_n13 d_n13 pg_n13 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n13 d_n13 ng_n13 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n13 padn d_n13 vss rppd w=1u l=1.57u   ; as leg 0
C_dn13 d_n13 vss 1f   ; wire: as leg 0
XMP_n14 d_n14 pg_n14 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n14 d_n14 ng_n14 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n14 padn d_n14 vss rppd w=1u l=1.57u   ; as leg 0
C_dn14 d_n14 vss 1f   ; wire: as leg 0
XMP_n15 d_n15 pg_n15 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=12   ; as leg 0
XMN_n15 d_n15 ng_n15 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8   ; as leg 0
XR_n15 padn d_n15 vss rppd w=1u l=1.57u   ; as leg 0
C_dn15 d_n15 vss 1f   ; wire: as leg 0
C_padn padn vss 15f   ; wire: pad bus along the 16 rppd heads to the pad, about 100 um of wide top metal
.ends sst_out
