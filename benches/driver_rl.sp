driver_rl: tx_driver differential output impedance at 1.5 GHz with the pads, Ku = Kd = 11, N = 0
* Specification, the return-loss row: |SDD11| at 1.5 GHz with the pad, after calibration.
* tx_driver holds one state (padp high, padn low) into a 100 ohm differential .ac port: a 1 V ac
* source in series with 100 ohm between the pads, which is also the 100 ohm dc load.  With
* Vd = V(padp) - V(padn) (complex, per volt of the port source), the current into the pads is
* (1 - Vd) / 100, so the differential impedance looking into the pads is
*   Z = 100 * Vd / (1 - Vd)
*   driver_rl_zre_ohm = 100 * (re - re^2 - im^2) / ((1 - re)^2 + im^2)
*   driver_rl_zim_ohm = 100 * im / ((1 - re)^2 + im^2)
* benches/measure.py (return_loss_db, driver_figures) turns Z into the return loss.
* The four single-ended readings (driver_rl_v<p|n>_<re|im>_v) are the parts of V(padp) and
* V(padn) per volt of the port source.
.include spice/predrv.sp
.include spice/sst_out.sp
.include spice/tx_driver.sp
.include benches/channel.sp

* supplies: predrivers and output legs on their own pins, both at the corner's vdd
Vvddp vddp 0 {vdd}
Vvddtx vddtx 0 {vdd}

* data held in one state (a run of ones: dm = dp = 1) through 200 ohm, standing for mux2's output
Vdm sdm 0 {vdd}
Vdmb sdmb 0 0
Vdp sdp 0 {vdd}
Vdpb sdpb 0 0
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
+ padp padn vddp vddtx 0 tx_driver

* near-end pad and ESD, 200 fF a pad
Xpad_p padp 0 pad_esd
Xpad_n padn 0 pad_esd

* the 100 ohm differential port
Rport padp port_a 100
Vport port_a padn DC 0 AC 1

.save v(padp) v(padn)
.ac lin 3 1.4g 1.6g

.meas ac driver_rl_vp_re_v find vr(padp) at=1.5g
.meas ac driver_rl_vp_im_v find vi(padp) at=1.5g
.meas ac driver_rl_vn_re_v find vr(padn) at=1.5g
.meas ac driver_rl_vn_im_v find vi(padn) at=1.5g
.meas ac driver_rl_zre_ohm param='100*((driver_rl_vp_re_v-driver_rl_vn_re_v)-(driver_rl_vp_re_v-driver_rl_vn_re_v)**2-(driver_rl_vp_im_v-driver_rl_vn_im_v)**2)/((1-(driver_rl_vp_re_v-driver_rl_vn_re_v))**2+(driver_rl_vp_im_v-driver_rl_vn_im_v)**2)'
.meas ac driver_rl_zim_ohm param='100*(driver_rl_vp_im_v-driver_rl_vn_im_v)/((1-(driver_rl_vp_re_v-driver_rl_vn_re_v))**2+(driver_rl_vp_im_v-driver_rl_vn_im_v)**2)'

.end
