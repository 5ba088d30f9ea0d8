* transmission-gate mux, z = ck ? a : b
* no stacked devices, so no inner node keeps charge from an earlier bit: a clocked-inverter mux
* moved the next edge by 15 ps at slow that way
.subckt mux2_sel a b ck ckb z vdd vss
XMNA z ck a vss sg13_lv_nmos w=1.0u l=0.13u       ; passes the driver's edge onto z, about 10 fF
XMPA z ckb a vdd sg13_lv_pmos w=2.0u l=0.13u      ; 2x the NMOS: 3x split rise and fall by 15 ps at slow
XMNB z ckb b vss sg13_lv_nmos w=1.0u l=0.13u      ; as XMNA
XMPB z ck b vdd sg13_lv_pmos w=2.0u l=0.13u       ; as XMPA
.ends mux2_sel

.subckt mux2 a b ck ckb y yb vdd vss

* local drivers
* aii and bii have first inverters of their own, so the kick a switching gate gives its driver
* stays in its own half (fed from ai, the yb half lagged by 6 to 8 ps at slow)
XMPIA ai a vdd vdd sg13_lv_pmos w=2.0u l=0.13u    ; one gate and the first inverter's node, about 10 fF
XMNIA ai a vss vss sg13_lv_nmos w=1.0u l=0.13u    ; half the PMOS
XMPIB bi b vdd vdd sg13_lv_pmos w=2.0u l=0.13u    ; as XMPIA
XMNIB bi b vss vss sg13_lv_nmos w=1.0u l=0.13u    ; as XMNIA
XMPKA aix a vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; one 3 um gate, off the timing path
XMNKA aix a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; half the PMOS
XMPKB bix b vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; as XMPKA
XMNKB bix b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as XMNKA
XMPJA aii aix vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; as ai's driver
XMNJA aii aix vss vss sg13_lv_nmos w=1.0u l=0.13u ; as ai's driver
XMPJB bii bix vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; as bi's driver
XMNJB bii bix vss vss sg13_lv_nmos w=1.0u l=0.13u ; as bi's driver

* mux halves, s1 = !t1
Xsy ai bi ck ckb s1 vdd vss mux2_sel
Xsyb aii bii ck ckb t1 vdd vss mux2_sel

* y half, fan-out about 4
XMPY1 s2 s1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u   ; about 8 fF on the mux node
XMNY1 s2 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u   ; half the PMOS
XMPY2 s3 s2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3   ; 4x the first, into the 64 um output stage (about 100 fF)
XMNY2 s3 s2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2    ; half the PMOS
XMPY3 y s3 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10   ; 16 predrv inputs (80 fF), 52 fF of wire, the pair: 50 ps at slow
XMNY3 y s3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6    ; 0.6 of the PMOS: y fall matches yb rise, 1 to 3 ps

* yb half, the same devices
XMPZ1 t2 t1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u   ; as XMPY1
XMNZ1 t2 t1 vss vss sg13_lv_nmos w=1.5u l=0.13u   ; as XMNY1
XMPZ2 t3 t2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3   ; as XMPY2
XMNZ2 t3 t2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2    ; as XMNY2
XMPZ3 yb t3 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10  ; as XMPY3
XMNZ3 yb t3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6   ; as XMNY3

* weak pairs between the halves
XMPX1 t2 s2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; a third of the first inverter: aligns without fighting
XMNX1 t2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; half the PMOS
XMPX2 s2 t2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; mirror of XMPX1
XMNX2 s2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; mirror of XMNX1
XMPX3 yb y vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    ; a seventh of the output stage: aligns the crossings
XMNX3 yb y vss vss sg13_lv_nmos w=3u l=0.13u          ; half the PMOS
XMPX4 y yb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    ; mirror of XMPX3
XMNX4 y yb vss vss sg13_lv_nmos w=3u l=0.13u          ; mirror of XMNX3

Cw_s3 s3 vss 2f   ; wire: about 10 um from the second to the output inverter
Cw_t3 t3 vss 2f   ; wire: about 10 um from the second to the output inverter
.ends mux2
