# Design notes: what changed from the reference design, and why

The reference design is the 16 Gb/s SerDes transmitter for ADCs by Han Jiali et
al., "A 16 Gb/s SerDes Transmitter for High-Speed and High-Precision Analog-to-Digital
Converters" (title translated from Chinese), Journal of Xi'an Jiaotong University, 58(9),
173-182, 2024, DOI 10.7652/xjtubxb202409017. Section numbers below are the paper's. Figures
name their run and say whether they come from the model, the schematic or the extracted layout
of sst_out, the one block drawn.

## Rate, kit and swing
3 Gb/s instead of 16: the half-rate clock is 1.5 GHz and the parallel clock 300 MHz, which
IHP SG13G2's 1.2 V thin-oxide CMOS carries with static CMOS logic throughout (a CML latch would
need 0.55 V of swing; kit notes). The swing is the SST swing of a 1.2 V supply; the far-end eye
is held to 200 mV over a 6 dB channel.

## Driver (sec. 3.1, 3.2): one slice array for impedance and de-emphasis
Kept: the slice-split SST driver whose one array gives both the impedance (the number of
enabled slices) and the 2-tap de-emphasis (main/post split). Changed: 16 slices a side, not 32,
and separate pull-up and pull-down counts (Ku, Kd), because at 1.2 V the PMOS and NMOS move
apart over corners; the slice-ratio value is then -20 lg(1 - N/Ku - N/Kd) (design review R4).
- Leg: rppd 2.8 x 4.26 um (419 ohm at tt with its two heads), NMOS 6.16 um (14 fingers of
  0.44 um), PMOS 15.72 um (12 fingers of 1.31 um): 548 ohm a leg at tt, pull-up and pull-down
  matched at the operating point (the pad at 3 VDD/4 and VDD/4), with 76 % in the rppd. The
  rppd is the one the replica copies, so its width error cancels in calibration.
