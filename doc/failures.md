# Design failures

Each entry: what failed, its cause, its fix. Newest blocks last. Figures name the bench and
corner they came from, from schematic simulations unless an entry says extracted.

## Channel (benches/channel.sp)
- **9 dB variant off target.** 1.5 times the 6 dB length gave -9.11 dB. Cause: on a lossy line
  between 50 ohm ends the loss in dB is not proportional to length. Fix: 8 ps sections, 25 a
  side for 6 dB and 37 for 9 dB (-5.999 and -8.993 dB at 1.5 GHz).
- **Ladder-against-line test limit.** A fixed 0.2 dB limit up to 5 GHz failed chan9db at
  0.228 dB. Cause: the lumped-section error grows with length and frequency. Fix: the limit is
  2 % of the line's own loss in dB; the 10 GHz difference is printed, not judged.

## clkbuf and div5
- **No operating point at fast.** The bistable latches in the loads and the cross-coupled pairs
  gave every .op method no solution. Fix: the bench supply ramps from 0 V over 1 ns, so the
  all-off start is unique; figures are taken after settling.
- **clkbuf first stage too small (1u/2u).** At slow it swung 0.56 V, delay 423 ps. Fix: stages
  1 to 3 doubled; slow delay 362 ps with full swing from stage 2.
- **div5 clock-to-q read 90 ps high.** The reference edge was taken before clkbuf's delay had
  settled after the supply ramp. Fix: every divider figure is taken after 3.3 ns.
- **div5 ld decode of two gates.** Fix: states re-encoded so ck300 = C and L' = NOR(A, C); reset
  to state 110 keeps a spurious ld pulse away from the first ck300.
- **Slow ck300 and ld edges** (116 and 91 ps at slow). Fix: larger buffers (77 and 74 ps).
- **Edge measure paired the wrong crossings** (645 ps at fast). Fix: each 20 % crossing is paired
  with the next 80 % crossing.

## ser5, rtm, mux2
- **mux2 y/yb skew 6 to 10 ps at slow.** Cause: unequal rise and fall of the output stage. Fix:
  output NMOS 16 to 24 um and an output cross-coupled pair (1 to 3 ps).
- **ser5 ld margin 49 ps at slow.** Cause: a two-inverter local ld buffer cost 170 ps. Fix: ld
  drives the load gates directly, one inverter for ldb (136 ps; ld input 25 fF a ser5).
- **The load path (div5's ld flop to ser5's load muxes) still missed its 450 ps budget at slow:
  519 ps, a margin of 148 ps against 216.7** (ser5 bench, slow). Cause: about 250 ps in three
  inverters after div5's L flop, sized for 40 fF against a real 76 to 88 fF, and 57 ps in ser5's
  ldb inverter. Three recorded attempts (ser5 bench, slow): (1) an AOI21 load gate,
  !((ld & d) | sh), that needs no ldb: 193 ps; (2) div5's flop holds !L and one inverter drives
  ld: 228 ps; (3) the AOI21's rail-side shift PMOS 2 to 4 um: 243 ps, met. The OR form equals
  ld ? d : sh because the shift input of every stage is 0 at a load edge (stage 4 shifts in 0
  and loads come every fifth edge); ser5's header states that condition.
- **The ser5 bench understated the load path.** It measured only ld falling, took the d pin's
  set-up for ld, had no ld wire and loaded its set-up copies on d, not on the shift input. Fix:
  both edges, the ld pin's own set-up, the lane's 8 fF wire, copies loaded as a stage is.
- **Main/post skew 11 ps at slow (budget 10).** Cause: in the clocked-inverter mux a data change
  about 200 ps before the selecting edge charged the inner stack node, which dumped onto the
  output when the clock device turned on, moving the edge by up to 15 ps with the bit history.
  Fix: a transmission-gate mux (3.4 ps).
- **y/yb skew 8.1 ps at slow after that fix.** Cause: the yb half's driver was fed from the y
  half's driver. Fix: separate first inverters for the yb half (3.5 ps).
- **Bench errors before any figure was reported.** The ser5 set-up sweep had its sign reversed
  and counted a capture one period late as a pass (a level check was added); rtm_mux's crossing
  searches caught the previous crossing at slow (they now start 150 ps before the expected one).

