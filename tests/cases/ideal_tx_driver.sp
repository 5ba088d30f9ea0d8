* ideal_tx_driver: a TEST STAND-IN for tx_driver, never the product.  It is deliberately ideal
* (behavioural sources, no kit devices) so that the driver's near-end decks have known answers:
* tests/test_measure.py runs each deck with this file included in place of the transistor
* tx_driver and checks the figures that the measurement code takes from it.
* What it does, per side: a Thevenin source of exactly 50 ohm whose open-circuit voltage is
*   V(padp side) = vddtx/2 * (1 + x),  V(padn side) = vddtx/2 * (1 - x),
*   x = (sm - c*sp) / (1 + c),  c = (1 - r) / (1 + r),  r = 1 - N/Ku - N/Kd
* with sm, sp = +1 or -1 the main and post data (dm - dmb, dp - dpb, clamped), Ku, Kd and N the
* counts of enable and sel pins above vddp/2.  So the level of the first bit after a transition
* (sm = -sp) is vddtx/2 into 100 ohm and that of a steady bit (sm = sp) is r times it: the
* de-emphasis is the slice-ratio value -20 lg(1 - N/Ku - N/Kd) exactly.
* The sources have no small-signal part, so in .ac each side is 50 ohm to ground.
.subckt tx_driver dm dmb dp dpb
+ en_up0 en_up1 en_up2 en_up3 en_up4 en_up5 en_up6 en_up7 en_up8 en_up9 en_up10 en_up11 en_up12 en_up13 en_up14 en_up15
+ en_dn0 en_dn1 en_dn2 en_dn3 en_dn4 en_dn5 en_dn6 en_dn7 en_dn8 en_dn9 en_dn10 en_dn11 en_dn12 en_dn13 en_dn14 en_dn15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ padp padn vddp vddtx vss
* counts of the static slice controls
Bku ku vss V =
+ u(v(en_up0,vss)-0.5*v(vddp,vss)) + u(v(en_up1,vss)-0.5*v(vddp,vss)) + u(v(en_up2,vss)-0.5*v(vddp,vss)) + u(v(en_up3,vss)-0.5*v(vddp,vss))
+ + u(v(en_up4,vss)-0.5*v(vddp,vss)) + u(v(en_up5,vss)-0.5*v(vddp,vss)) + u(v(en_up6,vss)-0.5*v(vddp,vss)) + u(v(en_up7,vss)-0.5*v(vddp,vss))
+ + u(v(en_up8,vss)-0.5*v(vddp,vss)) + u(v(en_up9,vss)-0.5*v(vddp,vss)) + u(v(en_up10,vss)-0.5*v(vddp,vss)) + u(v(en_up11,vss)-0.5*v(vddp,vss))
+ + u(v(en_up12,vss)-0.5*v(vddp,vss)) + u(v(en_up13,vss)-0.5*v(vddp,vss)) + u(v(en_up14,vss)-0.5*v(vddp,vss)) + u(v(en_up15,vss)-0.5*v(vddp,vss))
Bkd kd vss V =
+ u(v(en_dn0,vss)-0.5*v(vddp,vss)) + u(v(en_dn1,vss)-0.5*v(vddp,vss)) + u(v(en_dn2,vss)-0.5*v(vddp,vss)) + u(v(en_dn3,vss)-0.5*v(vddp,vss))
+ + u(v(en_dn4,vss)-0.5*v(vddp,vss)) + u(v(en_dn5,vss)-0.5*v(vddp,vss)) + u(v(en_dn6,vss)-0.5*v(vddp,vss)) + u(v(en_dn7,vss)-0.5*v(vddp,vss))
+ + u(v(en_dn8,vss)-0.5*v(vddp,vss)) + u(v(en_dn9,vss)-0.5*v(vddp,vss)) + u(v(en_dn10,vss)-0.5*v(vddp,vss)) + u(v(en_dn11,vss)-0.5*v(vddp,vss))
+ + u(v(en_dn12,vss)-0.5*v(vddp,vss)) + u(v(en_dn13,vss)-0.5*v(vddp,vss)) + u(v(en_dn14,vss)-0.5*v(vddp,vss)) + u(v(en_dn15,vss)-0.5*v(vddp,vss))
Bn nsel vss V =
+ u(v(sel0,vss)-0.5*v(vddp,vss)) + u(v(sel1,vss)-0.5*v(vddp,vss)) + u(v(sel2,vss)-0.5*v(vddp,vss)) + u(v(sel3,vss)-0.5*v(vddp,vss))
+ + u(v(sel4,vss)-0.5*v(vddp,vss)) + u(v(sel5,vss)-0.5*v(vddp,vss)) + u(v(sel6,vss)-0.5*v(vddp,vss)) + u(v(sel7,vss)-0.5*v(vddp,vss))
+ + u(v(sel8,vss)-0.5*v(vddp,vss)) + u(v(sel9,vss)-0.5*v(vddp,vss)) + u(v(sel10,vss)-0.5*v(vddp,vss)) + u(v(sel11,vss)-0.5*v(vddp,vss))
+ + u(v(sel12,vss)-0.5*v(vddp,vss)) + u(v(sel13,vss)-0.5*v(vddp,vss)) + u(v(sel14,vss)-0.5*v(vddp,vss)) + u(v(sel15,vss)-0.5*v(vddp,vss))
* steady-level ratio r and post weight c
Br r vss V = 1 - v(nsel,vss)/max(v(ku,vss),1) - v(nsel,vss)/max(v(kd,vss),1)
Bc c vss V = (1 - v(r,vss)) / (1 + v(r,vss))
* main and post data as +1 / -1, linear through the edges
Bsm sm vss V = max(-1, min(1, 2*v(dm,dmb)/v(vddp,vss)))
Bsp sp vss V = max(-1, min(1, 2*v(dp,dpb)/v(vddp,vss)))
Bx x vss V = (v(sm,vss) - v(c,vss)*v(sp,vss)) / (1 + v(c,vss))
* the two Thevenin sources, 50 ohm each
Bthp thp vss V = 0.5*v(vddtx,vss)*(1 + v(x,vss))
Bthn thn vss V = 0.5*v(vddtx,vss)*(1 - v(x,vss))
Rp thp padp 50
Rn thn padn 50
* a token input load so that the bench's source impedance shapes the edges
Cdm dm vss 20f
Cdmb dmb vss 20f
Cdp dp vss 20f
Cdpb dpb vss 20f
.ends tx_driver
