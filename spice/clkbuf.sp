.subckt clkbuf ckin_p ckin_n trim_p trim_n ck ckb vdd vss

* ac coupling and self-bias
* the rppd holds each first inverter's gate at its own threshold, so it slices at the middle of
* the swing whatever common mode the source brings
XCCP ckin_p gp cap_cmim w=10u l=10u            ; 150 fF: 15x the 10 fF first gate, passes 0.93 of the swing
XRFP ap gp vss rppd w=0.5u l=19u               ; 10 kohm: 96 MHz high-pass, 14x the cap's 0.7 kohm at 1.5 GHz
XCCN ckin_n gn cap_cmim w=10u l=10u            ; as XCCP
XRFN an gn vss rppd w=0.5u l=19u               ; as XRFP

* stage 1, self-biased slicer
XN1P ap gp vss vss sg13_lv_nmos w=2u l=0.13u   ; full swing by stage 2 at slow (1u left 0.56 V)
XP1P ap gp vdd vdd sg13_lv_pmos w=4u l=0.13u   ; ratio 2: threshold near mid-supply
XN1N an gn vss vss sg13_lv_nmos w=2u l=0.13u   ; as P side
XP1N an gn vdd vdd sg13_lv_pmos w=4u l=0.13u   ; as P side
XX1A ap an vdd vss clkbuf_xc1                  ; weak pair, stage 1

* stage 2, full swing
XN2P bp ap vss vss sg13_lv_nmos w=4u l=0.13u   ; fan-out 2 from stage 1
XP2P bp ap vdd vdd sg13_lv_pmos w=8u l=0.13u   ; ratio 2: rise 34, fall 36 ps at tt, keeps the duty
XN2N bn an vss vss sg13_lv_nmos w=4u l=0.13u   ; as P side
XP2N bn an vdd vdd sg13_lv_pmos w=8u l=0.13u   ; as P side
XX2A bp bn vdd vss clkbuf_xc2                  ; weak pair, stage 2

* duty trim, after stage 2's full swing
* each chain's inverter is starved from above and below by mirrors of two converter currents,
* Ip from trim_p and In from trim_n: the P chain rises on Ip and falls on In, the N chain the
* other way round, so trim_p above trim_n lengthens tp's high half and shortens ck's, while tn
* moves the opposite way and the chains stay in antiphase; with trim_p = trim_n (dcc_en low) both
* edges see the same current at every corner
XPTPS tp bp upp vdd sg13_lv_pmos w=4u l=0.13u     ; switch: 8 um slowed tp's edges by a fifth with its drain and loaded bp
XPTPC upp xp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; 10x the converter's 1 um diode, 180 uA at tt: 16x kept tp's edges with bp's but cut the trim's gain, and the loop missed at slow and cold with mismatch; 8x let one mismatched chain stop at mid trim
XNTPS tp bp dnp vss sg13_lv_nmos w=2u l=0.13u     ; switch, as XPTPS
XNTPC dnp yn vss vss sg13_lv_nmos w=5u l=0.13u ng=2  ; 10x the 0.5 um diode
XPTNS tn bn upn vdd sg13_lv_pmos w=4u l=0.13u     ; as P side
XPTNC upn xn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; as P side, from the other converter
XNTNS tn bn dnn vss sg13_lv_nmos w=2u l=0.13u     ; as P side
XNTNC dnn yp vss vss sg13_lv_nmos w=5u l=0.13u ng=2  ; as P side, from the other converter
CWTP tp vss 1f    ; wire: 5 um of Metal1
CWTN tn vss 1f    ; wire: 5 um of Metal1

* restoring inverter: full swing again for stage 3, and the chains' polarity kept
XNRP rp tp vss vss sg13_lv_nmos w=2u l=0.13u      ; 6 fF on the trim stage, so its edges stay its own
XPRP rp tp vdd vdd sg13_lv_pmos w=4u l=0.13u      ; ratio 2
XNRN rn tn vss vss sg13_lv_nmos w=2u l=0.13u      ; as P side
XPRN rn tn vdd vdd sg13_lv_pmos w=4u l=0.13u      ; as P side
XXRA rp rn vdd vss clkbuf_xc1                     ; weak pair: the restored chains in antiphase
CWRP rp vss 1f    ; wire: 5 um of Metal1
CWRN rn vss 1f    ; wire: 5 um of Metal1

