driver_deemph: tx_driver near-end de-emphasis for N = 0 .. 5 post slices, Ku = Kd = 11
* Specification, the de-emphasis rows: each setting within 0.5 dB of the slice-ratio value
* -20 lg(1 - N/Ku - N/Kd) (design review R4), measured at the near-end pad into 100 ohm; the span
* reaches >= 6 dB.  N runs to 5 = floor((11 - 1)/2), the clamp at K = 11 (architecture, Counts
* and codes).  Six drivers, one per N, each with its own 200 ohm inputs, 200 fF pads and 100 ohm
* differential load, all fed one pattern: dm = five zeros (from the operating point, the steady
* state of a run of zeros), five ones, five zeros; dp = dm one UI later.
* Printed for each N (V, differential V(padp) - V(padn)), timed from the pad's own rising zero
* crossing, so that the driver's delay (about 0.7 UI at tt) at any corner moves neither:
*   driver_deemph_vt_n<N>  the centre of the first one after the transition: 0.5 UI after it
*   driver_deemph_vs_n<N>  the centre of the last one of the run: 4.5 UI after it
* Each instant is where a delayed copy of the pad's differential voltage crosses zero: a
* lossless line of 100 Mohm, matched at its far end, across the pads (a measuring probe of the
* bench that loads the 100 ohm pads by 1 ppm; it is not part of the IP).  REL=10 relaxes the
* line's breakpoints on every bend of its input, which otherwise doubles the run time (the
* same readings to 1e-7 V in a one-driver run at tt).
* benches/measure.py (deemph_db, driver_figures) turns the levels into dB.
.include spice/predrv.sp
.include spice/sst_out.sp
.include spice/tx_driver.sp
.include benches/channel.sp

.param ui=333.333p

* supplies: predrivers and output legs on their own pins, both at the corner's vdd
Vvddp vddp 0 {vdd}
Vvddtx vddtx 0 {vdd}

* the pattern, 40 ps edges centred on the UI boundaries, standing for mux2's output; each
* driver's inputs take it through their own 200 ohm (mux2's output resistance)
Vdm sdm 0 PWL(0 0 {5*ui-20p} 0 {5*ui+20p} {vdd} {10*ui-20p} {vdd} {10*ui+20p} 0)
Vdmb sdmb 0 PWL(0 {vdd} {5*ui-20p} {vdd} {5*ui+20p} 0 {10*ui-20p} 0 {10*ui+20p} {vdd})
Vdp sdp 0 PWL(0 0 {6*ui-20p} 0 {6*ui+20p} {vdd} {11*ui-20p} {vdd} {11*ui+20p} 0)
Vdpb sdpb 0 PWL(0 {vdd} {6*ui-20p} {vdd} {6*ui+20p} 0 {11*ui-20p} 0 {11*ui+20p} {vdd})

* slice controls: static levels standing in for the logic's counts, Ku = Kd = 11 (legs 0..10
* enabled up and down); the N post slices are the top N of those, sel10 downwards

* N = 0: post slices none
Rdm0 sdm dm0 200
Rdmb0 sdmb dmb0 200
Rdp0 sdp dp0 200
Rdpb0 sdpb dpb0 200
Xdrv0 dm0 dmb0 dp0 dpb0
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ padp0 padn0 vddp vddtx 0 tx_driver
Xpad_p0 padp0 0 pad_esd
Xpad_n0 padn0 0 pad_esd
Rload0 padp0 padn0 100
Tcentre0 padp0 padn0 centre0 0 Z0=100meg TD={ui/2} REL=10
Rcentre0 centre0 0 100meg
Tlast0 padp0 padn0 last0 0 Z0=100meg TD={4.5*ui} REL=10
Rlast0 last0 0 100meg

* N = 1: post slices sel10
Rdm1 sdm dm1 200
Rdmb1 sdmb dmb1 200
Rdp1 sdp dp1 200
Rdpb1 sdpb dpb1 200
Xdrv1 dm1 dmb1 dp1 dpb1
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 vddp 0 0 0 0 0
+ padp1 padn1 vddp vddtx 0 tx_driver
Xpad_p1 padp1 0 pad_esd
Xpad_n1 padn1 0 pad_esd
Rload1 padp1 padn1 100
Tcentre1 padp1 padn1 centre1 0 Z0=100meg TD={ui/2} REL=10
Rcentre1 centre1 0 100meg
Tlast1 padp1 padn1 last1 0 Z0=100meg TD={4.5*ui} REL=10
Rlast1 last1 0 100meg

