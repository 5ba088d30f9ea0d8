* ser5: 5:1 shift-register serialiser on ck rising (architecture, Blocks, ports and budgets).
* On the ck rising edge where ld is high it loads d0..d4, else it shifts towards q; d0 leaves
* first: q = d0 for the ck period after the load edge, then d1, d2, d3, d4. Stage 4 shifts in 0.
* Each stage is a load mux (two transmission gates on ld/ldb) and a static master-slave flop
* made of two clocked-inverter latches (master open while ck is low, slave while ck is high).
* Two instances, E (bits 0,2,4,6,8) and O (bits 1,3,5,7,9), launched on the same ck edge.
* Ports: d0 d1 d2 d3 d4 ld ck ckb q vdd vss
* Budget (architecture revision 2): clock-to-q + set-up <= 450 ps at slow (window 666.7 ps).
* d0..d4 come from the gearbox's standard-cell flops, launched about 2.7 ns before the load edge
* and held about 0.7 ns after it; ld comes from div5, high for one ck period.
* q drives the rtm input latch (about 7 fF) and the wire to it (in the lane level, 4 fF).

* ser5_latch: static clocked-inverter latch, transparent while en is high; x = !d, q = d.
.subckt ser5_latch d q en enb vdd vss
XMPD xp d vdd vdd sg13_lv_pmos w=1.6u l=0.13u    ; data PMOS: 2x the NMOS for mobility
XMPC x enb xp vdd sg13_lv_pmos w=1.6u l=0.13u    ; clock PMOS in series, next to x
XMNC x en xn vss sg13_lv_nmos w=0.8u l=0.13u     ; clock NMOS next to x: no charge sharing when it closes
XMND xn d vss vss sg13_lv_nmos w=0.8u l=0.13u    ; data NMOS: 0.8 um 2-stack drives x (one inverter and a keeper, about 5 fF)
XMPO q x vdd vdd sg13_lv_pmos w=2.0u l=0.13u     ; output inverter PMOS: drives the next latch or mux (about 6 fF)
XMNO q x vss vss sg13_lv_nmos w=1.0u l=0.13u     ; output inverter NMOS: half the PMOS for equal edges
XMPF fp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; keeper PMOS: weak, overridden by the 1.6 um input stack
XMPG x en fp vdd sg13_lv_pmos w=0.3u l=0.13u     ; keeper clock PMOS: on while the latch holds (en low)
XMNG x enb fn vss sg13_lv_nmos w=0.15u l=0.13u   ; keeper clock NMOS: minimum width
XMNF fn q vss vss sg13_lv_nmos w=0.15u l=0.13u   ; keeper NMOS: minimum width, weak against the input stack
.ends ser5_latch

* ser5_stage: load mux and flop. D = ld ? d : sh; q changes after ck rises.
.subckt ser5_stage d sh ld ldb ck ckb q vdd vss
XMNL dm ld d vss sg13_lv_nmos w=0.6u l=0.13u     ; load gate NMOS: 0.6 um passes d onto one latch gate (about 4 fF)
XMPL dm ldb d vdd sg13_lv_pmos w=0.6u l=0.13u    ; load gate PMOS: same width, full swing for a high d
XMNS dm ldb sh vss sg13_lv_nmos w=0.6u l=0.13u   ; shift gate NMOS: as the load gate
XMPS dm ld sh vdd sg13_lv_pmos w=0.6u l=0.13u    ; shift gate PMOS: as the load gate
Xm dm mq ckb ck vdd vss ser5_latch               ; master: open while ck is low
Xs mq q ck ckb vdd vss ser5_latch                ; slave: open while ck is high, q changes after ck rises
Cw_dm dm vss 0.5f   ; wire: about 3 um inside the stage
Cw_mq mq vss 0.5f   ; wire: about 3 um inside the stage
.ends ser5_stage

.subckt ser5 d0 d1 d2 d3 d4 ld ck ckb q vdd vss
* ld from div5 drives the five stages' gates directly (a two-inverter local buffer cost 170 ps
* of the ld window at slow); ldb comes from one local inverter
XMPB1 ldb ld vdd vdd sg13_lv_pmos w=3.0u l=0.13u  ; ldb driver PMOS: 5 x (0.6 + 0.6) um of gates and 30 um wire, about 15 fF, in about 40 ps at slow
XMNB1 ldb ld vss vss sg13_lv_nmos w=1.5u l=0.13u  ; ldb driver NMOS: half the PMOS
X0 d0 q1 ld ldb ck ckb q vdd vss ser5_stage
X1 d1 q2 ld ldb ck ckb q1 vdd vss ser5_stage
X2 d2 q3 ld ldb ck ckb q2 vdd vss ser5_stage
X3 d3 q4 ld ldb ck ckb q3 vdd vss ser5_stage
X4 d4 vss ld ldb ck ckb q4 vdd vss ser5_stage
Cw_ldb ldb vss 5f   ; wire: about 30 um of Metal2 along the five stages
Cw_ld ld vss 5f     ; wire: about 30 um of Metal2 along the five stages
Cw_q1 q1 vss 1f     ; wire: about 6 um stage to stage
Cw_q2 q2 vss 1f     ; wire: about 6 um stage to stage
Cw_q3 q3 vss 1f     ; wire: about 6 um stage to stage
Cw_q4 q4 vss 1f     ; wire: about 6 um stage to stage
Cw_q q vss 2f       ; wire: about 10 um inside the block (the lane adds the wire to rtm)
.ends ser5
