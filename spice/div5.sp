* div5: divide-by-5 of ck (1.5 GHz -> 300 MHz ck300) and the serialisers' load pulse ld.
* Ports: ck ckb rstn ck300 ld vdd vss
* Budget: static flops on ck rising,
* full-period paths only, clock-to-q + set-up <= 450 ps at slow (window 666.7 ps).
* Run (div5 bench, schematic, fed by clkbuf, real loads; one run a corner): ck-to-D of the
* tightest path (now ck -> A or C -> NOR2 -> inverter -> D of LB) plus the flop's set-up (10 %
* push-out) is 260 + 162 = 422 ps at slow (margin 244 ps), 186 + 122 at tt (margin 358 ps),
* 134 + 92 at fast (margin 440 ps); with L and a two-inverter ld buffer it was 371, 272 and
* 200 ps. ck to ld (ser5 bench, the lane's loads) is 221 ps at slow (it was 256 ps).
*
* Counter: three flops A, B, C in a twisted ring, A' = !(B | C), B' = A, C' = B.
* States (A,B,C) on successive ck rising edges: 110, 011, 001, 000, 100, 110 ...
* (period 5; the unused states 010, 101, 111 fall into the loop within two edges, worked by
* hand from the equations, not simulated).
* ck300 = C through a two-inverter buffer: high in states 011 and 001, so its duty is 40 %
* (2 of 5 ck periods) and its period 5 ck periods (3.333 ns). It comes straight from flop C,
* so it cannot glitch.
* ld: a fourth flop holds LB = !L with LB' = A | C (NOR2 and an inverter), L' = !(A | C) being
* 1 in state 000 alone, so L is high in state 100 alone: ld rises on the third ck rising edge
* after the edge that raises ck300 (011 -> 001 -> 000 -> 100), stays high for one ck period,
* and the serialisers load on the next ck rising edge, 4 ck periods after ck300 rises.
* ld = !LB through one inverter: two inverting stages from the flop's slave node to ld (the
* flop's own output inverter and the ld driver) where L and a two-inverter buffer took three;
* the inverter moved to the D side, where the window has room (div5 bench).
* Every path between flops is one flop and one NOR2 (one NOR2 and an inverter into LB), a
* full ck period (666.7 ps).
* Reset: rstn low (asynchronous) sets A, B and LB and clears C: state 110, ck300 low, ld low.
* The first ck rising edge after rstn rises raises ck300 (state 011); the fourth raises ld
* (state 100); every fifth edge after those repeats them. No ld pulse comes before the first
* ck300 edge. rstn is meant to be released by a reset synchroniser on ck, one clock-to-q after
* a ck rising edge, as the bench does (260 ps after the edge at slow); the recovery and removal
* windows around a ck edge were not swept.
.subckt div5 ck ckb rstn ck300 ld vdd vss
XFA da ck ckb rst qa vdd vss div5_dffs          ; A, set by reset
XFB qa ck ckb rst qb vdd vss div5_dffs          ; B = A one ck period later, set by reset
XFC qb ck ckb rstn qc vdd vss div5_dff          ; C = B one ck period later, cleared by reset: ck300
XFL dl ck ckb rst qlb vdd vss div5_dffs        ; LB = !L, set by reset: ld low
* rst = !rstn for the three set flops
XRN rst rstn vss vss sg13_lv_nmos w=1u l=0.13u  ; the set inputs of three flops (4.3 um of gate each, about 25 fF): 1u keeps the release well inside the period that follows rstn
XRP rst rstn vdd vdd sg13_lv_pmos w=2u l=0.13u   ; ratio 2
* A' = !(B | C)
XNA1 da qb vss vss sg13_lv_nmos w=0.7u l=0.13u  ; drives one flop's D (about 8 fF with its master node); wider would load B and C more than it gains
XNA2 da qc vss vss sg13_lv_nmos w=0.7u l=0.13u  ; parallel
XPA1 na qc vdd vdd sg13_lv_pmos w=2.8u l=0.13u  ; two in series: 2 x 2 x the NMOS keeps the rise equal to the fall
XPA2 da qb na vdd sg13_lv_pmos w=2.8u l=0.13u   ; series; qb (the later input in 110) next to the output
* LB' = A | C: NOR2 into dln, inverter into dl
XNL1 dln qa vss vss sg13_lv_nmos w=0.7u l=0.13u ; as the NOR2 of A (it drives only the 2.4 um inverter now)
XNL2 dln qc vss vss sg13_lv_nmos w=0.7u l=0.13u ; parallel
XPL1 nl qc vdd vdd sg13_lv_pmos w=2.8u l=0.13u  ; series pair, as the NOR2 of A
XPL2 dln qa nl vdd sg13_lv_pmos w=2.8u l=0.13u  ; series
XNL5 dl dln vss vss sg13_lv_nmos w=0.8u l=0.13u ; drives the flop's D (about 8 fF with its master node), as the bench's set-up driver
XPL5 dl dln vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; ratio 2
* ck300 buffer: 35 standard-cell clock pins (1.86 um of gate, about 2.8 fF each) and 300 um of
* wire: about 175 fF with the buffer's own drains
XNB1 cb1 qc vss vss sg13_lv_nmos w=2u l=0.13u   ; fan-out 5 toward the 10u stage; 6 um of gate (9 fF) on flop C, which also feeds both NOR2
XPB1 cb1 qc vdd vdd sg13_lv_pmos w=4u l=0.13u   ; ratio 2
XNB2 ck300 cb1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ; 175 fF: 6u gave 116 ps 20-80 % edges at slow, 10u gives 77 ps (div5 bench)
XPB2 ck300 cb1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 ; ratio 2
* ld driver: two ser5 ld inputs (5 AOI21 of 1u/2u ld devices each, 15 um of gate and 5 fF of
* wire, about 34 fF a ser5) and the wire to them (8 fF in the lane deck, 20 fF in the div5
* bench): 76 to 88 fF. One inverter from LB's 1.2u/2.4u output: 4.5u/9u (about 26 fF) puts a
* fan-out of about 3.5 on each of the two stages
XNL4 ld qlb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ; 76 to 88 fF at fan-out about 3.5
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

* div5_dff: master-slave transmission-gate flop on ck rising, asynchronous clear (rstn low: q = 0).
* Master open while ck is low, slave open while ck is high; ck and ckb come from clkbuf, so no
* local clock inverter adds to clock-to-q. Clear: the master's forward gate is a NAND with rstn
* (m2 = 1), the slave's keeper is a clocked NAND with rstn (s1 = 1 while ck is low); while ck is
* high the slave takes m2 = 1 through its transmission gate; either way q = !s1 = 0.
* Clock load: 2.8 um of gate on ck, 3.2 um on ckb (about 5 fF a phase).
.subckt div5_dff d ck ckb rstn q vdd vss
* master input transmission gate, open while ck is low
XT1N d ckb m1 vss sg13_lv_nmos w=0.6u l=0.13u   ; passes the low level into the master node (about 6 fF)
XT1P d ck m1 vdd sg13_lv_pmos w=1.2u l=0.13u    ; passes the high level; 2x for the weaker PMOS
* master forward NAND (m1, rstn) -> m2
XM1N m2 m1 mx vss sg13_lv_nmos w=2u l=0.13u     ; series pair: 2x, so m2 falls as a 1u inverter would: it must sink the slave node's charge when the slave gate opens
XM2N mx rstn vss vss sg13_lv_nmos w=2u l=0.13u   ; series pair; rstn at the rail side
XM1P m2 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u    ; drives the slave gate and node (about 8 fF): sets set-up and clock-to-q
XM2P m2 rstn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clear pull-up: fights nothing, small
* master keeper: clocked inverter m2 -> m1, driving while ck is high
XK1P kp1 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak: the input gate overrides it at once when it opens
XK2P m1 ckb kp1 vdd sg13_lv_pmos w=0.3u l=0.13u ; on while ck is high
XK2N m1 ck kn1 vss sg13_lv_nmos w=0.3u l=0.13u  ; on while ck is high
XK1N kn1 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak
* slave transmission gate, open while ck is high
XT2N m2 ck s1 vss sg13_lv_nmos w=1u l=0.13u     ; on the clock-to-q path: 1u into the output inverter's 4.5 um of gate
XT2P m2 ckb s1 vdd sg13_lv_pmos w=2u l=0.13u    ; 2x for the weaker PMOS
* slave output inverter s1 -> q
XQN q s1 vss vss sg13_lv_nmos w=1.2u l=0.13u    ; drives about 14 fF (next flop's D, NOR2 inputs, wire); no wider, so the slave node stays light (about 7 fF)
XQP q s1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u    ; ratio 2
* slave keeper: clocked NAND (q, rstn) -> s1, driving while ck is low
XS1P sp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; weak keeper
XS2P sp rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; clear: pulls s1 high while ck is low
XS3P s1 ck sp vdd sg13_lv_pmos w=0.3u l=0.13u   ; on while ck is low
XS3N s1 ckb sn1 vss sg13_lv_nmos w=0.3u l=0.13u ; on while ck is low
XS1N sn1 q sn2 vss sg13_lv_nmos w=0.3u l=0.13u  ; weak keeper
XS2N sn2 rstn vss vss sg13_lv_nmos w=0.3u l=0.13u ; series: the keeper lets go of the low level while clear
.ends div5_dff

* div5_dffs: the same flop with asynchronous set (rst high: q = 1), the dual of div5_dff:
* the master's forward gate is a NOR with rst (m2 = 0), the slave's keeper a clocked NOR with
* rst (s1 = 0 while ck is low); q = !s1 = 1. Same clock load and drive as div5_dff.
.subckt div5_dffs d ck ckb rst q vdd vss
XT1N d ckb m1 vss sg13_lv_nmos w=0.6u l=0.13u   ; as div5_dff
XT1P d ck m1 vdd sg13_lv_pmos w=1.2u l=0.13u    ; as div5_dff
* master forward NOR (m1, rst) -> m2
XM1N m2 m1 vss vss sg13_lv_nmos w=1u l=0.13u    ; as the NAND's 2u series pair
XM2N m2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ; set pull-down: fights nothing, small
XM2P mp rst vdd vdd sg13_lv_pmos w=3.2u l=0.13u ; series pair: 1.6x of the NAND's 2u pull-up (a wider pair would load m1 more than it gains); rst at the rail side
XM1P m2 m1 mp vdd sg13_lv_pmos w=3.2u l=0.13u   ; series pair
* master keeper: clocked inverter m2 -> m1, driving while ck is high
XK1P kp1 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak
XK2P m1 ckb kp1 vdd sg13_lv_pmos w=0.3u l=0.13u ; on while ck is high
XK2N m1 ck kn1 vss sg13_lv_nmos w=0.3u l=0.13u  ; on while ck is high
XK1N kn1 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak
* slave transmission gate, open while ck is high
XT2N m2 ck s1 vss sg13_lv_nmos w=1u l=0.13u     ; as div5_dff
XT2P m2 ckb s1 vdd sg13_lv_pmos w=2u l=0.13u    ; as div5_dff
* slave output inverter s1 -> q
XQN q s1 vss vss sg13_lv_nmos w=1.2u l=0.13u    ; as div5_dff
XQP q s1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u    ; ratio 2
* slave keeper: clocked NOR (q, rst) -> s1, driving while ck is low
XS1N sn q vss vss sg13_lv_nmos w=0.3u l=0.13u   ; weak keeper
XS2N sn rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; set: pulls s1 low while ck is low
XS3N s1 ckb sn vss sg13_lv_nmos w=0.3u l=0.13u  ; on while ck is low
XS3P s1 ck sp1 vdd sg13_lv_pmos w=0.3u l=0.13u  ; on while ck is low
XS1P sp1 q sp2 vdd sg13_lv_pmos w=0.3u l=0.13u  ; weak keeper
XS2P sp2 rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; series: the keeper lets go of the high level while set
.ends div5_dffs
