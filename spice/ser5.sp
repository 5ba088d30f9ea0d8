* latch, open while en high
.subckt ser5_latch d q en enb vdd vss
XMPD xp d vdd vdd sg13_lv_pmos w=1.6u l=0.13u    ; data PMOS: 2x the NMOS for mobility
XMPC x enb xp vdd sg13_lv_pmos w=1.6u l=0.13u    ; clock PMOS in series, next to x
XMNC x en xn vss sg13_lv_nmos w=0.8u l=0.13u     ; clock NMOS next to x: no charge sharing as it closes
XMND xn d vss vss sg13_lv_nmos w=0.8u l=0.13u    ; 2-stack into x, about 5 fF
XMPO q x vdd vdd sg13_lv_pmos w=2.0u l=0.13u     ; next latch or mux, about 6 fF
XMNO q x vss vss sg13_lv_nmos w=1.0u l=0.13u     ; half the PMOS for equal edges
XMPF fp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; keeper: weak against the 1.6 um input stack
XMPG x en fp vdd sg13_lv_pmos w=0.3u l=0.13u     ; keeper clock, on while en is low
XMNG x enb fn vss sg13_lv_nmos w=0.15u l=0.13u   ; minimum width
XMNF fn q vss vss sg13_lv_nmos w=0.15u l=0.13u   ; minimum width
.ends ser5_latch

* stage, flop on ck rising
.subckt ser5_stage d sh ld ck ckb q vdd vss

* aoi21, dmb = !((ld & d) | sh)
* this is ld ? d : sh with no ldb, because sh is 0 at every load edge: the four shifts since the
* last load have filled stages 1 to 4 with the 0 that stage 4 shifts in. a load less than five
* edges after the last would merge two words. ld, the late input, sits next to dmb.
XMNL dmb ld nx vss sg13_lv_nmos w=1.0u l=0.13u   ; series pair 2x the 0.5u sh branch, dmb about 5 fF
XMND nx d vss vss sg13_lv_nmos w=1.0u l=0.13u    ; as XMNL, rail side
XMNS dmb sh vss vss sg13_lv_nmos w=0.5u l=0.13u  ; as strong as the 1u series pair
XMPL dmb ld px vdd sg13_lv_pmos w=2.0u l=0.13u   ; raises dmb as ld falls, in series with the sh PMOS
XMPD dmb d px vdd sg13_lv_pmos w=2.0u l=0.13u    ; parallel with XMPL
XMPS px sh vdd vdd sg13_lv_pmos w=4.0u l=0.13u   ; off ld: 2u gave 217 and 233 ps of ld and d set-up at slow

* master, open while ck low
XMTN dmb ckb mx vss sg13_lv_nmos w=0.8u l=0.13u  ; 0.8u of clock load on ckb
XMTP dmb ck mx vdd sg13_lv_pmos w=1.6u l=0.13u   ; 1.6u of clock load on ck
XMIP mq mx vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; slave's 2.4 um stack and keeper, about 6 fF
XMIN mq mx vss vss sg13_lv_nmos w=1.0u l=0.13u   ; half the PMOS for equal edges
XMKP kp mq vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; keeper: weak, mx is driven through the gate while ck is low
XMKC mx ckb kp vdd sg13_lv_pmos w=0.3u l=0.13u   ; keeper clock, on while ck is high
XMKD mx ck kn vss sg13_lv_nmos w=0.3u l=0.13u    ; as XMKC
XMKN kn mq vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width
Xs mq q ck ckb vdd vss ser5_latch                ; slave, open while ck is high
Cw_dmb dmb vss 0.5f ; wire: about 3 um inside the stage
Cw_mx mx vss 0.3f   ; wire: about 2 um inside the stage
Cw_mq mq vss 0.5f   ; wire: about 3 um inside the stage
.ends ser5_stage

.subckt ser5 d0 d1 d2 d3 d4 ld ck ckb q vdd vss

* shift register, d0 leaves first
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
