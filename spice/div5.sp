.subckt div5 ck ckb rstn ck300 ld vdd vss

* twisted ring, states abc 110 011 001 000 100
* the unused states 010, 101 and 111 rejoin the loop within two edges (worked by hand, not
* simulated). rstn is meant to come from a synchroniser on ck; recovery and removal around a ck
* edge were not swept.
XFA da ck ckb rst qa vdd vss div5_dffs          ; A, set by reset
XFB qa ck ckb rst qb vdd vss div5_dffs          ; B = A one ck period later, set by reset
XFC qb ck ckb rstn qc vdd vss div5_dff          ; C = B one ck period later, cleared by reset: ck300
XFL dl ck ckb rst qlb vdd vss div5_dffs        ; LB = !L, set by reset: ld low

* reset to state 110
XRN rst rstn vss vss sg13_lv_nmos w=1u l=0.13u  ; three set inputs, about 25 fF: releases well inside a period
XRP rst rstn vdd vdd sg13_lv_pmos w=2u l=0.13u   ; ratio 2

* next a
XNA1 da qb vss vss sg13_lv_nmos w=0.7u l=0.13u  ; one D, about 8 fF; wider loads B and C more than it gains
XNA2 da qc vss vss sg13_lv_nmos w=0.7u l=0.13u  ; parallel
XPA1 na qc vdd vdd sg13_lv_pmos w=2.8u l=0.13u  ; two in series, 2 x 2 x the nmos: rise equals fall
XPA2 da qb na vdd sg13_lv_pmos w=2.8u l=0.13u   ; series; qb, the later input in 110, next to the output

* next lb
* ld is high in state 100 alone, three ck periods after ck300 rises, and the serialisers load on
* the edge that ends it. the inverter sits on the D side, where the window has room, so that ld
* is one inverter after the flop
XNL1 dln qa vss vss sg13_lv_nmos w=0.7u l=0.13u ; as XNA1, into the 2.4 um inverter only
XNL2 dln qc vss vss sg13_lv_nmos w=0.7u l=0.13u ; parallel
XPL1 nl qc vdd vdd sg13_lv_pmos w=2.8u l=0.13u  ; as XPA1
XPL2 dln qa nl vdd sg13_lv_pmos w=2.8u l=0.13u  ; series
XNL5 dl dln vss vss sg13_lv_nmos w=0.8u l=0.13u ; one D, about 8 fF, as the bench's set-up driver
XPL5 dl dln vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; ratio 2

* ck300 buffer, 40 % duty
XNB1 cb1 qc vss vss sg13_lv_nmos w=2u l=0.13u   ; fan-out 5 to the 10u stage; 9 fF on flop C
XPB1 cb1 qc vdd vdd sg13_lv_pmos w=4u l=0.13u   ; ratio 2
XNB2 ck300 cb1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ; 175 fF of 35 clock pins and 300 um: 77 ps edges at slow (6u: 116 ps)
XPB2 ck300 cb1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 ; ratio 2

* ld driver
XNL4 ld qlb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ; two ser5 ld inputs and wire, 76 to 88 fF: fan-out about 3.5
XPL4 ld qlb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4   ; ratio 2

CWQL qlb vss 0.5f ; wire: 3 um of Metal1 from LB to the ld driver
CWQA qa vss 1f    ; wire: 5 um of Metal1 from A to B and to the NOR2 of L
CWQB qb vss 1f    ; wire: 5 um of Metal1 from B to C and to the NOR2 of A
CWQC qc vss 1.5f  ; wire: 8 um of Metal1 to both NOR2 and the buffer
CWDA da vss 0.5f  ; wire: 3 um of Metal1
CWDL dl vss 0.5f  ; wire: 3 um of Metal1
CWDN dln vss 0.3f ; wire: 2 um of Metal1
CWRS rst vss 1.5f ; wire: 8 um of Metal1 to A, B and LB
.ends div5

* flop on ck rising, clear low
* ck and ckb come from clkbuf, so no local clock inverter adds to clock-to-q; clock load 2.8 um of
* gate on ck, 3.2 um on ckb
.subckt div5_dff d ck ckb rstn q vdd vss

* master gate, open while ck low
XT1N d ckb m1 vss sg13_lv_nmos w=0.6u l=0.13u   ; passes the low level into the master node (about 6 fF)
XT1P d ck m1 vdd sg13_lv_pmos w=1.2u l=0.13u    ; passes the high level; 2x for the weaker PMOS

