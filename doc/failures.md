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
- **Pre-driver resized for the rebalanced leg: ng's edges 61 ps at slow.** The final inverters
  were scaled to the schematic leg's gates (pg 6/3 um for 24 fF, ng 3/1.5 um for 10 fF), which
  gave 52 ps at slow with the schematic sst_out; the drawn leg's NMOS gate reaches its pin on a
  Metal3 lane and loads ng with about 15 fF, and the predrv bench on the extracted sst_out read
  61.2 / 57.3 ps (ng falling / rising) against 60 (make leaf-figures on 7e7c267). Fix: the ng
  inverter 4/2 um and the y stage 1.3 um: 52.6 ps at slow (signoff sim of the predrv bench).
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
- **rcal switch out of the source's compliance.** A 48 um NMOS between irc and rcal dropped
  0.6 V at 3 mA into 120 ohm at ss, 1.14 V, -40 C, and the source gave 2.73 mA (its 1 % point is
  0.60 V there). Cause: the threshold at ss and cold, raised by the 0.36 V on its source. Fix:
  144 um, 45 mV of drop into 100 ohm there (cal_rep deck, slow at -40 C) and 80 mV into 120 ohm.
- **rcal open read a threshold below the rail.** With the NMOS switch alone rcal stopped at
  0.86 V at ss, -40 C (DC, 1 Gohm load), below the pull-up replica's drop at small counts, where
  the model takes V(rcal) at the rail. Fix: a 4 um PMOS beside it on calb; rcal open reads
  1140 mV at slow and 1200 mV at tt (sim cal).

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
- **The model's PRBS7 eye width read 0.1 to 0.17 UI below the lane's** (blocks bench, every
  corner: 0.781 UI at tt against the lane's 0.953 UI at the same codes). Cause: its UI scan ran
  from half a UI before the pulse's peak, while the far-end eye opens about 0.66 UI before the
  peak and closes 0.25 UI after it (pulse bench, tt, sst_out extracted), so the scan cut off the
  eye's early part. Fix: the scan is centred on the middle of the widest run of open phases
  within a UI of the peak, on the peak's grid of UI/64; a known-answer test with a lobe 49
  phases wide and its peak at either end (the old scan read 0.516 and 0.500 UI for 0.766 UI).
  The pulse bench at tt now reads 0.922 and 0.953 UI at N = 0 and 2, against 0.766 UI at both
  before.

## Calibration bench
- **The comparator fault crashed the bench instead of failing its row.** With cal_cmp's mode-1
  inputs swapped, the comparator deck could not place a trip point, so the cal bench stopped
  before any decision was compared. Cause: the bench built its model from the measured trip
  points. Fix: the cal bench checks every decision against an ideal comparator, the sign of the
  replica's drop less V(rcal), and leaves unjudged (printed apart) the decisions within the
  comparator's 2 mV offset budget of the threshold, which may go either way: at slow count 12
  sits 1.7 mV below V(rcal). The fault now reads 9 wrong decisions at tt (sim cal, tt).
- **The replica's run-state current read negative.** 30 to 50 ns after cal_on fell, the
  replica's supply took back 22 nA at tt. Cause: its floating nodes (repup, repdn and the legs'
  drains, all switched off) still drifted through leakage. Fix: the run state is read 100 to
  200 ns after the fall, as in the cal_rep deck: -0.9 nA at tt, within a nA of zero, and
  0.20 uA at slow (sim cal).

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

