* sided_cal_rep: a TEST STAND-IN for cal_rep, never the product. It is deliberately ideal
* (behavioural sources, no kit devices) and its two directions differ, so that the wired replica's
* decks have known answers that a swap of up and down changes: each enabled pull-up leg is exactly
* 620 ohm to vdd and its half leg 1240 ohm, each pull-down leg 530 ohm to vss and its half leg
* 1060 ohm, so at count k with the half leg on the pull-ups are 620 / (k + 0.5) ohm and the
* pull-downs 530 / (k + 0.5); irc reaches rcal through 1 ohm while cal_on is high.
* tests/test_wired.py runs the decks with it.
.subckt cal_rep eu0 eu1 eu2 eu3 eu4 eu5 eu6 eu7 eu8 eu9 eu10 eu11 eu12 eu13 eu14 eu15
+ ed0 ed1 ed2 ed3 ed4 ed5 ed6 ed7 ed8 ed9 ed10 ed11 ed12 ed13 ed14 ed15
+ half cal_on ical_up ical_dn irc rcal repup repdn vdd vss
Bnu nu vss V =
+ u(v(eu0,vss)-0.5*v(vdd,vss)) + u(v(eu1,vss)-0.5*v(vdd,vss)) + u(v(eu2,vss)-0.5*v(vdd,vss)) + u(v(eu3,vss)-0.5*v(vdd,vss))
+ + u(v(eu4,vss)-0.5*v(vdd,vss)) + u(v(eu5,vss)-0.5*v(vdd,vss)) + u(v(eu6,vss)-0.5*v(vdd,vss)) + u(v(eu7,vss)-0.5*v(vdd,vss))
+ + u(v(eu8,vss)-0.5*v(vdd,vss)) + u(v(eu9,vss)-0.5*v(vdd,vss)) + u(v(eu10,vss)-0.5*v(vdd,vss)) + u(v(eu11,vss)-0.5*v(vdd,vss))
+ + u(v(eu12,vss)-0.5*v(vdd,vss)) + u(v(eu13,vss)-0.5*v(vdd,vss)) + u(v(eu14,vss)-0.5*v(vdd,vss)) + u(v(eu15,vss)-0.5*v(vdd,vss))
Bnd nd vss V =
+ u(v(ed0,vss)-0.5*v(vdd,vss)) + u(v(ed1,vss)-0.5*v(vdd,vss)) + u(v(ed2,vss)-0.5*v(vdd,vss)) + u(v(ed3,vss)-0.5*v(vdd,vss))
+ + u(v(ed4,vss)-0.5*v(vdd,vss)) + u(v(ed5,vss)-0.5*v(vdd,vss)) + u(v(ed6,vss)-0.5*v(vdd,vss)) + u(v(ed7,vss)-0.5*v(vdd,vss))
+ + u(v(ed8,vss)-0.5*v(vdd,vss)) + u(v(ed9,vss)-0.5*v(vdd,vss)) + u(v(ed10,vss)-0.5*v(vdd,vss)) + u(v(ed11,vss)-0.5*v(vdd,vss))
+ + u(v(ed12,vss)-0.5*v(vdd,vss)) + u(v(ed13,vss)-0.5*v(vdd,vss)) + u(v(ed14,vss)-0.5*v(vdd,vss)) + u(v(ed15,vss)-0.5*v(vdd,vss))
Bh h vss V = u(v(half,vss)-0.5*v(vdd,vss))
Bc c vss V = u(v(cal_on,vss)-0.5*v(vdd,vss))
* legs as conductances, the bench currents passed while cal_on is high
Bdn repdn vss I = v(repdn,vss) * (v(nd,vss)/530 + v(h,vss)/1060)
Bup vdd repup I = v(vdd,repup) * (v(nu,vss)/620 + v(h,vss)/1240)
Bsd ical_dn repdn I = v(c,vss) * v(ical_dn,repdn) / 1
Bsu repup ical_up I = v(c,vss) * v(repup,ical_up) / 1
Brc irc rcal I = v(c,vss) * v(irc,rcal) / 1
* nodes named as the product's cal_on buffer, for the decks that guess them
Rcalb calb vss 1meg
Rcalt calt vss 1meg
Rleak_dn repdn vss 1g
Rleak_up repup vss 1g
Rleak_irc irc vss 1g
.ends cal_rep
