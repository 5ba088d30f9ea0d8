* duty-cycle correction: the averages of ck and ckb, integrated by a fully differential amplifier
* into trim_p/trim_n about the midpoint of clkbuf's trim converters; dcc_en low holds both at it
.subckt dcc ck ckb dcc_en trim_p trim_n rail vdd vss

* enable
XIEN enb dcc_en vss vss sg13_lv_nmos w=0.5u l=0.13u   ; dcc_en's inverse for the switches
XIEP enb dcc_en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; ratio 2

* bias: I0 a quarter of the saturation current of a replica of clkbuf's stage-2 nmos at full gate
* drive, 18 uA at tt (12 at slow and cold, 11 at slow and hot, 26 at fast and cold), always on:
* clkbuf's converters need the midpoint, and their current, mirrored 10x into the trim stage,
* then follows stage 2's drive over process, supply and temperature
XREP pr vdd vss vss sg13_lv_nmos w=0.15u l=0.13u   ; the replica, narrowest and short as stage 2's: 4 I0; a resistor's I0 fell to 0.64 of tt's at slow and cold
XPR pr pr vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4   ; its diode, wide so that the replica keeps 0.4 V or more across it; long, so that its mirrors match
* midpoint: clkbuf's converter at 4 I0 in a device four times as wide, so vmid = Vgs + I0 Rs as
* there; at 2 I0 the 0.6 pF of trim lines it holds took 40 ns of power-up to settle
XPM vmid pr vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; 4 I0
XNM vmid vmid sm vss sg13_lv_nmos w=16u l=0.5u   ; four times clkbuf's 4 um follower
XRM sm vss vss rppd w=2u l=43.3u                 ; Rs/4 at four times the width

* detector: ck and ckb averaged by two RC sections of 10 kohm and 100 fF each
* poles near 60 and 250 MHz, well above the loop's 8 to 17 MHz crossover; one section of 2 ns left
* 19 mV of ck's 1.5 GHz on dp and 3.5 mV of it on trim_p - trim_n through the pair's gate-drain
* capacitance, two leave 3.8 and 0.5 mV; a single 4 ns section rang at slow and cold
CWDP ck vss 2f    ; wire: 10 um of Metal2 from the clock spine to XRDP
CWDN ckb vss 2f   ; wire: as CWDP
XRDP ck dp1 vss rppd w=0.5u l=19.2u              ; 10 kohm: 60 uA at most from ck
XCDP dp1 vss cap_cmim w=8u l=8u                  ; 100 fF
XRDP2 dp1 dp vss rppd w=0.5u l=19.2u             ; second section
XCDP2 dp vss cap_cmim w=8u l=8u                  ; 100 fF
XRDN ckb dn1 vss rppd w=0.5u l=19.2u             ; as XRDP
XCDN dn1 vss cap_cmim w=8u l=8u                  ; as XCDP
XRDN2 dn1 dn vss rppd w=0.5u l=19.2u             ; as XRDP2
XCDN2 dn vss cap_cmim w=8u l=8u                  ; as XCDP2

* amplifier bias, off with dcc_en low
XPE pe enb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; switch: no bias current with dcc_en low
XPB1 nbo pr pe vdd sg13_lv_pmos w=4u l=0.5u      ; I0 mirrored
XNBO nbo nbo vss vss sg13_lv_nmos w=2u l=1u      ; I0's NMOS diode for the tails