- **The wired bench passed its 30-minute time-out at every corner** in a clean-clone CI run of
  9f3bee0 on 6 cores, so sst_out ended SIGNOFF FAIL (the landing's run, on a quieter machine,
  had finished). Cause: under KLU the extracted replica's first operating point met a singular
  matrix at a gate fragment, gmin and source stepping failed, and ngspice fell back to a
  transient ramp over the 18 counts. The default solver converges, but its sweep at tt took 289
  CPU s here. Fix: KLU with a 1 Tohm shunt on every node (rshunt), with which dynamic gmin
  stepping converges at each count: the tt sweep took 37 CPU s and read the default solver's
  69 figures within 1 ppm. The whole bench then took 232 / 228 / 295 CPU s of
  ngspice at tt / slow / fast (`signoff sim signoff/sst_out.toml wired`, one corner each), wired
  zout 49.38 to 51.67 ohm, and its time-out is 12 minutes. Under `taskset -c 0,1` the whole of
  signoff/sst_out.toml took 15.7 minutes, the wired bench 183 to 223 s a corner. The clean-clone
  CI run of 95855e6 took 5773 s on 8 cores (the lane's rows 3371 s, its faults 1730 s), against
  6886 s for 9f3bee0.
- **CI still took 72 minutes and 426 CPU minutes on 8 cores** (clean-clone CI run of 606a2e9,
  4317 s wall, 25608 CPU s; every row met, every figure within its tolerance) after KLU in every
  deck, one pulse driver a deck, N found by climbing, the lane deck ended after its compared
  bits, the calibration decks at 1 ns steps and three leaf decks moved out: a quarter less CPU
  than the 569 CPU minutes of 95855e6, not the two thirds that 3 CPU hours need. The lane bench
  at tt was the longest, 50 minutes: its logic-energy deck, started first so that it runs beside
  the rest, held the bench's first ngspice place, and on the full machine the bench's own decks
  then waited for idle cores and ran after it. Not mended yet: each bench's share and what is
  left are in signoff/pending (budget rows); the logic-energy deck should start without taking
  the bench's first place only where its own decks can still run.
- **Measured after that run, not yet in CI** (single decks of that run's folders at tt, on spare
  cores beside the 2-core run): a 10 ps largest step in the ser5 deck (441 CPU s; its windows
  365.699 and 364.847 ps against 365.933 and 365.174) and in the rtm_mux deck (86 CPU s; the
  latch 102.857 ps against 102.662, the hand-off 229.848 against 229.994); a 1 ns largest step
  in the cal_rep deck (79 CPU s, its drops within 9 uV) and the cal_cmp deck (76 CPU s; its
  settling times within 0.15 ns). Together about 1000 CPU s of CI, a twentieth. The flow bench
  with one OpenROAD thread took 804 CPU s and 812 s wall against 830 CPU s with four: the flow
  itself, not its threads, is the cost.
- **Second round: the decks' steps, single decks of the CI run of 606a2e9 at tt** (run on
  this machine beside each other, 4 to 8 at a time). Kept: a 20 ps largest step in the ser5,
  div5 and rtm_mux decks (362, 128 and 60 CPU s against about 590, 178 and 120; every window
  within 1 ps, the mux glitch 0.56 against 0.66 mV); the replica's drops at each count as an
  operating point a count in place of 40 ns of transient a count (30 against 100 CPU s); a 2 ns
  largest step in the comparator deck (72 CPU s, every decision alike, settling times within
  0.15 ns); a 10 ns largest step in the five calibrations (132 against 167 CPU s, every decision
  alike, the rcal current within 0.02 %). The replica's operating points first took 44 CPU s:
  the matrix was singular on the floating nodes of its off switches and ngspice stepped gmin at
  each count; 1 Tohm on every node (rshunt) took it to 30 s and moved no drop by more than 1
  uV. The transient's drop up at counts 3 and 4 had not settled in its 40 ns (893.3 against
  901.3 mV, 735.8 against 779.9 mV: the operating point is the settled value); both are far
  from the threshold, so no decision and no count moved.
- **Not kept in that round.** The lane deck with a 30 or 40 ps largest step: 5333 and 5180
  time points against 5729, no CPU saved (1104 and 1086 s), and the eye 626.85 against 627.93
  mV, outside its 1 mV tolerance. The lane's clock as a function of time that sets no
  breakpoints (a B source of the same trapezoid), to spare ngspice its restart at each of the
  clock's 440 corners: 4112 time points and 922 CPU s against 5729 and 1068, but the eye read
  626.77 mV, 1.2 mV from 627.93, and the clock buffer's input is no longer the same waveform at
  the corners that the steps skip. The word deck with a 50 or 100 ps largest step: the
  same 400 bits, 8646 and 8606 time points against 11291, but 908 and 925 CPU s against 986,
  too little to keep. The de-emphasis deck split into one driver a deck: the same figures to
  seven digits and 28 CPU s a driver, 168 s for six against 187 in one deck, no gain. Pulse
  decks under gear: 10.2 mV low without guides and 0.97 mV low with 10 ps guides (97 against
  124 CPU s); resampling the records by cubic splines instead of straight lines moved those
  eyes by 0.7 mV at most, so the error is the integration's, not the sampling's.
- **The calibrations' decks at a looser truncation tolerance were not kept.** trtol 20 and 50
  (default 7) with the 10 ns largest step: every decision alike and the rcal current within
  0.02 %, about a fifth less CPU, but the replica's run-state current read 8.86 and 7.74 nA
  against 4.62: that reading, a leakage averaged over 100 ns, follows the steps, and design
  review R25 makes it a row.
- **The logic's energy waiting for an idle core ran after the lane's chain**, not beside it.
  The CI run of 292a3b6 (stopped once the blocks, lane at slow and fast, cal, pulse, word and
  flow benches had run, to mend this) started that deck, as a background run that waited for an
  idle core, only when the lane's own chain at tt was done, because on the full machine no core
  came free before, and the lane bench at tt would have taken its chain and the 25 minutes of
  the deck one after the other. Fix: the background run starts at once, beside the chain, and
  holds a place so that the bench's further decks wait for an idle core; the chain keeps the
  core that signoff gave the bench.
