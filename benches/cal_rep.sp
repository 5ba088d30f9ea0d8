cal_rep: replica drop against count, bench currents, idle current
.include spice/cal_rep.sp
.include spice/cal_cmp.sp
.include benches/cal_sources.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSS vss 0 0
VDDR vddr 0 {vdd}   ; cal_rep alone, for its idle current
VDDC vddc 0 {vdd}   ; cal_cmp
VDDB vddb 0 {vdd}   ; bench currents

* the block, and cal_cmp on its nodes, idle; these two come first in every deck of a
* mismatch sample, so that they draw the same mismatch there
Xrep eu0 eu1 eu2 eu3 eu4 eu5 eu6 eu7 eu8 eu9 eu10 eu11 eu12 eu13 eu14 eu15
+ ed0 ed1 ed2 ed3 ed4 ed5 ed6 ed7 ed8 ed9 ed10 ed11 ed12 ed13 ed14 ed15
+ half cal_on ical_up ical_dn repup repdn vddr vss cal_rep
Xcmp rcal repup repdn vss vss vss vss cmp vddc vss cal_cmp

* bench currents and the board's rcal
Xsrc rcal ical_up_s ical_dn_s vddb vss cal_sources
Vsense_up ical_up ical_up_s 0
Vsense_dn ical_dn_s ical_dn 0
Rcal rcal vss 100   ; board resistor

* codes from tx_cal: counts 0 to 16 in both arrays, 40 ns a count; 1 kohm is a small cell's output
Vcal_on cal_on_s vss PWL(0 0 1.0000n 0 1.1000n {vdd} 700.0000n {vdd} 700.1000n 0)
Rcal_on cal_on_s cal_on 1k
Vhalf half_s vss PWL(0 0 1.0000n 0 1.1000n {vdd})
Rhalf half_s half 1k
Veu0 eu0_s vss PWL(0 0 40.0000n 0 40.1000n {vdd})
Reu0 eu0_s eu0 1k
Ved0 ed0_s vss PWL(0 0 40.0000n 0 40.1000n {vdd})
Red0 ed0_s ed0 1k
Veu1 eu1_s vss PWL(0 0 80.0000n 0 80.1000n {vdd})
Reu1 eu1_s eu1 1k
Ved1 ed1_s vss PWL(0 0 80.0000n 0 80.1000n {vdd})
Red1 ed1_s ed1 1k
Veu2 eu2_s vss PWL(0 0 120.0000n 0 120.1000n {vdd})
Reu2 eu2_s eu2 1k
Ved2 ed2_s vss PWL(0 0 120.0000n 0 120.1000n {vdd})
Red2 ed2_s ed2 1k
Veu3 eu3_s vss PWL(0 0 160.0000n 0 160.1000n {vdd})
Reu3 eu3_s eu3 1k
Ved3 ed3_s vss PWL(0 0 160.0000n 0 160.1000n {vdd})
Red3 ed3_s ed3 1k
Veu4 eu4_s vss PWL(0 0 200.0000n 0 200.1000n {vdd})
Reu4 eu4_s eu4 1k
Ved4 ed4_s vss PWL(0 0 200.0000n 0 200.1000n {vdd})
Red4 ed4_s ed4 1k
Veu5 eu5_s vss PWL(0 0 240.0000n 0 240.1000n {vdd})
Reu5 eu5_s eu5 1k
Ved5 ed5_s vss PWL(0 0 240.0000n 0 240.1000n {vdd})
Red5 ed5_s ed5 1k
Veu6 eu6_s vss PWL(0 0 280.0000n 0 280.1000n {vdd})
Reu6 eu6_s eu6 1k
Ved6 ed6_s vss PWL(0 0 280.0000n 0 280.1000n {vdd})
Red6 ed6_s ed6 1k
Veu7 eu7_s vss PWL(0 0 320.0000n 0 320.1000n {vdd})
Reu7 eu7_s eu7 1k
Ved7 ed7_s vss PWL(0 0 320.0000n 0 320.1000n {vdd})
Red7 ed7_s ed7 1k
Veu8 eu8_s vss PWL(0 0 360.0000n 0 360.1000n {vdd})
Reu8 eu8_s eu8 1k
Ved8 ed8_s vss PWL(0 0 360.0000n 0 360.1000n {vdd})
Red8 ed8_s ed8 1k
Veu9 eu9_s vss PWL(0 0 400.0000n 0 400.1000n {vdd})
Reu9 eu9_s eu9 1k
Ved9 ed9_s vss PWL(0 0 400.0000n 0 400.1000n {vdd})
Red9 ed9_s ed9 1k
Veu10 eu10_s vss PWL(0 0 440.0000n 0 440.1000n {vdd})
Reu10 eu10_s eu10 1k
Ved10 ed10_s vss PWL(0 0 440.0000n 0 440.1000n {vdd})
Red10 ed10_s ed10 1k
Veu11 eu11_s vss PWL(0 0 480.0000n 0 480.1000n {vdd})
Reu11 eu11_s eu11 1k
Ved11 ed11_s vss PWL(0 0 480.0000n 0 480.1000n {vdd})
Red11 ed11_s ed11 1k
Veu12 eu12_s vss PWL(0 0 520.0000n 0 520.1000n {vdd})
Reu12 eu12_s eu12 1k
Ved12 ed12_s vss PWL(0 0 520.0000n 0 520.1000n {vdd})
Red12 ed12_s ed12 1k
Veu13 eu13_s vss PWL(0 0 560.0000n 0 560.1000n {vdd})
Reu13 eu13_s eu13 1k
Ved13 ed13_s vss PWL(0 0 560.0000n 0 560.1000n {vdd})
Red13 ed13_s ed13 1k
Veu14 eu14_s vss PWL(0 0 600.0000n 0 600.1000n {vdd})
Reu14 eu14_s eu14 1k
Ved14 ed14_s vss PWL(0 0 600.0000n 0 600.1000n {vdd})
Red14 ed14_s ed14 1k
Veu15 eu15_s vss PWL(0 0 640.0000n 0 640.1000n {vdd})
Reu15 eu15_s eu15 1k
Ved15 ed15_s vss PWL(0 0 640.0000n 0 640.1000n {vdd})
Red15 ed15_s ed15 1k

