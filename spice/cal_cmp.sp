.subckt cal_cmp rcal repup repdn mode phi1 phi2 strobe cmp vdd vss

* phase and mode buffers
XMP_p1b p1b phi1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; 2x the nmos
XMN_p1b p1b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one gate load on phi1
XMP_az az p1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_az az p1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_s1b s1b az vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1   ; long: sampling opens 0.37 to 0.73 ns after zeroing
XMN_s1b s1b az vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1   ; as XMP_s1b
XMP_s1 s1 s1b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1   ; as XMP_s1b
XMN_s1 s1 s1b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1   ; as XMP_s1b
XMP_p2b p2b phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_p2b p2b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_p2 p2 p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_p2 p2 p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_mb mb mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_mb mb mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_mt mt mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_mt mt mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b

* switch decode
XMP_dnb1 dnb p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; nand: repdn in phi2, mode 0
XMP_dnb2 dnb mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_dnb1
XMN_dnb1 dnb p2 ndn vss sg13_lv_nmos w=1u l=0.13u ng=1   ; 2x for the stack
XMN_dnb2 ndn mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as XMN_dnb1
XMP_dn sdn dnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_dn sdn dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_ssb1 ssb p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; nand: vss in phi2, mode 1
XMP_ssb2 ssb mt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_dnb1
XMN_ssb1 ssb p2 nss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as XMN_dnb1
XMN_ssb2 nss mt vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as XMN_dnb1
XMP_ss sss ssb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_ss sss ssb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_upb1 upb s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; nand: repup in phi1, mode 1
XMP_upb2 upb mt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_dnb1
XMN_upb1 upb s1 nup vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as XMN_dnb1
XMN_upb2 nup mt vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as XMN_dnb1
XMP_up sup upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_up sup upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_dd1 ndd mb nddm vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; nor: vdd on c2 in phi2 of mode 1 and always in mode 0
XMP_dd2 nddm p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; as XMP_dd1, 4x the nmos for the stack
XMN_dd1 ndd mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMN_dd2 ndd p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b

* input switches
* c1 takes rcal in phi1, then repdn (mode 0) or vss (mode 1) in phi2; c2 takes repup in phi1
* and vdd in phi2 (mode 1), or stays on vdd (mode 0).  Transmission gates: inputs go rail to rail.
XMN_rc a1 s1 rcal vss sg13_lv_nmos w=4u l=0.13u ng=2   ; 240 to 530 ohm with the pmos: 1 pF settles in a few ns
XMP_rc a1 s1b rcal vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; 2x the nmos
XMN_rd a1 sdn repdn vss sg13_lv_nmos w=4u l=0.13u ng=2   ; as XMN_rc
XMP_rd a1 dnb repdn vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as XMP_rc
XMN_rs a1 sss vss vss sg13_lv_nmos w=4u l=0.13u ng=2   ; as XMN_rc
XMN_ru a2 sup repup vss sg13_lv_nmos w=4u l=0.13u ng=2   ; as XMN_rc
XMP_ru a2 upb repup vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as XMP_rc
XMP_rv a2 ndd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as XMP_rc
Cw_a1 a1 vss 10f   ; wire: c1 bottom plate and the switch tree
Cw_a2 a2 vss 10f   ; wire: as a1

* input capacitors
XC1 sum a1 cap_cmim w=26u l=26u   ; 1 pF: the zeroing switch's charge is under 1 mV at the input
XC2 sum a2 cap_cmim w=26u l=26u   ; equal to c1, so the supply cancels in mode 1
Cw_sum sum vss 5f   ; wire: top plates to the first stage

* enable: on with any phase, off 10 to 27 ns after the last
XMP_x1 x phi1 x1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; nor of the three phases, 3x the nmos for the stack
XMP_x2 x1 phi2 x2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; as XMP_x1
XMP_x3 x2 strobe vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; as XMP_x1
XMN_x1 x phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMN_x2 x phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMN_x3 x strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_any any x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_any any x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_h h any vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1   ; weak: h takes 3x a gap cycle to reach e1's trip at fast
XMN_h h any vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; quick: discharges it with the phase
XCH h vss cap_cmim w=10u l=10u   ; hold capacitor, 150 fF
XMP_e1 e1 h vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1   ; long and narrow: little current while h ramps
XMN_e1 e1 h vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1   ; as XMP_e1
XMP_e2 e2 e1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_e2 e2 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_en en e2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; drives the three footers
XMN_en en e2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as XMP_en

