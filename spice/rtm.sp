* rtm: retiming between the two 5:1 serialisers and the two 2:1 muxes.
*   em = latch of e, open while ck is low   (holds bit 2k while ck is high; main mux input a)
*   om = flop of o on ck rising             (holds bit 2k+1 while ck is low; main mux input b)
*   ep = latch of em, open while ck is high (holds bit 2k while ck is low;  post mux input b)
*   op = latch of om, open while ck is low  (holds bit 2k+1 while ck is high; post mux input a)
* e and o change on ck rising (ser5 clock-to-q). Every half-period stage is a latch open on the
* phase opposite to its launch, so each path has a full period (666.7 ps) from launch to close.
* The om flop is a master latch open while ck is low and a slave latch open while ck is high.
* Ports: e o ck ckb em om ep op vdd vss
* Budget: D-to-Q of a latch <= 200 ps at slow.
* Loads: em, om, ep, op each drive one mux2 data input (about 12 fF, see mux2) and, for em and om,
* one more rtm latch input (about 7 fF), plus about 40 um of Metal2 between the blocks.
* The latch is sized for clock-to-Q well under the budget: each output is selected by a mux2
* half a period after the latch opened, and a mux input that settles late shifts the mux edge
* (data-dependent delay, see mux2).

* rtm_latch: static latch, transparent while en is high (enb low).
* A clocked inverter takes d onto x, an inverter restores q = d and drives the load; a weak
* clocked inverter from q closes the loop while the latch holds. Clock devices sit next to the
* output node so a closing clock does not share charge from the data devices onto x.
.subckt rtm_latch d q en enb vdd vss
XMPD xp d vdd vdd sg13_lv_pmos w=3.0u l=0.13u   ; data PMOS of the input stage: 2x the NMOS for mobility
XMPC x enb xp vdd sg13_lv_pmos w=3.0u l=0.13u   ; clock PMOS in series: same width as data PMOS
XMNC x en xn vss sg13_lv_nmos w=1.5u l=0.13u    ; clock NMOS, next to x: 2-stack of 1.5 um drives x (output inverter, about 10 fF) in one FO3 delay
XMND xn d vss vss sg13_lv_nmos w=1.5u l=0.13u   ; data NMOS of the input stage: 1.5 um, d's load about 7 fF
XMPO q x vdd vdd sg13_lv_pmos w=5.0u l=0.13u    ; output inverter PMOS: drives mux2 input, next latch and 40 um wire (about 25 fF)
XMNO q x vss vss sg13_lv_nmos w=2.5u l=0.13u    ; output inverter NMOS: half the PMOS for equal edges
XMPF fp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; keeper PMOS: weak, so the input stage overrides it
XMPG x en fp vdd sg13_lv_pmos w=0.3u l=0.13u    ; keeper clock PMOS: on while the latch holds (en low)
XMNG x enb fn vss sg13_lv_nmos w=0.15u l=0.13u  ; keeper clock NMOS: minimum width, on while the latch holds
XMNF fn q vss vss sg13_lv_nmos w=0.15u l=0.13u  ; keeper NMOS: minimum width, weak against the 1 um input stack
.ends rtm_latch

.subckt rtm e o ck ckb em om ep op vdd vss
* em: E through a latch open while ck is low (en = ckb)
Xem e em ckb ck vdd vss rtm_latch
* om: O through a flop on ck rising: master open while ck is low, slave open while ck is high
Xomm o om_m ckb ck vdd vss rtm_latch
Xoms om_m om ck ckb vdd vss rtm_latch
* ep: em through a latch open while ck is high
Xep em ep ck ckb vdd vss rtm_latch
* op: om through a latch open while ck is low
Xop om op ckb ck vdd vss rtm_latch
Cw_em em vss 6f     ; wire: about 40 um of Metal2 to mux2 main and the ep latch
Cw_om om vss 6f     ; wire: about 40 um of Metal2 to mux2 main and the op latch
Cw_omm om_m vss 1f  ; wire: about 5 um inside the flop
Cw_ep ep vss 6f     ; wire: about 40 um of Metal2 to mux2 post
Cw_op op vss 6f     ; wire: about 40 um of Metal2 to mux2 post
.ends rtm