Xflop q qn vss cmp vddc vddc vss sg13g2_dfrbp_1   ; tx_cal's first flop
Cw_cmp cmp vss 5f   ; wire

* gear, as in cal_cmp's deck
.option method=gear reltol=1e-4
.tran 0.5n 900.0000n

* one settled reading a count, 1 ns before the next
.meas tran cal_rep_drop_dn_k0 find v(repdn) at=39.0000n
.meas tran cal_rep_drop_up_k0 find par('v(vddr) - v(repup)') at=39.0000n
.meas tran cal_rep_drop_dn_k1 find v(repdn) at=79.0000n
.meas tran cal_rep_drop_up_k1 find par('v(vddr) - v(repup)') at=79.0000n
.meas tran cal_rep_drop_dn_k2 find v(repdn) at=119.0000n
.meas tran cal_rep_drop_up_k2 find par('v(vddr) - v(repup)') at=119.0000n
.meas tran cal_rep_drop_dn_k3 find v(repdn) at=159.0000n
.meas tran cal_rep_drop_up_k3 find par('v(vddr) - v(repup)') at=159.0000n
.meas tran cal_rep_drop_dn_k4 find v(repdn) at=199.0000n
.meas tran cal_rep_drop_up_k4 find par('v(vddr) - v(repup)') at=199.0000n
.meas tran cal_rep_drop_dn_k5 find v(repdn) at=239.0000n
.meas tran cal_rep_drop_up_k5 find par('v(vddr) - v(repup)') at=239.0000n
.meas tran cal_rep_drop_dn_k6 find v(repdn) at=279.0000n
.meas tran cal_rep_drop_up_k6 find par('v(vddr) - v(repup)') at=279.0000n
.meas tran cal_rep_drop_dn_k7 find v(repdn) at=319.0000n
.meas tran cal_rep_drop_up_k7 find par('v(vddr) - v(repup)') at=319.0000n
.meas tran cal_rep_drop_dn_k8 find v(repdn) at=359.0000n
.meas tran cal_rep_drop_up_k8 find par('v(vddr) - v(repup)') at=359.0000n
.meas tran cal_rep_drop_dn_k9 find v(repdn) at=399.0000n
.meas tran cal_rep_drop_up_k9 find par('v(vddr) - v(repup)') at=399.0000n
.meas tran cal_rep_drop_dn_k10 find v(repdn) at=439.0000n
.meas tran cal_rep_drop_up_k10 find par('v(vddr) - v(repup)') at=439.0000n
.meas tran cal_rep_drop_dn_k11 find v(repdn) at=479.0000n
.meas tran cal_rep_drop_up_k11 find par('v(vddr) - v(repup)') at=479.0000n
.meas tran cal_rep_drop_dn_k12 find v(repdn) at=519.0000n
.meas tran cal_rep_drop_up_k12 find par('v(vddr) - v(repup)') at=519.0000n
.meas tran cal_rep_drop_dn_k13 find v(repdn) at=559.0000n
.meas tran cal_rep_drop_up_k13 find par('v(vddr) - v(repup)') at=559.0000n
.meas tran cal_rep_drop_dn_k14 find v(repdn) at=599.0000n
.meas tran cal_rep_drop_up_k14 find par('v(vddr) - v(repup)') at=599.0000n
.meas tran cal_rep_drop_dn_k15 find v(repdn) at=639.0000n
.meas tran cal_rep_drop_up_k15 find par('v(vddr) - v(repup)') at=639.0000n
.meas tran cal_rep_drop_dn_k16 find v(repdn) at=679.0000n
.meas tran cal_rep_drop_up_k16 find par('v(vddr) - v(repup)') at=679.0000n
.meas tran cal_rep_vrcal find v(rcal) at=679.0000n
.meas tran cal_rep_ircal_ma find par('v(rcal) / 100 * 1e3') at=679.0000n
.meas tran cal_rep_ical_dn_ma_k8 find par('i(Vsense_dn) * 1e3') at=359.0000n
.meas tran cal_rep_ical_up_ma_k8 find par('i(Vsense_up) * 1e3') at=359.0000n
.meas tran cal_rep_ical_dn_ma_k16 find par('i(Vsense_dn) * 1e3') at=679.0000n
.meas tran cal_rep_ical_up_ma_k16 find par('i(Vsense_up) * 1e3') at=679.0000n

* cal_on low: current from vdd into cal_rep
.meas tran cal_rep_idle_ua avg par('-i(VDDR) * 1e6') from=800.0000n to=900.0000n

.end