- **CI still took 47 minutes and 313 CPU minutes on 8 cores** after the second round
  (clean-clone CI run of 713d72d: 2837 s wall, 18790 CPU s; every row met, the faults caught),
  against 72 minutes and 426 CPU minutes in the first. Two things are left over 3 CPU hours: the
  work that each row needs at each corner (the lane deck, 852 to 1074 CPU s a corner, whose
  5729 time points come from its own edges, at 0.19 CPU s each for about 2900 devices; five
  whole calibrations on the 1235 devices of the extracted replica, run twice with the cal
  fault; three to four pulse decks a channel, whose accuracy needs about 1 ps steps through the
  edges; 25 minutes of the logic's 1593 cells for the energy), and signoff's rerun of a faulted
  bench at every corner. In that run the div5 and ser5 decks at a 20 ps largest step read their
  windows at fast 2.5 and 2.2 ps below the run before, outside the 2 ps tolerance, though tt and
  slow were within 0.9 ps: fast's edges are the sharpest. Fix: div5 back at its 10 ps, ser5 and
  rtm_mux at 10 ps (Benches, CPU).
- **Pulse decks without their step guides moved the model eye by 17 mV.** The pulse deck's dm
  source carries a corner every 5 ps through the edges, and ngspice restarts its step at each
  corner, so 1450 of a deck's 2180 time points fall in that window. With no guides (ngspice's
  own error control, 20 ps largest step) a one-driver deck at tt took 46 CPU s against 110, but
  the N = 0 eye read 17.1 mV low and its width 1/64 UI wide; guides every 10 ps read 0.93 mV low
  (too near the 1 mV tolerance); a 10 ps or 5 ps largest step without guides read 5.8 mV low or
  cost more than the guides. Kept: 5 ps guides over a shorter window (-0.25 to 3.5 UI from the
  leading edge, where the far end's edges pass), 85 CPU s and the eye within 0.01 mV; a 40 ps
  largest step in the tail saved 8 % more but moved the pulse by 0.11 mV, and was not kept.
  Also not kept: a shorter tail (28 UI against 40 at 6 dB), 6 % less CPU for 0.1 to 0.3 mV.
- **Two drivers in one pulse deck cost 2.4 times one** (271 against 114 CPU s at tt, the same
  time points), so each N is now a deck of its own.
- **The comparator deck at ngspice's default reltol read other figures**: its settled times
  came out unread and its output levels moved by tens of nV, so cal_cmp keeps reltol 1e-4 (with
  KLU); the replica and decision decks, whose drops moved by 2.4 uV at most and whose decisions
  came out alike at tt, slow and fast, take the default.
- **A shorter window for the logic's energy was not kept.** Twelve ck300 cycles (two whole hclk
  periods) in place of sixteen would save about a sixth of that deck's 21 CPU minutes, but moved
  the rest of the logic's energy by 0.6 % (0.005 pJ/bit of the 6.43), and its definition with it.

## sst_out layout (layout/sst_out.tcl, layout/leg.tcl)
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

Wiring resistance and current density, from an rc extraction of sst_out (signoff extract with
parasitics = "rc" in a scratch configuration, at the kit's target figures: 9 ohm a Via1 to Via4
cut, 2.2 a TopVia1 cut, 17 a contact), reduced to each leg's resistance from its transistor
terminals and rppd ends to the pins. The budgets are 11 ohm a leg in each direction, legs within
1 ohm, 0.5 ohm of common path a side, and at the 1.8 mA post-leg current 0.3 mA a contact and
0.4 mA a Via1 to Via4 cut. Cuts were counted in the built GDS.
- **The capacitance layout above: 86 to 96 ohm a leg** (pad end 37 to 41, drain side 42 to 45,
  supply 6 to 10). Cause: one cut at Via2, Via3 and Via4 on each rppd head and at Via3 on each
  drain bar, single-cut supply drops, a 1 um rppd with three contacts a head; 1.8 mA through one
  cut is 4.5 times the kit's 0.4 mA. Fix: the leg drawn once (layout/leg.tcl) with arrays on every
  path, the strap in Metal2 (two Via1 levels on the drain side instead of Via1 to Via3 twice), the
  pad bus and supplies on TopMetal1 with a tap in the middle of each bus and supply straps at both
  ends.
- **First redraw: DRC failed.** An rppd of 1.6 um with two more rows of head contacts broke Rppd.c
  (contacts only at 0.2 um from the salicide block, so one row a head), and gates contacted at the
  lower end only brought the generators' guard-ring implant within 0.22 um of the gates (pSD.i,
  pSD.j). Fix: rppd 2.0 x 3.4 um (six contacts a head, 0.30 mA each, 0.9 mA/um), no guard rings:
  a ptap strip under the vss bar and an ntap strip under the vdd bar.
- **Second: 12.9 to 13.4 ohm down, 9.6 to 10.2 up, pad 220.5 fF at tt** (pad bench, extracted).
  Both transistors contacted over the whole finger, pad buses 1.7 um apart (15.6 fF between them)
  and a pad stack 3 um wide. Fix for the capacitance: pmos contacts on 70 % of each finger, buses
  6.7 um apart, pad stack 2.4 um wide, supply stripes widened over the transistor rows.
- **Third, as committed: 13.0 to 13.5 ohm down, 10.4 to 10.9 up**, spread 0.48 and 0.51 ohm, pad
  end 4.14 to 4.52 ohm (0.38 of it along the bus from the tap to the end legs), supply 2.47 to
  2.74 (vss) and 1.64 to 2.03 (vdd) ohm along the stripes. Worst currents at 1.8 mA: rppd head
  contacts 0.30 mA (six), nmos contacts 0.15 mA, nmos drain Via1 0.23 mA (two a strip), pmos drain
  Via1 0.10 mA, pad-stack TopVia1 0.20 mA (nine), strap 1.4 mA/um of Metal2. Pad node: 201.3 / 177.5 /
  226.4 fF at tt / slow / fast (pad bench of signoff/sst_out.toml with its rc extraction; 209.9 at
  tt with capacitance only). Leg: 550.9 / 630.0 / 482.2 ohm up and 548.4 / 630.2 / 490.2 down at
  tt / slow / fast, rppd 86.1 % at tt (sst_leg bench, extracted, capacitance only).
