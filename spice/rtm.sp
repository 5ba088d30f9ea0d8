* latch, open while en high
* the clock devices sit next to x, so a closing clock shares no charge from the data devices
.subckt rtm_latch d q en enb vdd vss
XMPD xp d vdd vdd sg13_lv_pmos w=3.0u l=0.13u   ; 2x the NMOS for mobility
XMPC x enb xp vdd sg13_lv_pmos w=3.0u l=0.13u   ; as XMPD
XMNC x en xn vss sg13_lv_nmos w=1.5u l=0.13u    ; 2-stack into x, about 10 fF, in one FO3 delay
XMND xn d vss vss sg13_lv_nmos w=1.5u l=0.13u   ; as XMNC; d's load about 7 fF
XMPO q x vdd vdd sg13_lv_pmos w=5.0u l=0.13u    ; mux2 input, next latch and 40 um of wire, about 25 fF
XMNO q x vss vss sg13_lv_nmos w=2.5u l=0.13u    ; half the PMOS for equal edges
XMPF fp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; keeper: weak against the input stage
XMPG x en fp vdd sg13_lv_pmos w=0.3u l=0.13u    ; keeper clock, on while en is low
XMNG x enb fn vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width
XMNF fn q vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width
.ends rtm_latch

.subckt rtm e o ck ckb em om ep op vdd vss

* each latch opens on the phase opposite its launch, so every path has a full period
Xem e em ckb ck vdd vss rtm_latch                ; em: e, open while ck is low
Xomm o om_m ckb ck vdd vss rtm_latch             ; om: o through a flop on ck rising
Xoms om_m om ck ckb vdd vss rtm_latch
Xep em ep ck ckb vdd vss rtm_latch               ; ep: em, open while ck is high
Xop om op ckb ck vdd vss rtm_latch               ; op: om, open while ck is low

Cw_em em vss 6f     ; wire: about 40 um of Metal2 to mux2 main and the ep latch
Cw_om om vss 6f     ; wire: about 40 um of Metal2 to mux2 main and the op latch
Cw_omm om_m vss 1f  ; wire: about 5 um inside the flop
Cw_ep ep vss 6f     ; wire: about 40 um of Metal2 to mux2 post
Cw_op op vss 6f     ; wire: about 40 um of Metal2 to mux2 post
.ends rtm