* trim converters: I = (trim - Vgs)/Rs; at the midpoint that dcc's replica of this converter sets
* it is dcc's I0, which follows a replica of stage 2's nmos (18 uA at tt, 0.64 to 1.46 of that over
* the corners and ends), so the trim stage's edges follow stage 2's; Rs of 22.5 kohm keeps the
* midpoint high enough for the amplifier's gain at fast and hot (16 kohm left the loop a gain of
* 1.6 there), and the follower 0.13 V of drain-source voltage at fast and cold (vmid 0.91 V)
XNCP xp trim_p scp vss sg13_lv_nmos w=4u l=0.5u   ; follower, long for matching with dcc's replica
XRCP scp vss vss rppd w=0.5u l=43.3u              ; Rs, 22.5 kohm
XPDP xp xp vdd vdd sg13_lv_pmos w=1u l=0.13u      ; Ip's diode, gate of the P chain's pull-up source
XPMP yp xp vdd vdd sg13_lv_pmos w=1u l=0.13u      ; Ip again, into the NMOS diode
XNDP yp yp vss vss sg13_lv_nmos w=0.5u l=0.13u    ; Ip's NMOS diode, gate of the N chain's pull-down source
XNCN xn trim_n scn vss sg13_lv_nmos w=4u l=0.5u   ; as for trim_p
XRCN scn vss vss rppd w=0.5u l=43.3u              ; as for trim_p
XPDN xn xn vdd vdd sg13_lv_pmos w=1u l=0.13u      ; In's diode, gate of the N chain's pull-up source
XPMN yn xn vdd vdd sg13_lv_pmos w=1u l=0.13u      ; In again
XNDN yn yn vss vss sg13_lv_nmos w=0.5u l=0.13u    ; In's NMOS diode, gate of the P chain's pull-down source
XCXP xp vdd cap_cmim w=5u l=5u                    ; 37 fF: holds the gates through the sources' switching kicks
XCXN xn vdd cap_cmim w=5u l=5u                    ; as XCXP
XCYP yp vss cap_cmim w=5u l=5u                    ; as XCXP
XCYN yn vss cap_cmim w=5u l=5u                    ; as XCXP

* stage 3
XN3P cp rp vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; fan-out 2
XP3P cp rp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; ratio 2
XN3N cn rn vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; as P side
XP3N cn rn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; as P side
XX3A cp cn vdd vss clkbuf_xc3                  ; weak pair, stage 3

* stage 4, into the clock load
XN4P ck cp vss vss sg13_lv_nmos w=12u l=0.13u ng=4   ; about 3 into the 120 fF clock load
XP4P ck cp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8   ; ratio 2
XN4N ckb cn vss vss sg13_lv_nmos w=12u l=0.13u ng=4  ; as P side
XP4N ckb cn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8  ; as P side
XX4A ck ckb vdd vss clkbuf_xc4                 ; weak pair, output

CWAP ap vss 1f    ; wire: 5 um of Metal1
CWAN an vss 1f    ; wire: 5 um of Metal1
CWBP bp vss 1f    ; wire: 5 um of Metal1
CWBN bn vss 1f    ; wire: 5 um of Metal1
CWCP cp vss 2f    ; wire: 10 um of Metal1/2
CWCN cn vss 2f    ; wire: 10 um of Metal1/2
.ends clkbuf

* weak pairs between the chains
* each pair pulls its two nodes into antiphase, cancelling the skew built up along the chains; at
* a quarter of its stage the chains, not the pairs, set the edges
.subckt clkbuf_xc1 a b vdd vss
XNA b a vss vss sg13_lv_nmos w=0.5u l=0.13u    ; quarter of stage 1: weaker than the self-biased inverter
XPA b a vdd vdd sg13_lv_pmos w=1u l=0.13u      ; ratio 2
XNB a b vss vss sg13_lv_nmos w=0.5u l=0.13u    ; mirror
XPB a b vdd vdd sg13_lv_pmos w=1u l=0.13u      ; mirror
.ends clkbuf_xc1

.subckt clkbuf_xc2 a b vdd vss
XNA b a vss vss sg13_lv_nmos w=1u l=0.13u      ; quarter of stage 2
XPA b a vdd vdd sg13_lv_pmos w=2u l=0.13u      ; ratio 2
XNB a b vss vss sg13_lv_nmos w=1u l=0.13u      ; mirror
XPB a b vdd vdd sg13_lv_pmos w=2u l=0.13u      ; mirror
.ends clkbuf_xc2

.subckt clkbuf_xc3 a b vdd vss
XNA b a vss vss sg13_lv_nmos w=2u l=0.13u      ; quarter of stage 3
XPA b a vdd vdd sg13_lv_pmos w=4u l=0.13u      ; ratio 2
XNB a b vss vss sg13_lv_nmos w=2u l=0.13u      ; mirror
XPB a b vdd vdd sg13_lv_pmos w=4u l=0.13u      ; mirror
.ends clkbuf_xc3

.subckt clkbuf_xc4 a b vdd vss
XNA b a vss vss sg13_lv_nmos w=3u l=0.13u      ; quarter of stage 4
XPA b a vdd vdd sg13_lv_pmos w=6u l=0.13u      ; ratio 2
XNB a b vss vss sg13_lv_nmos w=3u l=0.13u      ; mirror
XPB a b vdd vdd sg13_lv_pmos w=6u l=0.13u      ; mirror
.ends clkbuf_xc4