- **Open: the pull-down path misses 11 ohm by 2.0 to 2.5 ohm.** Of its 13 ohm, 5.7 are the two
  rppd heads' contacts (the kit's one row of six at 17 ohm each), 2.7 the nmos's contacts (three a
  strip on fingers of 1.2 um) and 1.1 its drain Via1 (two a strip); the rest is about 0.3 ohm a
  via level. A wider rppd (3 um: eight contacts a head, 1.4 ohm less) or fewer, longer nmos
  fingers (about 1 ohm less) would close most of it, against more pad capacitance and a taller
  leg.
- **Open: the inner nmos source strips carry 0.45 mA in 0.26 um of Metal1** from the diffusion up
  to the vss bar, against 0.36 mA for lines under 0.36 um.
- **Open: pad node 201.3 fF at tt against 150.** Each drain node carries 12.3 fF of wiring (5.7
  before, capacitance-only extraction: the Metal2 plates over the fingers, 5.7 fF of it to vdd), and padp 39 fF (16 pad stacks
  of 30 cuts a level and the 2.9 um TopMetal1 bus, which holds the bus under 0.5 ohm).

Electromigration at the project's current case (benches/wiring.py in the wiring bench of
signoff/sst_out.toml: N = 1, a held bit, every leg on, 1.26 V; the post leg carries 1.97 mA at
fast), then pad capacitance again (pad bench, rc extraction). Each layout passed DRC and LVS.
- **The layout above: worst ratio 1.34 at fast** (1.18 tt, 1.02 slow). Cause: two fingers' current
  of the 8 x 1.2 um nmos, 0.48 mA, in each 0.26 um source strip (0.36 mA allowed), and no strip
  between gates 0.51 um apart can be wider than 0.40 um (0.4 mA); six contacts a rppd head at
  0.33 mA (0.3 allowed); 1.93 mA across the 0.99 um of nmos plate where it turns into the strap.
  Fix: nmos of 12 x 0.8 um (same width, 0.33 mA a strip) with 0.40 um source strips, rppd
  2.8 um wide (eight head contacts), the nmos plate taken down over its gate bar beside the strap
  (the gate bar without Metal2, its lane in Metal1 under the plate).
- **First redraw: 0.93 at fast.** The pmos's 12 fingers put 0.335 mA through its 0.26 um source
  strips. Fix: those strips 0.40 um over their upper 0.85 um only, because M1.e asks 0.22 um
  beside a wide line that runs for more than 1 um. Then 0.84 at fast (0.40 um pmos strip, rppd
  head contacts 0.25 mA, nmos drain Via1 0.32 mA); leg wiring 8.15 ohm. Pad node 223.1 fF at tt,
  drain wiring 15.2 fF a leg. The rppd at l = 4.76 (the 2 x 3.4 um one scaled) gave a leg of
  541.7 / 542.0 ohm at tt (sst_leg, extracted): its heads are 70/w ohm and do not scale with
  l, so l = 4.84 restores 473 ohm.
- **Second: 193.7 fF at tt, 0.82 at fast.** The strap at the left crossed both supply bars
  between Metal1 and Metal3 of the supply and ran beside the next leg's gate lane. Fix: the pmos
  over the nmos and one 1.2 um Metal2 strap up the middle from the nmos plate through the pmos
  plate to the rppd (both gate bars without Metal2), the supply bars' Metal2 to TopMetal1 in two
  stacks 1 um clear of it, two pmos contacts a strip (35 % of the finger) for less drain Metal1
  beside the sources, the rppd 0.8 um from the vdd bar. Drain wiring 9.2 fF a leg.
- **Third, as drawn: 186.9 fF at tt, 0.82 at fast.** Pad end: the head Metal1 1.6 um beyond
  each head with two rows of Via1, Metal2 and the pad stack 0.2 um inside it (their fringe ends
  on their own Metal1): padp 39.6 fF, drain wiring 8.1 fF a leg (rc extraction). The smaller
  stacks cost resistance: leg wiring 9.84 ohm (p15 down), leg match 0.33, common path 0.39 ohm at
  fast; the electromigration ratio is 0.82 / 0.71 / 0.62 at fast / tt / slow, its worst a pmos
  source strip, then the rppd head contacts (0.25 mA) and the nmos drain Via1 (0.32 mA). Leg:
  549.0 / 630.1 / 478.8 ohm up and 549.4 / 635.4 / 488.6 down at tt / slow / fast, rppd 86.0 % at
  tt (sst_leg bench, extracted). A leg pitch of 8.2 um (about 1 fF of bus) broke NBL.b, wells
  1.16 um apart against 1.5; the pitch stays 8.8 um.
- **Open with that leg: pad node at 186.9 / 166.4 / 208.6 fF at tt / slow / fast** against 150 (pad bench,
  extracted with resistance). The slow figure had 12 legs on; with the 13 that calibration finds
  there since the redraw it is 139.2 fF (sim of 95855e6), so tt and fast stay open. The devices alone give 110.9 at tt (the first redraw's netlist
  without its wiring capacitors, a scratch run). Of the rest, the
  TopMetal1 bus is about 13 fF (its edges' fringe to the substrate, 10 fF, does not shrink with
  its width, and 0.5 ohm of common path holds the width), and each fF of drain wiring costs about
  5 fF at the pad: the Metal1 drain strips beside the source strips (about 3 fF a leg, set by
  two contacts a strip) and the strap where it crosses the supply bars' Metal1 are most of the
  8.1 fF.

