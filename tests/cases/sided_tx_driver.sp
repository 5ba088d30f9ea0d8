* sided_tx_driver: a TEST STAND-IN for tx_driver, never the product.  It is deliberately ideal
* (behavioural sources, no kit devices) and unequal in every way that a deck can confuse: each
* enabled leg of side s pulling up or down is a conductance g with a square-law term a, so that
*   pulling up:   I out of the pad pin = Ku * (g * D + a * D |D|),  D = vddtx - V(pad)
*   pulling down: I into the pad pin   = Kd * (g * V + a * V |V|),  V = V(pad)
* and the small-signal resistance 1 / (K (g + 2 a D)) differs with side, direction, count and
* pad voltage.  A side pulls up while its main data is high (dm for padp, dmb for padn), through
* the edges linearly; the post data and sel are ignored, so decks at N = 0 only.
*   p up 1/560 S, 0.2 mA/V2   p down 1/520 S, 0.3 mA/V2
*   n up 1/600 S, 0.1 mA/V2   n down 1/480 S, 0.4 mA/V2
* tests/test_wired.py and tests/test_driver_decks.py run the driver decks with it.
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
* share of each side pulling up, from the main data
Bhp hp vss V = max(0, min(1, 0.5 + v(dm,dmb)/v(vddp,vss)))
Bhn hn vss V = 1 - v(hp,vss)
* the legs, as currents out of the pad pins
Bpu vss padp I = v(hp,vss)*v(ku,vss)*(v(vddtx,padp)/560 + 0.2m*v(vddtx,padp)*abs(v(vddtx,padp)))
Bpd padp vss I = (1-v(hp,vss))*v(kd,vss)*(v(padp,vss)/520 + 0.3m*v(padp,vss)*abs(v(padp,vss)))
Bnu vss padn I = v(hn,vss)*v(ku,vss)*(v(vddtx,padn)/600 + 0.1m*v(vddtx,padn)*abs(v(vddtx,padn)))
Bnd padn vss I = (1-v(hn,vss))*v(kd,vss)*(v(padn,vss)/480 + 0.4m*v(padn,vss)*abs(v(padn,vss)))
* a token input load so that the bench's source impedance shapes the edges
Cdm dm vss 20f
Cdmb dmb vss 20f
Cdp dp vss 20f
Cdpb dpb vss 20f
.ends tx_driver
