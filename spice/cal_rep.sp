.subckt cal_rep eu0 eu1 eu2 eu3 eu4 eu5 eu6 eu7 eu8 eu9 eu10 eu11 eu12 eu13 eu14 eu15
+ ed0 ed1 ed2 ed3 ed4 ed5 ed6 ed7 ed8 ed9 ed10 ed11 ed12 ed13 ed14 ed15
+ half cal_on ical_up ical_dn irc rcal repup repdn vdd vss

* cal_on buffer
XMPC1 calb cal_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; 2x the nmos, a static level
XMNC1 calb cal_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one gate load on cal_on
XMPC2 calt calb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; the three switch gates to 90 % in 3.3 ns at slow; one finger, as drawn
XMNC2 calt calb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; as XMPC2

* bench current switches
* force and sense meet at the bus's tap, where the driver's pad meets its bus: the switch brings
* the 6 mA to that point and repdn and repup leave it on wires of their own, so the switch and the
* force wire stay outside the sensed drop.
XMSD ical_dn calt repdn vss sg13_lv_nmos w=480u l=0.13u ng=160   ; 6 mA at 0.7 V of gate drive (slow, count 8) with the source in compliance
XMSU repup calt ical_up vss sg13_lv_nmos w=480u l=0.13u ng=160   ; as XMSD; an nmos here also cascodes the bench sink

* rcal switch
* irc carries the 3 mA in and rcal is the pin that cal_cmp senses, so the switch's drop is outside
* the comparison. the pmos takes rcal to the rail when the board's resistor is open, as the source
* alone did; the nmos alone would stop about a threshold below, under the replica's small counts.
XMSR irc calt rcal vss sg13_lv_nmos w=144u l=0.13u ng=48   ; 3 mA into 120 ohm with 80 mV of drop at ss, 1.14 V, -40 C (60 mV at 125 C)
XMSRP irc calb rcal vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; carries only cal_cmp's sampling charge, 1 pF

* pull-down legs
XMPD0 dd0 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; the driver leg's pmos, held off
XMND0 dd0 ed0 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; the driver leg's nmos, its gate at the rail as from predrv
XRD0 repdn dd0 vss rppd w=2.8u l=4.26u   ; the driver leg's rppd, as drawn in it
XMPD1 dd1 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND1 dd1 ed1 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD1 repdn dd1 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD2 dd2 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND2 dd2 ed2 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD2 repdn dd2 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD3 dd3 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND3 dd3 ed3 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD3 repdn dd3 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD4 dd4 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND4 dd4 ed4 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD4 repdn dd4 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD5 dd5 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND5 dd5 ed5 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD5 repdn dd5 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD6 dd6 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND6 dd6 ed6 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD6 repdn dd6 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD7 dd7 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND7 dd7 ed7 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD7 repdn dd7 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD8 dd8 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND8 dd8 ed8 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD8 repdn dd8 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD9 dd9 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND9 dd9 ed9 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD9 repdn dd9 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD10 dd10 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND10 dd10 ed10 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD10 repdn dd10 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD11 dd11 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND11 dd11 ed11 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD11 repdn dd11 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD12 dd12 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND12 dd12 ed12 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD12 repdn dd12 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD13 dd13 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND13 dd13 ed13 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD13 repdn dd13 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD14 dd14 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND14 dd14 ed14 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD14 repdn dd14 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPD15 dd15 vdd vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMND15 dd15 ed15 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRD15 repdn dd15 vss rppd w=2.8u l=4.26u   ; as leg 0

* pull-down half leg
* each part at twice the leg's resistance, so the half leg keeps the leg's current density and
* the shape of its i-v curve: half-width transistors, two leg rppd in series.
XMPDH ddh vdd vdd vdd sg13_lv_pmos w=7.86u l=0.13u ng=6   ; half the leg's pmos (same 1.31 um fingers), held off
XMNDH ddh half vss vss sg13_lv_nmos w=3.08u l=0.13u ng=7   ; half the leg's nmos (same 0.44 um fingers)
XRDH1 repdn ddm vss rppd w=2.8u l=4.26u   ; the leg's rppd, first of two in series
XRDH2 ddm ddh vss rppd w=2.8u l=4.26u   ; the leg's rppd, second

* pull-up legs
XMPI0 eub0 eu0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; 2x the nmos, a static level
XMNI0 eub0 eu0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; smallest: the leg gate is static
XMPU0 du0 eub0 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; the driver leg's pmos, its gate at the rail as from predrv
XMNU0 du0 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; the driver leg's nmos, held off
XRU0 repup du0 vss rppd w=2.8u l=4.26u   ; the driver leg's rppd, as drawn in it
XMPI1 eub1 eu1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI1 eub1 eu1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU1 du1 eub1 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU1 du1 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU1 repup du1 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI2 eub2 eu2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI2 eub2 eu2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU2 du2 eub2 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU2 du2 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU2 repup du2 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI3 eub3 eu3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI3 eub3 eu3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU3 du3 eub3 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU3 du3 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU3 repup du3 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI4 eub4 eu4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI4 eub4 eu4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU4 du4 eub4 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU4 du4 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU4 repup du4 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI5 eub5 eu5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI5 eub5 eu5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU5 du5 eub5 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU5 du5 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU5 repup du5 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI6 eub6 eu6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI6 eub6 eu6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU6 du6 eub6 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU6 du6 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU6 repup du6 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI7 eub7 eu7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI7 eub7 eu7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU7 du7 eub7 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU7 du7 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU7 repup du7 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI8 eub8 eu8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI8 eub8 eu8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU8 du8 eub8 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU8 du8 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU8 repup du8 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI9 eub9 eu9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI9 eub9 eu9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU9 du9 eub9 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU9 du9 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU9 repup du9 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI10 eub10 eu10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI10 eub10 eu10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU10 du10 eub10 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU10 du10 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU10 repup du10 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI11 eub11 eu11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI11 eub11 eu11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU11 du11 eub11 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU11 du11 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU11 repup du11 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI12 eub12 eu12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI12 eub12 eu12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU12 du12 eub12 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU12 du12 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU12 repup du12 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI13 eub13 eu13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI13 eub13 eu13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU13 du13 eub13 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU13 du13 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU13 repup du13 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI14 eub14 eu14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI14 eub14 eu14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU14 du14 eub14 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU14 du14 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU14 repup du14 vss rppd w=2.8u l=4.26u   ; as leg 0
XMPI15 eub15 eu15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNI15 eub15 eu15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPU15 du15 eub15 vdd vdd sg13_lv_pmos w=15.72u l=0.13u ng=12   ; as leg 0
XMNU15 du15 vss vss vss sg13_lv_nmos w=6.16u l=0.13u ng=14   ; as leg 0
XRU15 repup du15 vss rppd w=2.8u l=4.26u   ; as leg 0

* pull-up half leg
XMPIH halfb half vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as leg 0
XMNIH halfb half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as leg 0
XMPUH duh halfb vdd vdd sg13_lv_pmos w=7.86u l=0.13u ng=6   ; half the leg's pmos, twice its resistance
XMNUH duh vss vss vss sg13_lv_nmos w=3.08u l=0.13u ng=7   ; half the leg's nmos, held off
XRUH1 repup dum vss rppd w=2.8u l=4.26u   ; the leg's rppd, first of two in series
XRUH2 dum duh vss rppd w=2.8u l=4.26u   ; the leg's rppd, second
.ends cal_rep
