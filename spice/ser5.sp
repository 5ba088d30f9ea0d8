* ser5: 5:1 shift-register serialiser on ck rising.
* On the ck rising edge where ld is high it loads d0..d4, else it shifts towards q; d0 leaves
* first: q = d0 for the ck period after the load edge, then d1, d2, d3, d4. Stage 4 shifts in 0.
* Load without ldb: each stage's flop takes D = (ld & d) | sh, an AOI21 ahead of a
* transmission-gate master latch. This equals ld ? d : sh because sh is 0 at every load edge:
* div5 raises ld on every fifth ck edge only, and the four shift edges between two load edges
* (and the four after reset, while div5 holds ld low) fill stages 1..4 with the 0 that stage 4
* shifts in, so q1..q4 (the sh of stages 0..3) are all 0 when ld is high; stage 4's sh is vss.
* So ld alone selects: no ldb inverter on the ld path (it cost 57 ps of the ld window at slow,
* ser5 bench). A load closer than five edges after the last would OR two words: from reset on,
* div5 makes none; without a reset its counter leaves an unused state within two edges (div5's
* header, worked by hand, not simulated), so only the first words could be spoiled.
* Each stage: AOI21 (dmb = !((ld & d) | sh)), a master latch of a transmission gate into an
* inverter (mq = !dmb = D), open while ck is low, and a static clocked-inverter slave latch,
* open while ck is high.
* Two instances, E (bits 0,2,4,6,8) and O (bits 1,3,5,7,9), launched on the same ck edge.
* Ports: d0 d1 d2 d3 d4 ld ck ckb q vdd vss
* Budget: clock-to-q + set-up <= 450 ps at slow (window 666.7 ps),
* the shift path and the load path from div5's ld flop alike.
* Run (ser5 bench, schematic, with the real clkbuf and div5; one run a corner, slow / tt / fast):
* shift path clock-to-q + set-up 151 + 202 / 107 + 151 / 77 + 122 ps (margin 314 / 408 / 468 ps);
* load path ck to ld + ld set-up 221 + 202 / 158 + 151 / 115 + 107 ps (margin 243 / 357 /
* 445 ps); all 15 bits of each serialiser in order at each corner.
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

* ser5_stage: load gate and flop. D = (ld & d) | sh; q changes after ck rises.
.subckt ser5_stage d sh ld ck ckb q vdd vss
* AOI21: dmb = !((ld & d) | sh). ld's devices sit next to dmb: ld is the late input (d settles
* a period earlier, sh one stage clock-to-q after the edge), so the inner nodes are at their rails.
XMNL dmb ld nx vss sg13_lv_nmos w=1.0u l=0.13u   ; ld NMOS: series pair 2x of the 0.5u sh branch; pulls dmb (about 5 fF) down when ld rises with d high
XMND nx d vss vss sg13_lv_nmos w=1.0u l=0.13u    ; d NMOS: series with the ld NMOS, rail side
XMNS dmb sh vss vss sg13_lv_nmos w=0.5u l=0.13u  ; sh NMOS: alone, as strong as the 1u series pair
XMPL dmb ld px vdd sg13_lv_pmos w=2.0u l=0.13u   ; ld PMOS: raises dmb when ld falls (sh low), in series with the sh PMOS
XMPD dmb d px vdd sg13_lv_pmos w=2.0u l=0.13u    ; d PMOS: parallel with the ld PMOS
XMPS px sh vdd vdd sg13_lv_pmos w=4.0u l=0.13u   ; sh PMOS: rail side, series with the pair; 4u (2u gave 217 and 233 ps of ld and d set-up at slow, the rising dmb the slower edge): not on ld, so ld's load stays
* master latch, open while ck is low: transmission gate dmb -> mx, inverter mx -> mq
XMTN dmb ckb mx vss sg13_lv_nmos w=0.8u l=0.13u  ; master gate NMOS: the clock load of the former clocked-inverter master (0.8u on ckb)
XMTP dmb ck mx vdd sg13_lv_pmos w=1.6u l=0.13u   ; master gate PMOS: 1.6u on ck, as before
XMIP mq mx vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; master output PMOS: drives the slave's 2.4 um input stack and its keeper (about 6 fF)
XMIN mq mx vss vss sg13_lv_nmos w=1.0u l=0.13u   ; master output NMOS: half the PMOS for equal edges
XMKP kp mq vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; master keeper PMOS: weak, mx is driven only through the gate while ck is low
XMKC mx ckb kp vdd sg13_lv_pmos w=0.3u l=0.13u   ; keeper clock PMOS: on while ck is high (gate closed)
XMKD mx ck kn vss sg13_lv_nmos w=0.3u l=0.13u    ; keeper clock NMOS: on while ck is high
XMKN kn mq vss vss sg13_lv_nmos w=0.15u l=0.13u  ; master keeper NMOS: minimum width
Xs mq q ck ckb vdd vss ser5_latch                ; slave: open while ck is high, q changes after ck rises
Cw_dmb dmb vss 0.5f ; wire: about 3 um inside the stage
Cw_mx mx vss 0.3f   ; wire: about 2 um inside the stage
Cw_mq mq vss 0.5f   ; wire: about 3 um inside the stage
.ends ser5_stage

.subckt ser5 d0 d1 d2 d3 d4 ld ck ckb q vdd vss
* ld from div5 drives the five stages' AOI21 directly: 5 x (1.0 + 2.0) um of gate and the
* wire (the former transmission-gate mux and its ldb inverter put 10.5 um of gate on ld)
X0 d0 q1 ld ck ckb q vdd vss ser5_stage
X1 d1 q2 ld ck ckb q1 vdd vss ser5_stage
X2 d2 q3 ld ck ckb q2 vdd vss ser5_stage
X3 d3 q4 ld ck ckb q3 vdd vss ser5_stage
X4 d4 vss ld ck ckb q4 vdd vss ser5_stage
Cw_ld ld vss 5f     ; wire: about 30 um of Metal2 along the five stages
Cw_q1 q1 vss 1f     ; wire: about 6 um stage to stage
Cw_q2 q2 vss 1f     ; wire: about 6 um stage to stage
Cw_q3 q3 vss 1f     ; wire: about 6 um stage to stage
Cw_q4 q4 vss 1f     ; wire: about 6 um stage to stage
Cw_q q vss 2f       ; wire: about 10 um inside the block (the lane adds the wire to rtm)
.ends ser5