- Why 76 %. The leg was first sized with 86 % in the rppd, which kept the counts' spread small
  (11 / 12.7 / 9.8 needed at tt / slow / fast) but made the transistors wide: their drains on
  the off legs were most of the pad node and their gates the pre-drivers' load. The leg was
  rebalanced toward its transistors. The trade, on schematic legs matched at 548 ohm at tt
  (`make leg-share`, run of 7e7c267; leg_share bench, three corners), with an off leg's capacitance
  at the pad and its gates' at 1.5 GHz at tt:

  | rppd share at tt | NMOS / PMOS | pull-down counts needed tt / slow / fast | pull-down at VDD/2 over VDD/4, tt / slow | off leg at the pad | PMOS / NMOS gate |
  |---|---|---|---|---|---|
  | 86.0 % (before) | 12 x 0.80 / 12 x 2.20 um | 11.0 / 12.7 / 9.8 | +0.8 / +1.6 % | 20.5 fF | 52.4 / 20.0 fF |
  | 78.6 % | 14 x 0.48 / 12 x 1.44 um | 11.0 / 13.0 / 9.7 | +2.5 / +4.9 % | 14.3 fF | 29.2 / 11.9 fF |
  | 77.6 % | 14 x 0.46 / 12 x 1.37 um | 11.0 / 13.1 / 9.6 | +2.8 / +5.5 % | 13.7 fF | 27.4 / 11.3 fF |
  | 76.4 % (chosen) | 14 x 0.44 / 12 x 1.31 um | 11.0 / 13.1 / 9.6 | +3.2 / +6.3 % | 13.2 fF | 25.7 / 10.6 fF |
  | 75.1 % | 14 x 0.42 / 12 x 1.24 um | 11.0 / 13.2 / 9.6 | +3.7 / +7.3 % | 12.6 fF | 23.9 / 10.0 fF |
  | 73.7 % | 14 x 0.40 / 12 x 1.17 um | 11.0 / 13.2 / 9.6 | +4.3 / +8.4 % | 12.0 fF | 22.2 / 9.3 fF |

  The counts stay inside 8..16 with margin at every share, so the choice is set by the pad node
  against linearity and by the kit's current densities. Fourteen NMOS fingers are the fewest
  at which a strip with one contact stays under 0.3 mA at the largest leg current (about 1.9 mA,
  two fingers' share, 0.27 mA), and fingers under 0.64 um hold only one contact, so the NMOS is
  14 x 0.44 um; 76 % is where it lands. The drawn leg (extracted) reads 547.8 / 643.5 / 466.7
  ohm pulling up and 548.2 / 658.1 / 480.7 ohm pulling down at tt / slow / fast (sst_leg bench),
  and its off legs give 21.1 fF a leg at the pad with their wiring and share of the bus, against
  30.5 fF before (leg_share bench, the block's own leg 0, extracted). The calibration finds
  11 / 11, 13 / 13 and 9 / 10 (Ku / Kd) on the replica tables at tt / slow / fast (make
  cal-tables); the price is the pull-down's nonlinearity, printed by the blocks bench as each
  side's impedance at VDD/4, VDD/2 and 3 VDD/4.
- Pre-driver: d = sel ? !post : main by two equal tri-state inverters (m and pb), then NOR2 and
  NAND2 with the enables, then inverters of 6/3 um (pg) and 4/2 um (ng), resized with the leg:
  53 / 38 / 29 ps edges at slow / tt / fast into the drawn leg's gates, main/post skew 0.3 ps,
  3.8 fF on m (predrv bench with the extracted sst_out, signoff sim at each corner). The ng
  inverter first had 3/1.5 um, sized on the schematic leg's 10 fF of NMOS gate: the drawn leg's
  NMOS gate reaches its pin on a Metal3 lane, 15 fF in all, and ng's edges read 61 ps at slow.

## Clock path (sec. 2.1, 2.2)
Kept: the AC-coupled CMOS input with a feedback resistor that biases the first inverter at its
threshold, followed by cross-coupled inverters (clkbuf: 150 fF MIM and 10 kohm rppd a side, four
stages with a quarter-size cross-coupled pair after each). Dropped: the CML driver with
capacitive degeneration (the bench's clock is already a 0.4 V differential swing) and the
duty-cycle calibration loop. In its place a duty budget of 3 % (20 ps) and a bench that feeds a
45/55 % input: the output duty error is 1.1 / 2.2 / 0.4 % at tt / slow / fast (clkbuf bench,
before the trim stage). The loop returned as the dcc mode (architecture revision 4, design
review R20 and R21), next.

## Duty-cycle correction (sec. 2.2, the loop of Fig. 3)
The reference's loop, kept in its shape: each clock's RC average, a differential amplifier, and
delay cells whose charge and discharge currents it sets. Changed for this kit and rate:

- **Where the trim acts.** A starved inverter after clkbuf's stage 2, then a restoring inverter,
  in each chain. Each is fed from above and below by mirrors of two converter currents, Ip from
  trim_p and In from trim_n: the P chain rises on Ip and falls on In, the N chain the other way
  round, so one differential trim moves both edges of both chains apart and the chains stay in
  antiphase. Starving stage 2 itself, on stage 1's partial swing, stopped the clock at slow and
  cold (Design failures, dcc).
- **The converters and the midpoint.** I = (trim - Vgs)/Rs, Rs = 22.5 kohm taking about 0.4 V at
  the midpoint's I0: nearly linear, and its midpoint, vmid = Vgs + I0 Rs, sits at 0.72 to 0.91 V
  over the corners and ends, where the amplifier's outputs have room at 1.14 V.
- **The trim stage's bias.** I0 is a quarter of the saturation current of an always-on replica of
  stage 2's nmos at full gate drive (0.15 um wide, 0.13 um long): 18 uA at tt, 12 at slow and
  cold, 11 at slow and hot, 26 at fast and cold, so the trim stage's current, 10 I0, follows
  stage 2's drive over process, supply and temperature. The resistor bias it replaces, (vddk -
  Vsg)/Rb, fell to 0.64 of tt's at slow and cold, and a constant-gm cell, whose current goes as
  1/(mu R^2), would fall to about 0.57; no reference current flows in run. The replica alone
  gives slow and cold about the resistor's current: what makes the stage faster is its ratio.
  The ratio trades the stage's edges against the loop's gain: the duty moves by about 2 t_e
  dI/I0 for an edge time t_e, so the trim's gain Kt goes as 1/(ratio I0^2 Rs). 16x kept tp's
  edges with stage 2's (78 / 62 ps against 77 / 108 at slow and cold) but left the loop a gain of
  3.6 at fast and hot and one mismatch sample at slow and cold unsettled; 8x let two samples
  stop at mid trim (90 and 99 % with 40 % in); 10x with the amplifier's pair 8 um long meets every
  row and sample (Design failures, dcc). dcc holds a replica of the
  converter at 4 I0 whose voltage is vmid; with dcc_en low both trim lines are switched to it,
  so clkbuf runs at its midpoint with equal currents on both edges at every corner.
- **Detector.** ck and ckb each through two RC sections of 10 kohm and 100 fF (kit rppd and
  MIM). One 2 ns section left 3.5 mV of the clock on the control through the amplifier's
  gate-drain capacitance; two leave 0.1 to 0.9 mV (dcc bench).
- **Amplifier.** Fully differential, an NMOS pair of 12 um x 8 um in weak inversion on a 2 uA
  tail (its output conductance, 0.9 of its current a volt at 2 um, sets the gain, 38 at slow and
  cold and 21 at fast and hot at 2 um, 47 and 30 at 6 um, operating points of the pair), PMOS
  loads, common-mode feedback to vmid, integrating on 250 fF a side. Its inputs sit at
  vdd/2: raised by a pull-up in the detector they left the pair without drain-source voltage at
  fast and hot (a gain of 1 to 5).
- **Loop gain and bandwidth.** The plant's gain Kt (duty per volt of trim) spreads about five
  times over the corners and ends, -11 %/V at fast to -51 %/V at slow and cold, where the clock's
  edges are slowest and a given current moves them most; the loop's gain at low frequency is 9.6
  to 58.8 (dcc_loop bench, CI run of 4516e09; -19 to -77 %/V and 10 to 68 with the 8x
  resistor-biased stage and the 2 um pair). The crossover is set where Kt is largest: 7.2 MHz at
  slow and cold with 46.3 degrees of phase margin, falling to 3.5 MHz and 71 degrees at fast and
  hot (14 MHz and 57 degrees, 8 MHz and 79 degrees before). A 3 uA tail read 24 MHz and 32 degrees there (39 with the pair halved to 12 um, which loads the
  detector less), but in runs whose dcc supply rose with the clock's, so that Kt was read at
  -99 to -120 %/V with the midpoint still rising; a 1.5 uA one left a loop gain of 5.6 at fast
  and hot with 0.13 um hold switches, against 12 with 0.25 um ones and 2.2 uA.
- **Range and rail.** The trim's range is the span the amplifier can drive trim_p - trim_n over,
  +/-0.6 to 0.9 V (dcc bench); the loop settles within about a tenth of it. A first rail flag
  compared replicas of the converters with a tenth of their midpoint current; with the detector's
  inputs swapped (the planted fault) the amplifier's output ran to its own limit with the
  converters still at 24 to 32 % of their range, and the flag stayed low. The flag now asks
  whether the loop has lost its authority: two comparators on the detector's outputs, each pair
  with one side twice the other's width, trip when they differ by nVt ln 2 (21 to 33 mV over
  temperature, about 1 % of duty). Settled, the amplifier's gain of 11 or more leaves under
  3 mV there; with the trim at an end the uncorrected error is left. It goes to tx_logic through
  a two-flop synchroniser.

## Serialiser (architecture revision 2, design review R1, R2, R10)
Half-rate throughout, as the reference design, with the retiming written edge by edge: em a
latch of E open while ck is low, om a flop of O on ck rising, ep a latch of em open while ck
is high, op a latch of om open while ck is low; main mux a = em, b = om, post mux a = op, b = ep.
The mux is a transmission-gate mux: the first clocked-inverter mux let a data change 200 ps
before the selecting edge charge its inner stack node, which moved the edge by up to 15 ps with
the bit history (Design failures, ser5, rtm, mux2).

## Termination and pad (sec. 4)
Dropped: the T-coil. The pad-node capacitance is held instead: the extracted sst_out adds 144.2 /
120.6 / 154.4 fF a side at tt / slow / fast with the calibrated count on (pad bench, rc
extraction), and the near-end return loss is 21.4 / 21.8 / 21.0 dB at the counts the
calibration found, 11 / 13 / 9 and 10 (CI run of 0d3aafa, blocks bench, extracted), against the
14 dB limit.

## Output stage layout (layout/sst_out.tcl, layout/leg.tcl, layout/cal_rep.tcl)
sst_out and cal_rep are drawn by short Magic scripts from the kit's device generators, both from
the one leg that layout/leg.tcl draws, so that the replica carries exactly the driver's leg, via
stacks and pad end. `make layout` builds them from source (build/gds, not committed);
layout/extblock.py adds the EXTBlock that Magic leaves out of rppd. Plots:
doc/sst_out_layout.png, doc/cal_rep_layout.png.
- Floorplan: 16 legs a side in one row at an 8.8 um pitch; side n is side p mirrored about the
  gap between the two pad buses. A leg is a column: its gate pins (Metal2) on the outer edge,
  the vss bar, the NMOS, the gate bars, the PMOS, the vdd bar, the rppd, then the pad end's
  stack up to the TopMetal1 pad bus. The PMOS gate lane runs midway between two legs and the
  NMOS gate reaches its pin on a Metal3 lane. sst_out is 6247.6 um2 and cal_rep 10041 um2
  (signoff's area figures).
- Current density at the largest DC leg current (N = 1, a held bit, 1.26 V, about 1.9 mA):
  one contact on every NMOS strip (0.27 mA against 0.3), two on every PMOS strip, the rppd's
  eight head contacts (0.25 mA), via arrays of 8 to 30 cuts a level, 0.40 um source strips.
  The worst ratio to the kit's limit is 0.899 at fast, an NMOS drain contact (wiring bench).
- Wiring resistance comes from signoff's rc extraction of the block, reduced by the wiring
  bench; the supplies are TopMetal1 stripes over the rows (the vdd stripe 3.7 um wide) joined
  by straps at both ends, and each pad bus has one tap in its middle. Each leg carries 14.11
  ohm at the most (pulling down, the rppd heads' contacts included), legs within 0.49 ohm, and
  0.42 ohm of path shared by a side's legs; the 11 ohm budget a leg is open (signoff/pending).
  Calibration absorbs the wiring because the replica carries the same: the wired impedance is
  within 45..55 ohm also with every wiring resistor at 20/9 of the kit's target.
- Pad-node capacitance: the off legs' drains dominate it. On the rebalanced leg the pad node is
  144.2 / 120.6 / 154.4 fF at tt / slow / fast with the calibrated count on; at fast the devices
  give 82.9 fF, the pad nets' wiring 32.4 fF and the six off drains' wiring 35.1 fF. The
  150 fF budget is met at tt and slow and open at fast; Design failures, sst_out layout,
  records every layout and what the rest would cost.

## Channel (bench model)
Each side a 50 ohm odd-mode RLGC ladder of 8 ps sections with skin (four R-L cells) and
dielectric (three R-C branches, tan delta 0.02) loss; 25 sections (200 ps) give -6.0 dB at
1.5 GHz, 37 sections -9.0 dB. Fitting 6 dB into 200 ps makes R/(omega L) about 0.7 at 1.5 GHz,
lossier per length than most package routes, so the line's |Zc| is about 69 ohm at 1.5 GHz and
rises further at low frequency: a harder channel than a longer, gentler trace of the same loss
(reflections add to the ISI). It is the project's own model; no standard is claimed.

## Supplies
The lane has four supply pins (gearbox cells, clocking and data path, pre-drivers, SST legs) so
that the lane bench prints each part's energy against the budget (architecture, Budgets). On
chip all four are the lane's 1.2 V.

## Lane run time
The transistor lane (about 2,500 PSP transistors, 84 ns simulated) took 39 CPU minutes at tt
with a 5 ps largest step; at 43 ms a Newton iteration the step limit set most time points. The
bench now gives ngspice a 20 ps step (its largest) and leaves the edges to its error control.
On the same netlist at tt (sim lane, schematic) the two gave: eye height 520.3 mV (5 ps) and
519.8 mV (20 ps), eye width 0.844 and 0.828 UI (one step of the 64-phase scan apart), energy
6.020 and 6.032 pJ/bit, 0 errors in 127 bits both; CPU time 2225 s and 1075 s.

The driver's impedance and de-emphasis decks take a 10 ps largest step for the same reason. At
tt, Ku = Kd = 11 (direct ngspice runs of the generated decks): the impedance readings agreed with
a 2 ps run to seven digits (53 s against 16 s of CPU), and the de-emphasis levels within 0.02 mV,
0.003 dB at N = 5 (272 s against 105 s).

## Resistor-model warnings in the driver decks
The driver decks' logs (driver_zout at tt, sim driver_zout) carry one warning per rppd of
sst_out, "V(i1,c) voltage is greater than specified by vmax". The kit's rppd model sets no vmax,
so the r3_cmc default of 9.9e9 V applies: the warnings come from the first, undamped Newton
attempt at the operating point, before ngspice's dynamic gmin stepping, which then converges
(padp 0.900 V, padn 0.299 V in the same deck run as .op alone). The sst_leg bench, which starts
from a simpler point, shows none. They are read as harmless; no figure depends on them.

## Calibration (sec. 3.3): replica, comparator and search
Kept: the one-step self-calibration of the reference design, a replica of the driver's legs fed
currents in a 1:2 ratio against an off-chip 100 ohm resistor, a self-zeroing switched-capacitor
comparator and a binary search in logic. Changed:
- Two searches, pull-down then pull-up, because at 1.2 V the PMOS and NMOS move apart over the
  corners; the reference design calibrates the pull-down alone.
- A half leg (the same transistors at half width and two leg resistors in series) is on during
  the search, so the comparison trips half a count early and the search rounds to the nearest
  count. The result is the smallest count in 0..16 whose drop is below V(rcal), or 17; a result
  of 17 or below 8 sets cal_fail and the driver keeps 11 legs.
- cmp = 1 means the replica's drop exceeds V(rcal) in both modes (the count is still too small).
  Mode 1 compares vdd - V(repup) with V(rcal) through a second input capacitor that samples
  repup and then vdd, so the supply cancels. Phases are counted in ck300 cycles: phi1 16, a gap
  of 1, phi2 24, strobe 1, a gap of 1 (143 ns a decision).
- The bench currents pass through 480 um NMOS switches only while cal_on is high, so the
  replica draws nothing in run (0.04 uA at tt, 0.34 uA at slow; cal_rep deck).
- The comparator is three zeroed inverter stages on two 1 pF MIM capacitors, a copy of the last
  stage held high while zeroing, and a flop on strobe's rising edge; it is powered only while a
  phase is active. Residual trip point -0.25 mV at tt and slow, -0.75 mV at fast (a staircase
  of 0.5 mV steps), against a 2 mV budget (cal_cmp deck, make cal-tables, schematic); over the 8
  mismatch samples at tt, -0.75 to -0.25 mV in mode 1 (blocks bench, sim at tt).

The kit's rppd mismatch model draws its standard-deviation multipliers from gauss(1, 1, 1),
whose mean is one standard deviation, not zero: every mismatch sample's resistors sit about
+0.85 % above the nominal (200 rppd of the leg's size in one ngspice run: 477.4 ohm mean against
473.4 nominal). That is why all 8 mismatch samples of the first lane read at or above the nominal
impedance. Calibration follows it only by whole counts: the replica shifts with the legs, but
+0.85 % is a fifth of a count step at 11 legs, so the count stays 11 and the shift stays in the
samples' impedance (sample with seed 1, tt: 50.5 to 50.8 ohm against 50.1 to 50.2 nominal).

## Model
The link model (model/) takes this corner's transistor pulse responses of the driver at the
calibrated counts, one for each N up to the clamp, through the 6 dB and the 9 dB channels. The
PRBS7 eye by superposition is measured exactly as the lane measures its transistor waveform
(same bits, same 64-phase inner eye), and the best N is the one with the largest inner eye. At
Ku = Kd = 11 the best N through 6 dB is 1 at every corner; N = 2, the static setting of the first
lane, over-equalises (post cursor -79 mV against +75 mV at N = 0, pulse bench at tt).