## predrv, sst_out
- **First pre-driver: 6.5 ps main/post skew, 58 ps edge at tt.** Cause: the two tri-state
  enables were driven unequally (one from outside through 1 kohm, one from a small inverter), and
  the final stages were small. Fix: both enables from equal local inverters; NOR, NAND and final
  inverters enlarged (0.5 ps skew, 54 ps edge at slow).
- **Pad capacitance with 9 legs on: 175 fF (2 um rppd).** Cause: the off legs' drain
  capacitance seen through their rppd dominates. Fix: a 1 um rppd and transistors no wider than
  the 15 % share needs; still 165 to 175 fF with 9 legs on (budget 150), 125 to 135 fF with
  11 on. Open: see the datasheet, Driver.
- **Measurement deck traps.** With a .dc and an .ac in one batch deck only the last analysis's
  .meas ran; ir()/ii() of a source failed; .ac measures needed .save all. Fix: one .tran for
  every figure, vr()/vi() of the branch.

## Gearbox
- **Every output undriven after synthesis.** Yosys did not know the cells' pin directions. Fix:
  read_liberty -lib before mapping.
- **wclk flop fanout 22 (Liberty limit 8).** abc does not buffer flop-driven nets. Fix: four
  copies of the wclk flop in the RTL drive the 20 mux selects.
- **Reset never applied in the RTL bench.** rstn starting at 0 gives no falling edge. Fix: rstn
  starts unknown and falls at 1 ns.
- **A broken copy that was not caught.** Removing the holding register's enable is equivalent at
  the ports. Fix: that planted copy was replaced by one that swaps the halves, which is caught.
- **Transistor test too slow** (20 walking-one words at 10 ps steps: 9.5 min). Fix: five coded
  words, one code per bit position, and a 100 ps step (about 50 s).

## Lane
- **Lane deck could not find the rppd model.** The machine's ngspice start-up file loads only
  the MOS model. Fix: benches/lane.py writes a start-up file that loads the kit's compiled
  models (MOS, resistor, varactor), as the kit's own start-up file does.
- **Bench word timing against the behavioural divider.** The behavioural twin of div5 reset into
  a state with ck300 high, so din changed 0.54 ns from a wclk edge; lane.py's din-margin check
  stopped the run. Fix: the twin follows div5's documented reset state; the check stays.
- **The transistor lane took 39 CPU minutes at tt** with a 5 ps largest step (84 ns simulated,
  about 2,500 PSP transistors, 43 ms a Newton iteration). Cause: the step limit, not the
  edges, set most time points. Fix: a 20 ps step, which leaves the edges to ngspice's error
  control; the eye figures of the two were compared (design notes, Lane run time).
- **Eye width read 0.86 UI at slow where the eye is 0.95 UI wide** (sim lane, slow, before the
  CI run). Cause: the label-free search for the eye's centre took the first phase of a flat eye
  top, so the inner-eye scan started off centre and cut the opening at its window's edge. Fix:
  the centre is the middle of the widest run of phases whose smallest |v| is at least half its
  largest; a known-answer test (flat-topped eye, shifted both ways and across the UI boundary)
  came with it. The CI run's widths (0.95 UI) are from the fixed search.
- **The word test made the blocks bench the longest run** (about 19 CPU minutes on top of
  15 at tt). Fix: it is a bench of its own (word), run at tt in parallel with the others.
- **The rtm_mux bench left out ld's wire.** Its generator wrote the clock, divider, serialiser
  and pre-driver netlist again instead of sharing the ser5 bench's, and dropped the lane's 8 fF
  ld wire on the way. Fix: both generators take that netlist from one module (benches/gen), and
  a test checks that each committed deck is its generator's output. The rtm_mux figures at tt
  after the fix (sim rtm_mux, tt): glitch 0.78 mV, main/post skew 2.46 ps, y/yb skew 2.45 ps,
  latch clock-to-Q 103 ps, against 0.8, 2.4, 2.4 and 103 in the datasheet from before it.