* master nand with rstn
XM1N m2 m1 mx vss sg13_lv_nmos w=2u l=0.13u     ; series pair 2x: sinks the slave node when its gate opens
XM2N mx rstn vss vss sg13_lv_nmos w=2u l=0.13u   ; series pair; rstn at the rail side
XM1P m2 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u    ; slave gate and node, about 8 fF: sets set-up and clock-to-q
XM2P m2 rstn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clear pull-up: fights nothing, small

* master keeper, on while ck high
XK1P kp1 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak: the input gate overrides it at once when it opens
XK2P m1 ckb kp1 vdd sg13_lv_pmos w=0.3u l=0.13u ; on while ck is high
XK2N m1 ck kn1 vss sg13_lv_nmos w=0.3u l=0.13u  ; on while ck is high
XK1N kn1 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak

* slave gate, open while ck high
XT2N m2 ck s1 vss sg13_lv_nmos w=1u l=0.13u     ; on the clock-to-q path: 1u into the output inverter's 4.5 um of gate
XT2P m2 ckb s1 vdd sg13_lv_pmos w=2u l=0.13u    ; 2x for the weaker PMOS

* output inverter
XQN q s1 vss vss sg13_lv_nmos w=1.2u l=0.13u    ; about 14 fF out; no wider, so the slave node stays at 7 fF
XQP q s1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u    ; ratio 2

* slave keeper, clocked nand with rstn
XS1P sp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; weak keeper
XS2P sp rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; clear: pulls s1 high while ck is low
XS3P s1 ck sp vdd sg13_lv_pmos w=0.3u l=0.13u   ; on while ck is low
XS3N s1 ckb sn1 vss sg13_lv_nmos w=0.3u l=0.13u ; on while ck is low
XS1N sn1 q sn2 vss sg13_lv_nmos w=0.3u l=0.13u  ; weak keeper
XS2N sn2 rstn vss vss sg13_lv_nmos w=0.3u l=0.13u ; series: the keeper lets go of the low level while clear
.ends div5_dff

* flop on ck rising, set high
.subckt div5_dffs d ck ckb rst q vdd vss
XT1N d ckb m1 vss sg13_lv_nmos w=0.6u l=0.13u   ; as div5_dff
XT1P d ck m1 vdd sg13_lv_pmos w=1.2u l=0.13u    ; as div5_dff

* master nor with rst
XM1N m2 m1 vss vss sg13_lv_nmos w=1u l=0.13u    ; as the NAND's 2u series pair
XM2N m2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ; set pull-down: fights nothing, small
XM2P mp rst vdd vdd sg13_lv_pmos w=3.2u l=0.13u ; series pair, 1.6x the NAND's pull-up; wider loads m1 more than it gains
XM1P m2 m1 mp vdd sg13_lv_pmos w=3.2u l=0.13u   ; series pair

* master keeper, on while ck high
XK1P kp1 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak
XK2P m1 ckb kp1 vdd sg13_lv_pmos w=0.3u l=0.13u ; on while ck is high
XK2N m1 ck kn1 vss sg13_lv_nmos w=0.3u l=0.13u  ; on while ck is high
XK1N kn1 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak

* slave gate, open while ck high
XT2N m2 ck s1 vss sg13_lv_nmos w=1u l=0.13u     ; as div5_dff
XT2P m2 ckb s1 vdd sg13_lv_pmos w=2u l=0.13u    ; as div5_dff

* output inverter
XQN q s1 vss vss sg13_lv_nmos w=1.2u l=0.13u    ; as div5_dff
XQP q s1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u    ; ratio 2

* slave keeper, clocked nor with rst
XS1N sn q vss vss sg13_lv_nmos w=0.3u l=0.13u   ; weak keeper
XS2N sn rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; set: pulls s1 low while ck is low
XS3N s1 ckb sn vss sg13_lv_nmos w=0.3u l=0.13u  ; on while ck is low
XS3P s1 ck sp1 vdd sg13_lv_pmos w=0.3u l=0.13u  ; on while ck is low
XS1P sp1 q sp2 vdd sg13_lv_pmos w=0.3u l=0.13u  ; weak keeper
XS2P sp2 rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; series: the keeper lets go of the high level while set
.ends div5_dffs