The leg rebalanced toward its transistors (14 nmos fingers of 0.44 um, 12 pmos fingers of
1.31 um, rppd 2.8 x 4.26 um at 76 % of the leg) was drawn three times. Each layout was checked with
`signoff run signoff/sst_out.toml --only drc,lvs`, its pad node with the pad bench (`signoff sim`,
rc extraction) at tt / slow / fast with 11 / 13 / 10 legs on, and its wiring with the wiring
bench (`signoff sim`), whose figures now reduce signoff's rc netlist and so hold both rppd heads'
contacts, about 3.2 ohm. The extracted rppd carries postsim=1, with which the kit's model leaves
those contacts to the extraction, so they are wiring in series with the leg as simulated; the
earlier network of the project's own left them out, and the committed layout before the
rebalance reads 13.94 ohm the same way (wiring bench at tt, scratch run). Drain and pad-node wiring per leg come from capacitance-only Magic
extractions of the GDS (scratch runs).
- **First draw at the new sizes: DRC failed**, 232 M1.d (a 0.44 um finger's drain strip, 0.26 x
  0.3 um of Metal1, is 0.078 um2 against 0.09) and 62 M2.e (the pmos gate lane, 0.2 um wide, 0.21
  um from the vss stacks' Metal2 along 1.6 um, where 0.24 is needed). On cal_rep the half leg's
  seventh finger, a drain at the plate's end, was left off the plate (LVS) and the half input's
  Metal4 riser came 0.075 um from the half leg's vss stack (M4.b). Fix: the drain strips' Metal1
  0.35 um long, the stacks 0.24 um short of the lane, the plate to the last strip at odd
  fingers, the riser 0.3 um to the right.
- **Layout 1: 153.7 / 127.5 / 165.4 fF**; leg wiring 15.41 ohm (n0 down, 12.20 of it outside the rppd heads),
  match 0.56, common path 0.645 ohm (the vdd stripe), electromigration 0.896 (an nmos drain
  contact at 0.27 mA), wiring bench at fast. The pmos gate lane runs midway between two legs with
  the vss bar's stacks 0.24 um short of it, and the nmos plate reaches down over its gate bar near
  the strap, where it gathers three strips' 0.84 mA. Drain wiring 7.75 fF a leg (3.3 to vss and
  the substrate, 3.0 to vdd, 1.0 to the gates), padp 39.9 fF. Scratch runs of the tt pad deck:
  the devices as drawn give 76.6 fF, the pad nets' capacitors 30.2 fF more and the drains' 42.8
  fF more, so each fF of drain wiring costs about 5.5 fF at the pad. Cause: with two pmos
  contacts in the middle of each finger, drain and source Metal1 ran side by side for 0.73 um (1.2
  fF a leg to vdd); the pad stack had one row of three TopVia1 and three rows of Via2 to Via4.
- **Layout 2: 148.0 / 123.3 / 158.8 fF** (107.2 at slow with 14 legs on); leg wiring 14.55 ohm
  (11.34 outside the rppd heads), match 0.56, common path 0.645, electromigration 0.898 at fast. The pmos
  drains are contacted on the lower part of each finger and the sources on its upper part (the
  generator's middle contact and one more drawn on each strip), so that their Metal1 run side by
  side for 0.23 um, with one Via1 a drain strip (0.33 mA); the pad end's Metal1 reaches 1.85 um
  beyond the head for three rows of Via1, four of Via2 to Via4 and two of TopVia1 (0.86 ohm less,
  1.3 fF more on the pad node). Drain wiring 6.5 fF a leg. Cause of what was left: the strap
  crossed both supply bars (0.5 fF over the vss bar) and the nmos plate faced the vss stack's
  Metal2 0.39 um away along 6.5 um; the vdd stripe, 2.2 um wide, gave the common path of 0.645 ohm
  (the pin's node is its label on the left strap).
- **Layout 3, as drawn: 144.2 / 120.6 / 154.4 fF** (105.3 at slow with 14 legs on); leg wiring
  14.11 ohm (n0 down, 10.90 outside the rppd heads), match 0.49, common path 0.42, electromigration 0.899
  at fast (an nmos drain contact at 0.27 mA; a pmos source strip and drain Via1 at 0.33 mA); wired
  zout 51.71..52.49 / 51.55..54.05 / 48.37..50.35 ohm at 11 / 13 / 10 legs (at x 20/9:
  49.08..49.94 / 49.31..51.71 / 50.40..52.60 ohm at 12 / 14 / 10), replica tracking within 0.098
  ohm; sst_out 6247.6 um2 (signoff run of signoff/sst_out.toml: 151 s wall, 660 CPU s). The vss bar
  lies below the nmos and the nmos gate bar above it beside the pmos gate bar, so that the strap
  crosses only the vdd bar and is 1.9 um shorter; the nmos gate reaches its pin on a Metal3 lane
  past the vss bar's single stack; the nmos sits 1 um above that stack; the two stripes meet over
  the gate bars, and the vdd stripe reaches over the lower head (3.7 um wide). Drain wiring 5.7 fF
  a leg. Leg: 547.8 / 643.5 / 466.7 ohm up and 548.2 / 658.1 / 480.7 down at tt / slow / fast,
  rppd 76.4 % at tt (sst_leg bench of signoff/lane.toml, extracted).
- **Open: pad node 154.4 fF at fast** against 150, met at tt and slow. At fast the devices as
  drawn give 82.9 fF, the pad nets' wiring 32.4 fF more (the TopMetal1 bus about 13 fF, mostly
  its edges' fringe along 135 um, and sixteen pad ends of about 1.2 fF: the upper head's Metal1
  and the pad stack), the drains' wiring 35.1 fF more (5.7 fF a leg: nmos strips, plate and foot
  2.2, pmos 1.5, strap over the vdd bar 0.7, lower head 1.0) and their interaction 4 fF (scratch
  runs of the fast pad deck without each set of capacitors). The 4.4 fF missing is 0.7 fF a
  drain, as much as the whole strap over the vdd bar; the cheaper steps left (the vdd stacks 1.5
  um from the strap, a slot in the vdd bar under it) give about 0.1 fF each, and shorter head
  Metal1 or fewer pad cuts cost the wiring row.