## Leaf benches under the lane's clock
- **The shift path's set-up was measured through d.** The ser5 bench toggled d with ld high;
  a stage's real shift input is sh with ld low, driven by the stage before it, and a rising sh
  fights the rail-side sh device. Measured through sh at both word values the set-up at slow is
  283 ps, not 202, and the ser5 window margin 237 ps against its 216.7 ps row (ser5 bench,
  slow). No circuit change was needed.
- **The benches fed clkbuf a rail-to-rail clock.** clkbuf's delay at slow is 239 ps with it and
  361 ps with the lane's 0.7 to 1.1 V clock, past half a period, so edge searches that started
  from source times could catch the wrong ck edge. Fix: every bench that carries clkbuf takes the
  lane's clock and counts ck crossings; an edge check forces the row figures to fail when a
  counted edge does not answer its source edge.
- **The lane's clock started at 0.7 V lost a ck edge at slow** in the ser5 bench (ck rose at
  0.23 ns and stayed high until 1.52 ns) because clkbuf's AC-coupled input starts unbiased. Fix:
  the benches start the same clock at its 0.9 V mid-level; the steady clock is the lane's.

## cal_rep and cal_cmp
- **Bench source 1.6 % high.** Simple mirrors of the kit's MOS move 4 %/V even at L = 1 um.
  Fix: a cascoded PMOS source and a regulated NMOS sink (currents within 0.2 %).
- **Source overshoot to 7.2 mA** at count 8 at slow after losing compliance at low counts: about
  190 pF of mirror gates fed by 0.5 mA. Fix: L = 0.5 um units, 1 mA references, 40 ns a count.
- **Replica switch too small.** 40 um passed far less than 6 mA at 0.7 V of gate drive. Fix:
  NMOS switches of 480 um on both sides (5.991 mA at slow, count 8).
- **Wrong decisions from a shared node name** (the sampling phase and the flop's slave node).
  Fix: renamed; the slave keeper also got its second inversion.
- **"Timestep too small" from the enable's hold node.** Three series long PMOS left weakly held
  middle nodes that coupling drove to -9.7 V. Fix: a NOR3, one weak PMOS into a 150 fF cmim.
- **Small inputs read as 1.** The output stage was a NAND with the enable, its threshold far above
  the last stage's zeroed level. Fix: the output stage is a copy of the last amplifier stage.
- **Zeroing after a rail decision took 44 of 53 ns at slow.** Fix: larger zeroing and input
  switches and 0.27 mA in the first stage; the phi1 margin is 30 ns at slow.
- **"Timestep too small" at random points.** The output copy and the flop's master sat balanced
  at their trip point during zeroing, a chain of gain about 1000. Fix: d is held high while
  zeroing.
- **Phi1 margin read 5 to 10 ns low.** The trapezoidal rule at 0.5 ns steps leaves a 50 to 80 uV
  tail on the summing node. Fix: both decks use gear.
- **ngspice refused the comparator deck**: at most 99 par() calls a file. Fix: a B-source probe
  and .meas param.

## Logic
- **The next trial count reached eu/ed one cycle late.** A plain two-flop synchroniser on cmp
  followed by the search update put the count on the legs in cycle 1 of the next decision. Fix:
  the first flop samples cmp one cycle after strobe; the second is the search's own registers,
  fed through one select between both outcomes computed in advance. cal_cmp must settle cmp
  within about 2.8 ns of strobe rising (it does: cal bench).
- **A late time-out left the found counts on the driver.** The counts were taken from tx_cal in
  any state. Fix: tx_seq applies the found counts only in the de-emphasis and run states.

## Model and pulse bench
- **The first pulse deck took 124 s for one driver** at a uniform 2 ps step, which ngspice applies
  to the whole run. Fix: source breakpoints every 5 ps through the edges and 20 ps in the tail,
  checked against a 2 ps run (2.1 mV at the peak, 0.2 mV of eye).
- **Probability lost at the top of the ISI distribution**: its voltage grid was too short. The
  probability-sum check caught it; the grid is now sized per cursor.

## Calibration bench
- **The comparator fault crashed the bench instead of failing its row.** With cal_cmp's mode-1
  inputs swapped, the comparator deck could not place a trip point, so the cal bench stopped
  before any decision was compared. Cause: the bench built its model from the measured trip
  points. Fix: the cal bench checks every decision against an ideal comparator, the sign of the
  replica's drop less V(rcal), and leaves unjudged (printed apart) the decisions within the
  comparator's 2 mV offset budget of the threshold, which may go either way: at slow count 12
  sits 1.7 mV below V(rcal). The fault now reads 9 wrong decisions at tt (sim cal, tt).

## Energy of the rest of tx_logic
- **No operating point for 18,800 PSP devices.** With .ic on about 10,000 nodes (then on the 314
  flops alone) Newton stopped on a singular matrix at flop-internal nodes and gmin stepping ran
  for minutes. Fix: no operating point; every node starts at 0 V.
- **uic with .ic collapsed every node towards 0 V** on the first step (a two-flop deck showed
  it): ngspice starts the PSP charges from 0 V. Fix: each flop's slave node is set by a 200 uA
  current from 0.2 to 1.0 ns that is exactly 0 A afterwards; the clocks start at 30 ns.
- **Ramping the supplies with the setting currents failed** ("timestep too small" at 0.43 ns,
  18,800 devices in subthreshold together). Fix: supplies at full value from t = 0.
- **sel0 came out unconnected** in the subcircuit: sel0 and sel1 are constant and shared one
  tie-cell net, and a subcircuit cannot give two ports one node. Fix: one tie cell a constant bit,
  and the netlist writer stops on two ports sharing a net.
- **A looser tolerance did not pay.** reltol 5e-3 stopped with "timestep too small"; 1e-2 cut the
  CPU by 40 % and moved the energy by 1.7 %. The default stays, at about 16 CPU minutes a run;
  so the figure is simulated at tt, where the energy row holds, beside the lane deck.

## Crossed corners
- **The ser5 and rtm_mux benches failed at ss, 1.14 V, -40 C (slow_cold) with the circuits
  working.** clkbuf's AC-coupled input was still settling from power-up and dropped the first
  rising edge of the clock (ck rose at 0.33 and 1.94 ns against source edges at 0.15, 0.82 and
  1.48 ns; side run), so every ck crossing counted from t = 0 answered the next source edge:
  ser5_edges_ok read 0 and both window rows -666.7 ps, and the rtm_mux deck's last counted
  crossing fell after its stop time. The edge checks caught it as a bench failure, not a false
  pass. Fix: the benches count ck's crossings from source edge 2 on (rising from that edge,
  falling from half a period after it); a crossing lags its source edge by 0 to T at every
  corner, so each count is unambiguous (sim rtm_mux at slow_cold: edges_ok 1, rows met).
