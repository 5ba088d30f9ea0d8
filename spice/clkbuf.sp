* clkbuf: differential 1.5 GHz clock input to the lane's CMOS clock pair ck/ckb.
* Ports: ckin_p ckin_n ck ckb vdd vss
* Budget, at every corner, into the whole
* clock load (div5, two ser5, rtm, two mux2 and 200 um of spine: 118 fF on ck and 124 fF on ckb
* at tt, from the charge of one edge into those blocks' files in a side run):
*   ck/ckb skew <= 10 ps; duty-cycle error <= 3 % (20 ps); 20-80 % edges <= 80 ps.
* Run (clkbuf bench, schematic, real loads, 0.4 V a side input): skew 2.6 / 3.1 / 1.2 ps,
* duty error 0.37 / 0.48 / 0.15 %, edges 36 / 49 / 27 ps, delay 263 / 362 / 182 ps at
* tt / slow / fast. A 55 % input comes out at 48.9 / 47.8 / 50.4 %: the AC coupling and the
* first stage's finite bandwidth pull the duty toward 50 % (and past it at slow).
*
* Input: AC-coupled, self-biased (as the reference design's clock level shifter, its section
* 2.1). The on-die 1.5 GHz clock reaches this block as a small differential swing whose common
* mode is set by its source, not by this block; a 150 fF MIM capacitor per side takes the
* common mode out and an rppd feedback resistor around the first inverter holds its gate at its
* own switching threshold, so no bias source is needed and the first stage slices at the
* middle of the swing at every corner. High-pass corner 1/(2 pi 10k 165f) = 96 MHz, far below
* 1.5 GHz; from power-up the delay settles to 0.3 ps within about 3 ns (slow, side run).
* Input load: about 28 fF a side at tt (charge from the source over one 0.4 V edge, side run).
* The benches feed 0.4 V peak-to-peak a side; smaller swings were not run.
*
* Two matched inverter chains, P (ckin_p -> ck, four inversions, so ck is in phase with ckin_p)
* and N (ckin_n -> ckb). Between the chains, after every stage, a weak cross-coupled inverter
* pair pulls the two nodes into antiphase: it cancels skew built up along the chains and
* steepens the crossing. Each pair is about a quarter of the stage that drives the node, so the
* chains, not the pairs, set the edges, and at the first stage the pair stays weaker than the
* self-biased inverter (whose gate follows its drain at DC), so the bias point stays stable.
* P/N width ratio 2 throughout: at tt the rise and fall delays of a 1u/2u inverter into 10 fF
* are 34 and 36 ps (side run), so the duty cycle is kept stage by stage.
.subckt clkbuf ckin_p ckin_n ck ckb vdd vss
* --- input coupling and self-bias, P side
XCCP ckin_p gp cap_cmim w=10u l=10u            ; 150 fF: 15x the first stage's 10 fF of gate, passes 0.93 of the swing
XRFP ap gp vss rppd w=0.5u l=19u               ; 10 kohm (38 squares and two heads): bias at threshold; 14x the 0.7 kohm of the coupling cap at 1.5 GHz, so the fed-back signal is small
* --- input coupling and self-bias, N side (mirror of P)
XCCN ckin_n gn cap_cmim w=10u l=10u            ; 150 fF, as P side
XRFN an gn vss rppd w=0.5u l=19u               ; 10 kohm, as P side
* --- stage 1: self-biased slicer
XN1P ap gp vss vss sg13_lv_nmos w=2u l=0.13u   ; 2u: full swing by stage 2 at slow (1u left stage 1 at 0.56 V swing there); about 10 fF on the coupling node
XP1P ap gp vdd vdd sg13_lv_pmos w=4u l=0.13u   ; ratio 2: threshold near mid-supply
XN1N an gn vss vss sg13_lv_nmos w=2u l=0.13u   ; as P side
XP1N an gn vdd vdd sg13_lv_pmos w=4u l=0.13u   ; as P side
XX1A ap an vdd vss clkbuf_xc1                  ; weak pair, stage 1
* --- stage 2: restores full swing
XN2P bp ap vss vss sg13_lv_nmos w=4u l=0.13u   ; fan-out 2 from stage 1
XP2P bp ap vdd vdd sg13_lv_pmos w=8u l=0.13u   ; ratio 2
XN2N bn an vss vss sg13_lv_nmos w=4u l=0.13u   ; as P side
XP2N bn an vdd vdd sg13_lv_pmos w=8u l=0.13u   ; as P side
XX2A bp bn vdd vss clkbuf_xc2                  ; weak pair, stage 2
* --- stage 3
XN3P cp bp vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; fan-out 2
XP3P cp bp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; ratio 2
XN3N cn bn vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; as P side
XP3N cn bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; as P side
XX3A cp cn vdd vss clkbuf_xc3                  ; weak pair, stage 3
* --- stage 4: drives the clock load, about 120 fF a phase
XN4P ck cp vss vss sg13_lv_nmos w=12u l=0.13u ng=4   ; fan-out 1.5 from stage 3, about 3 into the clock load; 4 fingers keep gate resistance low
XP4P ck cp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8   ; ratio 2
XN4N ckb cn vss vss sg13_lv_nmos w=12u l=0.13u ng=4  ; as P side
XP4N ckb cn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8  ; as P side
XX4A ck ckb vdd vss clkbuf_xc4                 ; weak pair, output
* --- wire inside the block
CWAP ap vss 1f    ; wire: 5 um of Metal1 between stages
CWAN an vss 1f    ; wire: 5 um of Metal1 between stages
CWBP bp vss 1f    ; wire: 5 um of Metal1
CWBN bn vss 1f    ; wire: 5 um of Metal1
CWCP cp vss 2f    ; wire: 10 um of Metal1/2 to the wide output stage
CWCN cn vss 2f    ; wire: 10 um of Metal1/2 to the wide output stage
.ends clkbuf

* clkbuf_xc1..4: weak cross-coupled inverter pairs between the chains, a quarter of the stage
.subckt clkbuf_xc1 a b vdd vss
XNA b a vss vss sg13_lv_nmos w=0.5u l=0.13u    ; quarter of stage 1: weaker than the self-biased inverter at DC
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