- **Open: leg wiring 14.11 ohm** against 11 as the wiring bench now reads it (design review
  R27), of which 3.2 ohm are the rppd heads' eight contacts each, 2.4 ohm on each of drain and
  source the nmos's single contact a strip, and 1.3 ohm its drain Via1. The leg before the
  rebalance read 13.94 ohm in the same reduction, so the 11 ohm budget was never met once the
  heads' contacts are counted. Closing it needs two contacts a nmos strip (0.64 um fingers, a
  larger nmos and drain, against pad_cap and the rppd's 75 to 80 % share) or more head contacts
  (a wider rppd, also against pad_cap). Calibration absorbs the wiring: the wired impedance is
  48.37 to 54.05 ohm, and 49.08 to 52.60 at the bound of the kit's maximum via resistance.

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

## cal_rep layout (layout/cal_rep.tcl)
The replica places the driver's leg from layout/leg.tcl 32 times at sst_out's pitch, with sst_out's
TopMetal1 stripes and pad buses one pitch longer for the half leg. Each bus's tap sits where padp
sits on sst_out's; the switch's TopMetal1 plate reaches it by a 2 um stub and the sense leaves it
through TopVia1 on a Metal5 wire of its own. The script was drawn on two versions of the leg
(rppd 2 x 3.4 um with the pmos beside the nmos, then rppd 2.8 x 4.84 um with the pmos over it), and
takes the half leg's fingers, head plates and the middle's height from leg.tcl's variables. Its
gate ties reach vdd on Metal5 under the right vdd strap, clear of both legs' supply bars. Layouts
and checks that failed on the way, each run with `signoff run signoff/cal_rep.toml --only drc,lvs`:
- **Every row of the script failed at once** (`wrong # args`): a procedure named switch replaced
  Tcl's own, which leg::band uses. Fix: the procedure is current_switch.
- **942 TopVia1 with 0.18 um of TopMetal1 around them** (TV1.d, 0.42): leg.tcl's stacks stop
  TopMetal1 0.05 um beyond the via area, which the driver's stripes and bus cover, but the
  switches' plates and the half leg's first pad stack stand alone. Fix: the switches' stacks put
  TopVia1 0.35 um inside their TopMetal1, and the first rppd's pad stack gets 0.3 um of TopMetal1
  around it; the half leg's second rppd moved to 4.7 um from the first to keep 1.75 um of
  TopMetal1 between that stack and the bus.
- **nBuLay 0.69 um from the inverters' nmos** (NBL.e, 1.0): Magic writes nBuLay under any well
  that holds a tap. Fix: 1.4 um from each nmos to its pmos.
- **LVS found a pnpMPA in place of the rcal switch's pmos**: a well under 2.28 um wide with a tap
  reads back from GDS as a pnp's. Fix: its well is 2.4 um wide.
- **LVS opens at the inverters' drains, the gate ties and the supply jumpers**: Magic writes no cut
  for a Via1 area 0.19 um wide, nor a TopVia1 for an area under about 0.66 um. Fix: Via1 areas
  0.2 um wide or more and TopVia1 areas of at least 0.85 um.
- **calt open to the pull-up and rcal switches**: the Metal4 riser was drawn in the lower frame to
  the mirrored coordinate of the upper gate line. Fix: drawn to 2 ymid less that line.
- **ntap outside the well** (NW.d, NW.e) where a vdd rail ran on to the supply strap. Fix: the
  tap stops inside the well, the Metal1 rail goes on.
- **The half legs' pmos wells open from vdd** (LVS) on the leg whose supply stacks keep 1.0 um
  from the drain column: at half the fingers each piece of a supply bar is 0.52 um wide, too
  narrow for TopVia1. Fix: a 1.7 um stack beside each bar's outer end, its cuts 0.3 um from the
  bar's own (a first try that overlapped them made arrays of more than 3 x 3, V1.b1 to V4.b1).