* N = 2: post slices sel9..sel10
Rdm2 sdm dm2 200
Rdmb2 sdmb dmb2 200
Rdp2 sdp dp2 200
Rdpb2 sdpb dpb2 200
Xdrv2 dm2 dmb2 dp2 dpb2
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 vddp vddp 0 0 0 0 0
+ padp2 padn2 vddp vddtx 0 tx_driver
Xpad_p2 padp2 0 pad_esd
Xpad_n2 padn2 0 pad_esd
Rload2 padp2 padn2 100
Tcentre2 padp2 padn2 centre2 0 Z0=100meg TD={ui/2} REL=10
Rcentre2 centre2 0 100meg
Tlast2 padp2 padn2 last2 0 Z0=100meg TD={4.5*ui} REL=10
Rlast2 last2 0 100meg

* N = 3: post slices sel8..sel10
Rdm3 sdm dm3 200
Rdmb3 sdmb dmb3 200
Rdp3 sdp dp3 200
Rdpb3 sdpb dpb3 200
Xdrv3 dm3 dmb3 dp3 dpb3
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vddp vddp vddp 0 0 0 0 0
+ padp3 padn3 vddp vddtx 0 tx_driver
Xpad_p3 padp3 0 pad_esd
Xpad_n3 padn3 0 pad_esd
Rload3 padp3 padn3 100
Tcentre3 padp3 padn3 centre3 0 Z0=100meg TD={ui/2} REL=10
Rcentre3 centre3 0 100meg
Tlast3 padp3 padn3 last3 0 Z0=100meg TD={4.5*ui} REL=10
Rlast3 last3 0 100meg

* N = 4: post slices sel7..sel10
Rdm4 sdm dm4 200
Rdmb4 sdmb dmb4 200
Rdp4 sdp dp4 200
Rdpb4 sdpb dpb4 200
Xdrv4 dm4 dmb4 dp4 dpb4
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ 0 0 0 0 0 0 0 vddp vddp vddp vddp 0 0 0 0 0
+ padp4 padn4 vddp vddtx 0 tx_driver
Xpad_p4 padp4 0 pad_esd
Xpad_n4 padn4 0 pad_esd
Rload4 padp4 padn4 100
Tcentre4 padp4 padn4 centre4 0 Z0=100meg TD={ui/2} REL=10
Rcentre4 centre4 0 100meg
Tlast4 padp4 padn4 last4 0 Z0=100meg TD={4.5*ui} REL=10
Rlast4 last4 0 100meg

* N = 5: post slices sel6..sel10
Rdm5 sdm dm5 200
Rdmb5 sdmb dmb5 200
Rdp5 sdp dp5 200
Rdpb5 sdpb dpb5 200
Xdrv5 dm5 dmb5 dp5 dpb5
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 0 0 0
+ 0 0 0 0 0 0 vddp vddp vddp vddp vddp 0 0 0 0 0
+ padp5 padn5 vddp vddtx 0 tx_driver
Xpad_p5 padp5 0 pad_esd
Xpad_n5 padn5 0 pad_esd
Rload5 padp5 padn5 100
Tcentre5 padp5 padn5 centre5 0 Z0=100meg TD={ui/2} REL=10
Rcentre5 centre5 0 100meg
Tlast5 padp5 padn5 last5 0 Z0=100meg TD={4.5*ui} REL=10
Rlast5 last5 0 100meg

* 12 UI: the last reading falls near 5 + 0.7 + 4.5 = 10.2 UI at tt, later at slow
.tran 2p {12*ui}

.meas tran driver_deemph_vt_n0 find par('v(padp0)-v(padn0)') when v(centre0)=0 rise=1
.meas tran driver_deemph_vs_n0 find par('v(padp0)-v(padn0)') when v(last0)=0 rise=1
.meas tran driver_deemph_vt_n1 find par('v(padp1)-v(padn1)') when v(centre1)=0 rise=1
.meas tran driver_deemph_vs_n1 find par('v(padp1)-v(padn1)') when v(last1)=0 rise=1
.meas tran driver_deemph_vt_n2 find par('v(padp2)-v(padn2)') when v(centre2)=0 rise=1
.meas tran driver_deemph_vs_n2 find par('v(padp2)-v(padn2)') when v(last2)=0 rise=1
.meas tran driver_deemph_vt_n3 find par('v(padp3)-v(padn3)') when v(centre3)=0 rise=1
.meas tran driver_deemph_vs_n3 find par('v(padp3)-v(padn3)') when v(last3)=0 rise=1
.meas tran driver_deemph_vt_n4 find par('v(padp4)-v(padn4)') when v(centre4)=0 rise=1
.meas tran driver_deemph_vs_n4 find par('v(padp4)-v(padn4)') when v(last4)=0 rise=1
.meas tran driver_deemph_vt_n5 find par('v(padp5)-v(padn5)') when v(centre5)=0 rise=1
.meas tran driver_deemph_vs_n5 find par('v(padp5)-v(padn5)') when v(last5)=0 rise=1

.end