- **The cal bench stopped at slow_cold before its first time point** in two of its five rcal
  cases: "timestep too small, trouble with node xrep.calb", after gmin and source stepping. At
  t = 0 cal_on is low and the bench current sources sit out of compliance against the rail; the
  solver lost cal_rep's cal_on buffer on the way. Fix: the decision decks give ngspice the DC
  state of that buffer as a .nodeset (calb at vdd, calt at 0 V); the same deck then ran through
  (side run of the nominal case at slow_cold).
- **With rcal shorted (1 mohm) the cal bench found no operating point at slow_cold**: gmin and
  source stepping failed and every node read NaN, with or without the nodeset; at 1 ohm and at
  100 ohm the same deck ran (side runs at slow_cold). Fix: the shorted case is 1 ohm, a solder
  bridge, which puts 3 mV on rcal, 1 % of the nominal drop and far below any count's replica
  drop, so the search still ends at 17 with cal_fail.

## CI run time
- **The blocks bench ran out of its 30-minute time-out at tt in CI** once the calibration, the
  driver at the counts found, the model's pulses and 8 self-calibrating mismatch samples were in
  it: its six leaf decks ran one after another while CI's other benches held every core. Fix:
  the leaf decks run side by side (three at a time, as the bench's other decks), and the
  blocks, lane and cal benches have a 60-minute time-out. In the CI run of e625121 blocks took
  23 minutes at tt and the lane 28.5; the whole of CI 2005 s.
- **CI took 2971 s (50 minutes) once sst_out was extracted**, against 2036 s before and the
  30-minute aim. The lane deck's CPU time at tt rose from 714 to 1059 s with the extracted
  output stage (its 758 capacitors, many between nets), and the lane and blocks benches, which
  run side by side on the 8 cores, took 39 and 34 minutes of wall time (CI run of 8c92043). Not
  mended: no bench nears its 60-minute time-out; the wall time is written in the README. With
  the logic's flow added (11 minutes beside the other benches, 4 alone) the CI run of 46f6e3c
  took 3780 s.

## sst_out layout (layout/sst_out.tcl)
Pad-node capacitance, the worse side, with the count that calibration finds on (the pad bench
of signoff/sst_out.toml, extracted; its budget is 150 fF a side). The schematic with no wiring
gives 108.6 / 95.0 / 123.8 fF at tt / slow / fast: the drain junctions of the legs that are off
(5, 4 and 6) are most of it. Three layouts:
- **First draw: 200.3 fF at tt** (schematic with its estimated wires: 129). Each drain node
  carried 14.9 fF of wiring against the 1 fF estimated. Cause: the generator's full-length
  Metal1 and Metal2 on every source and drain strip, so each drain strip ran beside a source
  strip on two layers over the whole finger (0.15 fF a um a layer at that spacing), and a
  4 um pad bus (21.4 fF). Fix: no generator vias on the strips; each source strip reaches
  Metal2 at its upper end and each drain strip at its lower end, so no source piece of Metal2
  runs beside a drain piece; pad bus 2 um.
- **Second: 172.3 fF at tt**, drain wiring 9.9 fF, of which the Metal1 strips side by side
  were 5. Fix: contacts on half of each nmos finger and a third of each pmos one (two to three
  a strip), which halves that length; the Metal2 pieces kept 0.38 um from the gate bars; a
  1.5 um pad bus spanning only the rppd heads.
- **Third: 149.8 / 131.7 / 169.2 fF** at tt / slow / fast, drain wiring 5.7 fF. Then the
  supplies: the vdd and vss bars were Metal3 of 0.29 and 0.34 um along the whole 141 um row,
  36 to 43 ohm end to end for the driver's 6 mA (found by hand from the kit's sheet resistance; signoff's
  extraction is capacitance only, so no simulation shows it). Fix: TopMetal1 stripes of 1.8 um
  over each row with a Via3-to-TopVia1 stack at every ring tap, 1.6 ohm end to end; they add
  0.3 fF to each drain: 151.9 / 133.6 / 171.6 fF (pad bench, extracted).
