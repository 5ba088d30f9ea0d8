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
- Leg: rppd w = 1 um, l = 1.57 um (473 ohm at tt, of which 70 ohm are the two contact heads),
  NMOS 9.6 um (8 fingers), PMOS 26.4 um (12 fingers), 550 ohm a leg at tt with 86 % in the
  rppd (sst_leg bench, tt). The 1 um rppd is the one the replica copies, so its width error
  cancels in calibration; a wider one adds about 0.7 fF a leg on the pad.
- Counts the calibration needs (sst_leg bench, leg resistance / 50 ohm): 11.0 at tt, 12.4
  at slow, 9.8 at fast; the search finds 11, 12 and 10 (blocks bench). The architecture
  estimated about 14 at slow and 9 at fast; the rppd carries more of the leg here (86 % at tt),
  so the counts spread less. All stay inside 8..16.
- Pre-driver: d = sel ? !post : main by two equal tri-state inverters (m and pb), then NOR2 and
  NAND2 with the enables, then inverters of 10/5 um (pg) and 4.8/2.4 um (ng); main/post skew
  0.5 ps (predrv bench).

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
- **The converters and the midpoint.** I = (trim - Vgs)/Rs, Rs = 22.5 kohm taking 0.45 V at the
  midpoint's 20 uA: nearly linear, and its midpoint, vmid = Vgs + I0 Rs, sits near 0.75 V at
  every corner, where the amplifier's outputs have room at 1.14 V. dcc holds a replica of the
  converter at 4 I0 whose voltage is vmid; with dcc_en low both trim lines are switched to it,
  so clkbuf runs at its midpoint with equal currents on both edges at every corner.
- **Detector.** ck and ckb each through two RC sections of 10 kohm and 100 fF (kit rppd and
  MIM). One 2 ns section left 3.5 mV of the clock on the control through the amplifier's
  gate-drain capacitance; two leave 0.1 to 0.9 mV (dcc bench).
- **Amplifier.** Fully differential, an NMOS pair of 12 um x 2 um in weak inversion on a 2.2 uA
  tail, PMOS loads, common-mode feedback to vmid, integrating on 250 fF a side. Its inputs sit at
  vdd/2: raised by a pull-up in the detector they left the pair without drain-source voltage at
  fast and hot (a gain of 1 to 5).
- **Loop gain and bandwidth.** The plant's gain Kt (duty per volt of trim) spreads four times
  over the corners and ends, -19 %/V at fast and hot to -77 %/V at slow and cold, where the
  clock's edges are slowest and a given current moves them most; the loop's gain at low
  frequency is 10 to 68 (dcc_loop bench). The crossover is set where Kt is largest: 14 MHz at
  slow and cold with 57 degrees of phase margin, falling to 8 MHz and 79 degrees at fast and hot.
  A 3 uA tail read 24 MHz and 32 degrees there (39 with the pair halved to 12 um, which loads the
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
Dropped: the T-coil. The pad-node capacitance is held instead: the extracted sst_out adds 147
to 159 fF a side with 11 legs on (sst_leg bench), and the near-end return loss is 21.7 / 21.8 /
21.3 dB at tt / slow / fast at the counts the calibration found, 11 / 12 / 10 (CI run of
8c92043, blocks bench, extracted), against the 14 dB limit.

## Output stage layout (layout/sst_out.tcl)
sst_out is drawn by one Magic script from the kit's device generators; `make layout` builds it
from source (build/gds, not committed) and layout/extblock.py adds the EXTBlock that Magic
leaves out of rppd. Plot: doc/sst_out_layout.png.
- Floorplan: 16 legs a side in one row at an 8.8 um pitch (the PMOS in its ntap ring is
  8.06 um wide, neighbouring nwells 0.74 um apart). A leg is a column: the NMOS in its ptap
  ring at the bottom, the PMOS in its ntap ring above, the rppd above that, then the pad bus.
  Side n is side p mirrored about the gap between the two buses, so both sides carry the same
  wiring. The block is 146.8 x 39.0 um, 5725 um2 (signoff's area figure).
- Matching: the 32 legs are one generated NMOS, one PMOS and one rppd placed 32 times in one
  orientation with the same wiring, so legs differ only by their place along the row and the
  two row ends. The rppd has the replica's size (1 x 1.57 um), so the replica's and the legs'
  resistors share their systematic width error; cal_rep itself is not drawn.
- Wiring: each source strip reaches Metal2 at one end of its finger and each drain strip at
  the other, so no source and drain pieces of Metal2 run side by side; Metal3 bars join them
  (a vss and a vdd bar along each row, a drain bar on each device); a Metal4 strap joins the
  two drain bars to the rppd's lower head, and the upper head rises through Via2 to Via4 to
  the Metal5 pad bus (1.5 by 133 um). The supplies are TopMetal1 stripes of 1.8 um over the
  rows (vss over the NMOS, vdd over the PMOS), fed down to the bars at every ring tap and
  joined by the straps at the left (vss) and right (vdd) edges that carry the pins. Gate pins
  are Metal2 at the outer edge beside their leg (side p at the bottom, side n at the top).
- Resistance is not extracted (signoff extracts capacitance only). By hand from the kit's
  sheet resistances: the pad bus is 7.8 ohm end to end, about 0.7 ohm in series with a side's
  50 ohm if the pad joins the bus at its middle and the on legs spread along it; the supply
  stripes 1.6 ohm end to end. Electromigration is not checked; the pad bus carries up to about
  6 mA, reversing with the data.
- Pad-node capacitance: the off legs' drain junctions dominate it, and each drain adds about
  6 fF of wiring on the extracted layout against the 1 fF the schematic had estimated. The
  150 fF budget a side is met at slow, missed by 2 fF at tt and by 22 fF at fast (six legs
  off); Design failures, sst_out layout, records the three layouts and why the rest is out of
  reach within the leg's other budgets.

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
