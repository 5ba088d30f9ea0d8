* mux2: CMOS 2:1 half-rate mux with complementary outputs, y = ck ? a : b, yb = !y.
* Two identical instances: main (a = em, b = om) and
* post (a = op, b = ep), so main and post edges are set by the same ck edge.
* Ports: a b ck ckb y yb vdd vss
* Budget: y/yb skew <= 8 ps; main/post skew <= 10 ps; 20-80 % edges
* <= 60 ps at slow into the load. Load of each of y and yb: the 32 pre-driver inputs on its line,
* of which 16 are used (predrv takes m and pb only, about 5 fF each) and the distribution wire
* across the 32 slices (about 52 fF of Metal3, estimated in the driver level): about 130 fF.
* Structure: two matched halves, each a transmission-gate 2:1 mux and three inverters. The y half
* muxes the local inversions ai and bi of a and b; the yb half muxes aii and bii, a and b through
* two inverters, the last of the same size as ai's. rtm's outputs settle about 190 ps (slow)
* before the ck edge that selects them and move about 140 ps after the edge that deselects
* them, so every output edge starts at a ck edge and runs through the same devices in both
* halves; weak cross-coupled inverters between the halves pull the y and yb crossings together
* (one pair after the first inverter, one at the outputs).

* mux2_sel: transmission-gate 2:1 mux, z = ck ? a : b. No stacked devices, so no inner node
* keeps charge from an earlier bit (a clocked-inverter mux did: its inner node, charged by a
* data change 200 ps before the edge, slowed the next edge by 15 ps at slow).
.subckt mux2_sel a b ck ckb z vdd vss
XMNA z ck a vss sg13_lv_nmos w=1.0u l=0.13u       ; a gate NMOS: on while ck is high; 1 um passes the driver's edge onto z (about 10 fF)
XMPA z ckb a vdd sg13_lv_pmos w=2.0u l=0.13u      ; a gate PMOS: on while ck is high; 2x the NMOS (3x made the rising and falling edges differ by 15 ps at slow)
XMNB z ckb b vss sg13_lv_nmos w=1.0u l=0.13u      ; b gate NMOS: on while ck is low
XMPB z ck b vdd sg13_lv_pmos w=2.0u l=0.13u       ; b gate PMOS: on while ck is low, as the a gate
.ends mux2_sel

.subckt mux2 a b ck ckb y yb vdd vss
* local drivers: each mux half's gates are driven by an inverter of the same size and load (ai,
* bi for the y half; aii, bii for the yb half). aii and bii are fed by their own first inverters
* (aix, bix), not by ai and bi: the kick that a switching gate gives its driver then stays in its
* own half (fed from ai, the yb half lagged by 6-8 ps at slow in a scratch run). The data
* settle half a period before the edge that selects them (rtm's latches).
XMPIA ai a vdd vdd sg13_lv_pmos w=2.0u l=0.13u    ; a inverter PMOS: drives one transmission gate and the first inverter's node (about 10 fF)
XMNIA ai a vss vss sg13_lv_nmos w=1.0u l=0.13u    ; a inverter NMOS: half the PMOS
XMPIB bi b vdd vdd sg13_lv_pmos w=2.0u l=0.13u    ; b inverter PMOS: as for a
XMNIB bi b vss vss sg13_lv_nmos w=1.0u l=0.13u    ; b inverter NMOS: as for a
XMPKA aix a vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; a second-path inverter PMOS: drives one 3 um gate, off the timing path
XMNKA aix a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; a second-path inverter NMOS: half the PMOS
XMPKB bix b vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; b second-path inverter PMOS: as for a
XMNKB bix b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; b second-path inverter NMOS: as for a
XMPJA aii aix vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; yb half's a driver PMOS: the same size as ai's
XMNJA aii aix vss vss sg13_lv_nmos w=1.0u l=0.13u ; yb half's a driver NMOS
XMPJB bii bix vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; yb half's b driver PMOS: the same size as bi's
XMNJB bii bix vss vss sg13_lv_nmos w=1.0u l=0.13u ; yb half's b driver NMOS
* the two mux halves: s1 = !(ck ? a : b), t1 = ck ? a : b
Xsy ai bi ck ckb s1 vdd vss mux2_sel
Xsyb aii bii ck ckb t1 vdd vss mux2_sel
* y half: s1 -> s2 -> s3 -> y (three inverters, fan-out about 4 each)
XMPY1 s2 s1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u   ; first inverter PMOS: 4.5 um of gate, about 8 fF on the mux node
XMNY1 s2 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u   ; first inverter NMOS: half the PMOS
XMPY2 s3 s2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3   ; second inverter PMOS: 4x the first, drives the 64 um output stage (about 100 fF)
XMNY2 s3 s2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2    ; second inverter NMOS: half the PMOS
XMPY3 y s3 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10   ; output PMOS: 16 predrv inputs (80 fF) + 260 um wire (52 fF) + the cross pair: 50 ps 20-80 % at slow
XMNY3 y s3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6    ; output NMOS: 0.6 of the PMOS, so the y fall matches the yb rise (y/yb skew 1-3 ps in scratch runs)
* yb half: the same devices
XMPZ1 t2 t1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u   ; as XMPY1
XMNZ1 t2 t1 vss vss sg13_lv_nmos w=1.5u l=0.13u   ; as XMNY1
XMPZ2 t3 t2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3   ; as XMPY2
XMNZ2 t3 t2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2    ; as XMNY2
XMPZ3 yb t3 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10  ; as XMPY3
XMNZ3 yb t3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6   ; as XMNY3
* weak cross-coupled pairs between the halves: each pulls the other half's edge to its own
XMPX1 t2 s2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; s2 -> t2 PMOS: a third of the first inverter, aligns without fighting
XMNX1 t2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; s2 -> t2 NMOS
XMPX2 s2 t2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; t2 -> s2 PMOS: mirror of XMPX1
XMNX2 s2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; t2 -> s2 NMOS
XMPX3 yb y vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    ; output cross pair y -> yb: about a seventh of the output stage, aligns the crossings
XMNX3 yb y vss vss sg13_lv_nmos w=3u l=0.13u          ; y -> yb NMOS: half the PMOS
XMPX4 y yb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    ; output cross pair yb -> y: mirror of XMPX3
XMNX4 y yb vss vss sg13_lv_nmos w=3u l=0.13u          ; yb -> y NMOS: mirror of XMNX3
Cw_s3 s3 vss 2f   ; wire: about 10 um from the second to the output inverter
Cw_t3 t3 vss 2f   ; wire: about 10 um from the second to the output inverter
.ends mux2
