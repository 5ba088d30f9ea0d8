.subckt clkbuf ckin_p ckin_n ck ckb vdd vss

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

* stage 3
XN3P cp bp vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; fan-out 2
XP3P cp bp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; ratio 2
XN3N cn bn vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; as P side
XP3N cn bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; as P side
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
