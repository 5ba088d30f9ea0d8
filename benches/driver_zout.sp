driver_zout: tx_driver output impedance per side, driving high and low, Ku = Kd = 11, N = 0
* Architecture revision 2, Budgets (the impedance row) and design review R3: Zout = |dV/dI| at
* the pad, dI the driver's own branch current, read by a 0 V source between tx_driver's pad pin
* and the pad node, for a +/-1 mA bench step about the operating point into 100 ohm.
* The deck prints the raw readings; benches/measure.py (zout_ohm, driver_figures) divides them.
*   driver_zout_v_<p|n>_<high|low>_<plus|minus>  pad node voltage, V
*   driver_zout_i_<p|n>_<high|low>_<plus|minus>  branch current out of the pad pin, A
* Time line (each reading 0.45 ns after the step before it; in a run at tt with the waveform
* saved, the pad voltage settled to within 10 uV 0.3 ns after a step):
*   0 - 2.5 ns     dm high: padp drives high, padn low
*     0.5 ns  +1 mA into padp, read at 0.95 ns;  1.0 ns  -1 mA into padp, read at 1.45 ns
*     1.5 ns  padp's step off, +1 mA into padn, read at 1.95 ns;  2.0 ns  -1 mA, read 2.45 ns
*   2.5 ns         dm falls: padp drives low, padn high (the pads switch about 0.25 ns later)
*     3.5 / 4.0 ns  +1 / -1 mA into padp, read at 3.95 / 4.45 ns
*     4.5 / 5.0 ns  +1 / -1 mA into padn, read at 4.95 / 5.45 ns
.include spice/predrv.sp
.include spice/sst_out.sp
.include spice/tx_driver.sp
.include benches/channel.sp

.param ui=333.333p

* supplies: predrivers and output legs on their own pins, both at the corner's vdd
Vvddp vddp 0 {vdd}
Vvddtx vddtx 0 {vdd}

* data: 40 ps edges through 200 ohm, standing for mux2's output.  dm high, then low at 2.5 ns;
* dp = dm one UI later (no post slice is selected at N = 0, but the predrivers see real data).
Vdm sdm 0 PWL(0 {vdd} 2.48n {vdd} 2.52n 0)
Vdmb sdmb 0 PWL(0 0 2.48n 0 2.52n {vdd})
Vdp sdp 0 PWL(0 {vdd} {2.48n+ui} {vdd} {2.52n+ui} 0)
Vdpb sdpb 0 PWL(0 0 {2.48n+ui} 0 {2.52n+ui} {vdd})
Rdm sdm dm 200     ; mux2's output resistance, about 200 ohm
Rdmb sdmb dmb 200  ; as dm
Rdp sdp dp 200     ; as dm
Rdpb sdpb dpb 200  ; as dm

* slice controls: static levels standing in for the logic's counts, Ku = Kd = 11 (legs 0..10
* enabled up and down), N = 0 (no sel)
Xdrv dm dmb dp dpb
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ padp_pin padn_pin vddp vddtx 0 tx_driver

* the driver's own branch currents (R3): i(vsense) flows out of the pad pin into the pad node
Vsense_p padp_pin padp 0
Vsense_n padn_pin padn 0

* near-end pad and ESD, 200 fF a pad, and the 100 ohm differential receiver as the load
Xpad_p padp 0 pad_esd
Xpad_n padn 0 pad_esd
Rload padp padn 100

* bench current steps into the pad nodes, 50 ps ramps
Istep_p 0 padp PWL(0 0 0.5n 0 0.55n 1m 1.0n 1m 1.05n -1m 1.5n -1m 1.55n 0
+ 3.5n 0 3.55n 1m 4.0n 1m 4.05n -1m 4.5n -1m 4.55n 0)
Istep_n 0 padn PWL(0 0 1.5n 0 1.55n 1m 2.0n 1m 2.05n -1m 2.5n -1m 2.55n 0
+ 4.5n 0 4.55n 1m 5.0n 1m 5.05n -1m 5.5n -1m 5.55n 0)

.tran 2p 5.5n

* padp driving high (dm high)
.meas tran driver_zout_v_p_high_plus find v(padp) at=0.95n
.meas tran driver_zout_i_p_high_plus find i(vsense_p) at=0.95n
.meas tran driver_zout_v_p_high_minus find v(padp) at=1.45n
.meas tran driver_zout_i_p_high_minus find i(vsense_p) at=1.45n
* padn driving low (dm high)
.meas tran driver_zout_v_n_low_plus find v(padn) at=1.95n
.meas tran driver_zout_i_n_low_plus find i(vsense_n) at=1.95n
.meas tran driver_zout_v_n_low_minus find v(padn) at=2.45n
.meas tran driver_zout_i_n_low_minus find i(vsense_n) at=2.45n
* padp driving low (dm low)
.meas tran driver_zout_v_p_low_plus find v(padp) at=3.95n
.meas tran driver_zout_i_p_low_plus find i(vsense_p) at=3.95n
.meas tran driver_zout_v_p_low_minus find v(padp) at=4.45n
.meas tran driver_zout_i_p_low_minus find i(vsense_p) at=4.45n
* padn driving high (dm low)
.meas tran driver_zout_v_n_high_plus find v(padn) at=4.95n
.meas tran driver_zout_i_n_high_plus find i(vsense_n) at=4.95n
.meas tran driver_zout_v_n_high_minus find v(padn) at=5.45n
.meas tran driver_zout_i_n_high_minus find i(vsense_n) at=5.45n

.end