* error amplifier, fully differential, integrating on two MIM capacitors
* weak inversion: inputs at vdd/2, outputs at vmid (up to 0.91 V, at fast and cold); with its inputs raised to
* 0.55 vdd by a pull-up in the detector, the pair kept 0.1 V at fast and hot and a gain of 5
XNT tl nbo vss vss sg13_lv_nmos w=0.22u l=1u     ; tail, 2.0 uA at tt (0.11 I0): 3 uA gave 24 MHz and 32 to 39 degrees at slow and cold (read with dcc's midpoint still rising)
XN1 trim_n dp tl vss sg13_lv_nmos w=12u l=8u     ; weak inversion leaves the tail its 0.1 V at slow and cold; 8 um long for the gain (its output conductance sets it): 2 um missed 0.5 % with mismatch at slow and cold; 24 um wide loaded the detector, 7 degrees less margin
XN2 trim_p dn tl vss sg13_lv_nmos w=12u l=8u     ; as XN1: ck's average up pulls trim_n down and trim_p up
XP3 trim_n cmg vdd vdd sg13_lv_pmos w=1.5u l=2u  ; load, half the tail: 1.0 uA at tt
XP4 trim_p cmg vdd vdd sg13_lv_pmos w=1.5u l=2u  ; as XP3
XCIP trim_p vss cap_cmim w=13u l=13u             ; 250 fF: gm/C puts the crossover at 3.5 to 7.3 MHz at slow and fast
XCIN trim_n vss cap_cmim w=13u l=13u             ; as XCIP

* common-mode feedback: the mean of trim_p and trim_n held at vmid
XNT2 tc1 nbo vss vss sg13_lv_nmos w=0.3u l=1u    ; 3 uA
XNT3 tc2 nbo vss vss sg13_lv_nmos w=0.3u l=1u    ; 3 uA
XN6 vdd trim_p tc1 vss sg13_lv_nmos w=2u l=1u    ; senses trim_p
XN7 cmg vmid tc1 vss sg13_lv_nmos w=2u l=1u      ; against vmid
XN8 vdd trim_n tc2 vss sg13_lv_nmos w=2u l=1u    ; senses trim_n
XN9 cmg vmid tc2 vss sg13_lv_nmos w=2u l=1u      ; against vmid
XP12 cmg cmg vdd vdd sg13_lv_pmos w=4u l=2u      ; a high mean takes current from here, raising cmg

* held at the midpoint with dcc_en low
* at vmid the NMOS is nearly off at slow and cold: the PMOS carries it; 0.25 um long for less
* leakage off: at 0.13 um and with a 1.5 uA tail the loop's gain at fast and hot fell to 5.6 from 11
XSPN trim_p enb vmid vss sg13_lv_nmos w=2u l=0.25u   ; transmission gate
XSPP trim_p dcc_en vmid vdd sg13_lv_pmos w=4u l=0.25u  ; twice the NMOS: it carries the midpoint
XSNN trim_n enb vmid vss sg13_lv_nmos w=2u l=0.25u   ; transmission gate
XSNP trim_n dcc_en vmid vdd sg13_lv_pmos w=4u l=0.25u  ; as XSPP

* rail: the loop out of trim. Once settled, the detector's inputs differ by under 3 mV (the
* amplifier's gain is 12 or more); when the trim sits at an end of its range they differ by the
* uncorrected error, 2 vdd per unit of duty. Two comparators, each a pair with one side twice the
* other's width, trip at nVt ln 2 = 21 to 33 mV (about 1 % of duty) either way round
XNRT tr nbo vss vss sg13_lv_nmos w=0.15u l=4u    ; 0.4 uA, off with dcc_en low
XNRA q1 dp tr vss sg13_lv_nmos w=1u l=2u         ; dp more than the offset above dn pulls q1 low; small, so as not to load the detector
XNRB g1 dn tr vss sg13_lv_nmos w=2u l=2u         ; twice as wide: the offset
XPRA q1 g1 vdd vdd sg13_lv_pmos w=1u l=2u        ; mirror
XPRB g1 g1 vdd vdd sg13_lv_pmos w=1u l=2u        ; mirror's diode
XPRC q1 dcc_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; q1 high with dcc_en low
XNRT2 tr2 nbo vss vss sg13_lv_nmos w=0.15u l=4u  ; as XNRT, the other way round
XNRC q2 dn tr2 vss sg13_lv_nmos w=1u l=2u        ; as XNRA, dn over dp
XNRD g2 dp tr2 vss sg13_lv_nmos w=2u l=2u        ; as XNRB
XPRD q2 g2 vdd vdd sg13_lv_pmos w=1u l=2u        ; as XPRA
XPRE g2 g2 vdd vdd sg13_lv_pmos w=1u l=2u        ; as XPRB
XPRF q2 dcc_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; as XPRC
* rail = not (q1 and q2), buffered
XOP1 ro q1 vdd vdd sg13_lv_pmos w=1u l=0.13u     ; nand: a static flag, minimum-size logic
XOP2 ro q2 vdd vdd sg13_lv_pmos w=1u l=0.13u     ; as XOP1
XON1 ro q1 o1 vss sg13_lv_nmos w=1u l=0.13u      ; stacked pair, twice the inverter's NMOS
XON2 o1 q2 vss vss sg13_lv_nmos w=1u l=0.13u      ; as XON1
XOI rb ro vss vss sg13_lv_nmos w=0.5u l=0.13u     ; buffer, minimum size
XOIP rb ro vdd vdd sg13_lv_pmos w=1u l=0.13u      ; ratio 2
XOJ rail rb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; drives 5 fF and 100 um of wire to tx_logic
XOJP rail rb vdd vdd sg13_lv_pmos w=1u l=0.13u    ; ratio 2
.ends dcc