- **Open at fast (and by 2 fF at tt).** At fast the six off legs' junctions alone take 124 fF,
  which leaves 26 fF for the pad bus (about 11 fF) and six drains (about 6 fF each, of which
  about 2 fF is the Metal1 of contacted fingers side by side, 1.4 fF their coupling to the gate
  bars, the rest its bars and strap). Reaching 150 needs less drain per leg or fewer legs off: smaller transistors (against
  the rppd's 85 % share of the leg) or a higher leg resistance (against the 550 ohm leg). Both
  are the architecture's budgets; the row stays open with its figures.


## Logic through the OpenROAD flow (flow/)
- **First flow run: worst setup slack -0.81 ns at slow** (1.08 V, 125 C, 5 % derate), on
  u_slicemap.sel[11]: the path ran from tx_cal's cal_fail through tx_seq's count selection,
  the slice map's clamp of N and its thermometer comparisons into the sel flops, 14 cells and
  4.3 ns. Fix: tx_slicemap registers the counts, the clamped N and the clamp flag first and
  forms the enables from those registers a cycle later; the outputs move one ck300 cycle later,
  which the logic bench accepts unchanged (0 failures of 63808 checks). Slack then +0.064 ns at
  slow (flow run, flow/run.sh), and +0.037 ns once the clock tree below was mended, on a path from
  tx_seq's state through the count selection into the clamp. Fix: the slice map registers its
  inputs too, so selection, clamp and codes each have a ck300 period; the enables move two
  cycles after a count changes (logic bench: 0 failures). Slack +0.354 ns at slow, +1.709 ns at
  fast (flow run, flow/run.sh).
- **The hclk tree's root buffer drove 16 loads** against the Liberty's fanout limit of 8 (the
  flow's finish report), with CTS_BUF_DISTANCE at 100 um. Fix: 40 um; a side run of the flow
  then had no fanout violation and +0.04 ns of setup slack at slow in its finish report.