* amplifier: three zeroed inverters
XMP_a1 o1 sum vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16   ; 2x the nmos: trip near mid-rail, gain 33
XMN_a1 o1 sum f1 vss sg13_lv_nmos w=16u l=0.5u ng=8   ; 0.27 mA at tt: zeroes the 2 pF summing node in a few ns
XMF_a1 f1 en vss vss sg13_lv_nmos w=16u l=0.13u ng=8   ; footer, off outside calibration
XMN_z1 sum az o1 vss sg13_lv_nmos w=1u l=0.13u ng=1   ; pulls 2 pF back from a rail decision inside phi1; its charge is the offset
XMP_z1 sum p1b o1 vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; 2x the nmos, its charge of opposite sign
Cw_o1 o1 vss 2f   ; wire
XCC1 i2 o1 cap_cmim w=10u l=10u   ; 150 fF, about 5x the next stage's gate
XMP_a2 o2 i2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2   ; gain 33, 34 uA
XMN_a2 o2 i2 f2 vss sg13_lv_nmos w=2u l=0.5u ng=1   ; as XMP_a2
XMF_a2 f2 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; footer
XMN_z2 i2 az o2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as XMN_z1
XMP_z2 i2 p1b o2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as XMP_z1
Cw_o2 o2 vss 2f   ; wire
XCC2 i3 o2 cap_cmim w=10u l=10u   ; as XCC1
XMP_a3 o3 i3 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2   ; as XMP_a2
XMN_a3 o3 i3 f3 vss sg13_lv_nmos w=2u l=0.5u ng=1   ; as XMP_a2
XMF_a3 f3 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; footer
XMN_z3 i3 az o3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as XMN_z1
XMP_z3 i3 p1b o3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as XMP_z1
Cw_o3 o3 vss 2f   ; wire

* logic level: a copy of the last stage, so its trip sits at o3's zeroed level; held high
* while zeroing, when o3 sits at that trip, so that d and the flop settle on a rail
XMP_g1 drun e2 gm vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; nor of e2 (not en) and az: d runs only in phi2 and after
XMP_g2 gm az vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_g1
XMN_g1 drun e2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMN_g2 drun az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_d1 d o3 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2   ; as XMP_a3
XMN_d1 d o3 fd vss sg13_lv_nmos w=2u l=0.5u ng=1   ; as XMP_a3
XMF_d fd drun vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; footer
XMP_d2 d drun vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; holds d high while zeroing and outside calibration
Cw_d d vss 1f   ; wire

* flop on strobe's rising edge
XMP_sb sb strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_sb sb strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_st st sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_st st sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMN_t1 fm1 sb d vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; master, open while strobe is low
XMP_t1 fm1 st d vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMN_t1
XMP_m2 fm2 fm1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMP_p1b
XMN_m2 fm2 fm1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMN_p1b
XMP_m3 fm3 fm2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; keeper
XMN_m3 fm3 fm2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; keeper
XMN_t2 fm1 st fm3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; keeper gate, closed while strobe is high
XMP_t2 fm1 sb fm3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; as XMN_t2
XMN_t3 fs1 st fm2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; slave, open while strobe is high
XMP_t3 fs1 sb fm2 vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as XMN_t3
XMP_s2 fs2 fs1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; keeper
XMN_s2 fs2 fs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; keeper
XMP_s3 fs3 fs2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; keeper
XMN_s3 fs3 fs2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; keeper
XMN_t4 fs1 sb fs3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; keeper gate, closed while strobe is low
XMP_t4 fs1 st fs3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; as XMN_t4
XMP_q cmp fs1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; drives tx_cal's flop and its wire
XMN_q cmp fs1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as XMP_q
.ends cal_cmp