## dcc and clkbuf's trim (spice/dcc.sp, spice/clkbuf.sp)
Found in the design runs of the loop: decks of clkbuf and dcc with the whole clock load at the
named corner and end, schematic, outside the project's benches.
- **A starved stage 2 stopped the clock at slow and cold.** Stage 2 itself starved (its gate
  driven by stage 1's partial swing) left bp between 0.31 and 1.14 V and cp at 0.67 V at most:
  no clock at ss, 1.14 V, -40 C, whatever the trim. Fix: the trim stage after stage 2's full
  swing, then a restoring inverter (two stages, so the chains keep their polarity).
- **A differential pair as the trim's converter ran out of headroom.** Its tails sat in triode at
  the bottom of the trim's range (s1 at 43 mV with the trim 0.4 V below the midpoint at tt), so
  the pair's currents summed to 46 uA there against 71 at the top and the duty moved 8.6 % one
  way and 3.4 % the other. Fix: one degenerated follower a trim line, with dcc's replica of it
  setting the midpoint.
- **One trim line against a fixed midpoint moved one edge only.** Strengthening a chain's edge
  saturates at its switch while weakening it does not: +4.1 and -27 % at +/-0.2 V at tt. Fix: a
  fully differential trim (dcc's amplifier with common-mode feedback to the midpoint), so each
  chain's two edges move opposite ways (+/-15 % at +/-0.3 V at tt in that first version,
  symmetric).
- **Amplifier without gain at fast and hot.** With the detector pulled up so that the amplifier's
  inputs sat at 0.75 vdd and then 0.55 vdd, the input pair kept 0.04 and 0.1 V between drain and
  source at ff, 1.26 V, 125 C: a differential gain of 1 and 5, and the loop left 2.2 % of duty
  error. Fix: the inputs at vdd/2 (no pull-up), the converters' Rs raised to 22.5 kohm so that the
  midpoint (the amplifier's output level) sits near 0.75 V, and a 24 um input pair in weak
  inversion: gain 21 there, 40 at slow and cold.
- **A 4 ns detector rang at slow and cold.** The loop was still 1.3 % off 90 ns after dcc_en with
  40 % in. Fix: 2 ns (settled in 49 ns). That left 3.5 mV of the 1.5 GHz clock on trim_p -
  trim_n (budget 1 mV), through the input pair's gate-drain capacitance from 19 mV on dp. Fix: two
  RC sections of 10 kohm and 100 fF: 3.8 mV on dp, 0.5 mV on the trim at tt.
- **The held trim lines took 40 ns after power-up to reach the midpoint.** The replica at 2 I0
  charged 0.6 pF of trim lines through transmission gates whose NMOS is nearly off at the
  midpoint at slow and cold; until then the converters starved the clock (99.8 % duty there
  before dcc_en). Fix: the replica at 4 I0 and transmission gates of 2 and 4 um, and the bench's
  dcc_en 25 ns after the supply.
- **Phase margin 32 degrees at slow and cold** (dcc_loop bench, ss, 1.14 V, -40 C): with a 3 uA
  tail and a 24 um pair the loop crossed over at 24 MHz, where Kt is -120 %/V. Tried: the
  integrating capacitors doubled to 500 fF (the held trim lines then took longer than the open
  decks' 16 ns to reach the midpoint, so Kt read -130 to -161 %/V and one run lost periods: not
  kept); a 1.5 uA tail (52 degrees, but with 40 % in at slow and cold the loop was still 0.62 %
  off 80 ns after dcc_en, and the loop gain at fast and hot fell to 5.6, 0.45 % left there: not
  kept); the pair halved to 12 um (39 degrees: less load on the detector). Fix: the 12 um pair, a
  2.2 uA tail and hold switches 0.25 um long: 52 degrees at slow and cold, 61 to 80 elsewhere.
  Those open-loop decks ran dcc from the clock's rising supply, and its midpoint was still
  rising when Kt was read (16 ns): with dcc on its own supply from the start, as in tx_lane, Kt
  at slow and cold reads -77 %/V against -99 to -120, and the margin 57 degrees.
- **The rail flag stayed low with the loop run away** (dcc bench at tt under
  tests/faults/dcc_detector_swapped.patch): the flag compared replicas of the trim converters
  with a tenth of their midpoint current, but the amplifier's output reached its own limit
  (trim_p - trim_n 388 mV at 125 C, 1.26 V) with the converters still at 24 to 32 % of their
  range. Fix: the flag trips on the detector's own outputs, two offset comparators at about 1 %
  of duty either way; under the same fault it rose in every run at slow (the uncorrected 10 to
  50 % of duty). Their inputs first loaded the detector enough to take the phase margin at slow
  and cold to 48 degrees; at a quarter of the width, 50.
- **The detector-swapped fault went uncaught in CI** (CI run of 2f0f7f0, SIGNOFF FAIL on the
  faults check): under the fault one of the twelve runs (tt, -40 C, 1.26 V, 60 % in) ended with
  the clock skipping periods but still running, which the bench took for an input it could not
  judge and ended in an error; signoff counts an error as no failure, so no item of the row went
  from pass to fail. Fix: such a clock counts as 50 % of duty error (a stopped one as its 0 or
  100 %), and the fault aims at dcc_residual_corner, the same figure at each corner's own
  temperature and supply, three runs instead of twelve (the fault's twelve ran one after another
  for most of the faults check's 1031 s). A run of the fault at tt: 13.7 % on the new row, 10.9 to
  50 % at the four ends.
- **make dcc-sweep and dcc-start ran at tt alone**: make's `call` split `--corner tt,slow,fast`
  at its commas, so the corner list and the `--out` after it were lost (the two targets then
  collided on signoff's default folder). Fix: the corners as a variable written with
  `$(comma)`. crossed.py took dcc and ran nothing (its runner lists only its own benches); it now
  runs dcc alone at each crossed corner.
- **make lane-duty with dcc on stopped before the lane deck** (at slow, 45 % clock, on the tree
  of c98c3fa): dcc's short run before the deck had the 20 ns window that the lane's 50 % clock
  needs, and with the 45 % clock the loop takes up to 31 ns at slow (Sweeps, Duty-cycle
  correction). Fix: a clock other than 50 % gets the dcc bench's own 80 ns window.

### The trim stage's bias and the loop's gain (design runs of the replica bias)
Runs of the dcc bench with its 200 ns window (`signoff sim signoff/lane.toml dcc`, schematic) at
ss, -40 C, 1.14 V with the 8 mismatch samples and at ff, 125 C, 1.26 V, on trees outside the
project's, and scratch decks of clkbuf at mid trim.
- **The starved trim stage amplified the duty error at slow and cold** (40 % in read 61.6 %
  at mid trim, one sample 72 %, two samples gave no clock before dcc_en): its bias,
  (vddk - Vsg) / Rb, fell to 0.64 of tt's there and its edges (142 / 118 ps at tp) were two to
  three times stage 2's. Fix: I0 a quarter of the saturation current of a replica of stage 2's
  nmos at full gate drive (0.64 to 1.46 of tt's over the corners and ends, as stage 2's drive).
  The replica alone did not raise the current at slow and cold (12 uA against the resistor's
  12.8): the stage's speed there comes from its mirror ratio.
- **16 times the converter current starved the loop of gain**: tp's edges kept pace with bp's
  (78 / 62 ps against 77 / 108 at slow and cold, 56 / 45 against 43 / 52 at tt), but the trim's
  gain Kt fell as 1 / (ratio I0^2 Rs): at ff, 125 C, 1.26 V from -19 to -6.6 %/V, a loop gain of
  3.6 to 4.6, and 0.591 % left there; at slow and cold sample 1 read 0.589 %, unsettled. With the
  amplifier's 2 um pair the loop gain is 2 vdd Kt A with A = gm / gds about 38 at slow and cold and
  21 at fast and hot (an operating point of the pair: its output conductance is 0.9 of its current
  a volt, a 1.1 V Early voltage in weak inversion, and 2.5 times the load's).
- **Rs of 16 kohm** (for a lower midpoint with the replica's spread): vmid fell to 0.54 V at slow
  and hot and the loop gain at fast and hot to 1.6. Back to 22.5 kohm.
- **Wider trim switches** (8 / 4 um): tp's edges 69 / 53 ps against 56 / 44 with 4 / 2 um at tt,
  and bp's duty at slow and cold 57.2 against 56.0 %. Kept 4 / 2 um.
- **A narrower converter follower for a higher midpoint** (1.5 um, dcc's replica 6 um; with the
  pair 4 um long): A 28 at fast and hot and 46 at slow and cold, but the converter's gain fell with
  its gm; sample 1 read 0.651 % (12x) and 1.391 % (16x). Not kept.
- **Mirror ratio and pair length** (each with the 8 samples at slow and cold): 8x with a 4 um pair
  met every residual (0.48 % at most) but two mismatched samples read 90 and 99 % at mid trim with
  40 % in and two gave no whole periods before dcc_en, so the bench could not read them; 12x with a
  4 um pair left sample 1 at 0.563 %, with an 8 um pair at 0.532 %, unsettled. Kept: 10x with the
  8 um pair, every sample met (0.438 % at most, settled within 193 ns).
- **An adaptive tail for slew** (a PMOS pair comparing the amplifier's tail node with a replica
  tail on an rhigh divider, up to 10 uA into the tail and half of it into each load): settled, the
  tail node sat 18 mV below the replica, so the adaptive half never turned on; with trim_p -
  trim_n above about 0.2 V the weak-inversion common-mode pairs (linear to about +/-60 mV a line)
  lost the common mode, which drifted from 636 to 710 mV, and the residual read 0.85 %. Not kept. A
  flipped-voltage-follower class-AB pair and a strong-inversion pair leave no headroom at 1.14 V
  with the inputs at vdd/2 and ss, -40 C thresholds; a dead-zone slew booster (sense pair, its
  currents compared one against two, the excess mirrored into the outputs) was sized on paper: in
  its band its gm is about five times the pair's, which puts the crossover past the detector's
  poles. Not built (signoff/pending, dcc:class-ab).
- **The bench's mid-trim read at 8 ns** failed at slow and cold with mismatch: the clock began as
  late as 6.7 ns, leaving no three whole periods before dcc_en. Fix: dcc_en at 12 ns.
- **The mux glitch row read 1259.9 mV at fast** (CI run of c9bc366, stopped after its spec
  phase): the replica-biased trim stage made clkbuf 36 ps faster at fast (286 ps from the source's
  crossing to ck's, 320 before), and the rtm_mux deck's glitch windows, fixed in time, held ck's
  half period only for delays of 293 to 613 ps, so the next half period of the same level, with
  its bit's transition, fell inside. Fix: windows from 250 to 930 ps after the source's crossing
  (263 to 583 ps of delay; clkbuf reads 286 / 406 / 553 ps at fast / tt / slow); 0.38 / 0.35 /
  0.24 mV (`signoff sim signoff/lane.toml rtm_mux --corner tt,slow,fast`).
- **The dcc runs held CI's spec phase about 15 minutes past the rest** (same run): the 21 dcc
  runs of about 6 CPU minutes started last, after the cal bench, once every other bench had
  finished. Tried: the dcc benches listed after the lane bench in signoff/lane.toml; in the CI run
  of 4516e09 signoff still started them after the word, logic, flow, pulse and cal benches, so its
  order is not that of the [[bench]] tables; the tables stay where that run had them. Open in
  signoff/pending (budget:dcc).
