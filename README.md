# sst-tx: a 3 Gb/s SST transmitter lane in IHP SG13G2

sst-tx is a 3 Gb/s half-rate source-series-terminated (SST) serial transmitter lane in IHP
SG13G2 1.2 V CMOS, for an ADC chiplet that streams samples to a DSP die over an organic
package. It takes 20-bit words at 150 MHz and ends at a de-emphasised differential pad whose
impedance it calibrates itself against one off-chip resistor. It ports a published 16 Gb/s SST
transmitter (the design notes say what changed and why). Its driver is one array of 16
identical SST slices a side: the number of enabled slices sets the output impedance, and of
those, N carry the inverted post-cursor, which sets the 2-tap de-emphasis
-20 lg(1 - N/Ku - N/Kd).

State: every block is on transistors or in synthesisable RTL. The output stage sst_out and the
replica cal_rep are drawn (Magic, from the kit's device generators) from one leg, drawn once, so
that the replica carries exactly the driver's leg and via stacks; both are DRC-clean,
LVS-matched and extracted back into every bench that carries them; the other blocks are
schematics. The leg puts 76 % of its 548 ohm in its rppd and the rest in its transistors, which
keeps its off legs' drains and its gates small. The calibration (replica cal_rep, comparator
cal_cmp, the search in tx_cal) finds the slice counts at each corner, also with the drawn wiring's
resistance in replica and driver alike; the lane carries PRBS7 through pads and the 6 dB channel
at tt, slow and fast on the counts and de-emphasis that the logic found; the link model (pulse
responses from the transistor driver, peak-distortion and statistical eyes) agrees with the
lane's eye within 4.6 % in height and 0.05 UI in width; the logic goes through the kit's stock
OpenROAD flow with no violation and positive slack at its slow and fast corners. A duty-cycle
correction loop (dcc, the reference design's loop as a mode, control bit 2) trims clkbuf so that
the clock's two halves match: with a 40 or 60 % clock it leaves at most 0.31 % of duty error at
every corner and both ends of temperature and supply (schematic). Open: sst_out's pad-node
capacitance at fast (154.4 fF against 150) and its leg wiring (14.11 ohm against 11, counted
with the rppd heads' contacts since the wiring rows read signoff's rc extraction). signoff/pending
lists every open item.

## Block diagram

```
 din[19:0] 150 MHz   hclk, register port (8 registers)      ckin_p/n 1.5 GHz (0.4 V a side, AC-coupled)
   |                   |                                           |
 [tx_logic, RTL -> kit cells, ck300 = 300 MHz]                  [clkbuf] --ck/ckb--+--> ser5 x2, rtm, mux2 x2
   tx_gearbox 20:10, tx_prbs (PRBS7/15/31), tx_regs,           trim_p/n ^             |
   tx_seq (watchdog, sequence), tx_cal (searches), tx_slicemap     [dcc] <-ck/ckb-----+--> [div5] --> ck300, ld
   dcc_en ----------------------------------------------------->   |  rail --> tx_logic (synchroniser)
   | dq_e[4:0] dq_o[4:0]        | eu ed half mode phi1 phi2 strobe cal_on     ^ cmp
   v                            v                                             |
 [ser5 E] [ser5 O]  5:1       [cal_rep: 16 + 16 of sst_out's legs, half legs, switches] -> repup/repdn
   |        |              irc (3 mA) -> switch -> rcal (100 ohm, off chip) --> [cal_cmp: self-zeroing
 [rtm: em = latch(E, ck low), om = flop(O, ck rise), ep = latch(em, ck high), op = latch(om, ck low)]   switched-capacitor comparator]
   |                                   |
 [mux2 main a=em b=om] -> dm/dmb     [mux2 post a=op b=ep] -> dp/dpb  (dp = dm one UI earlier)
   |                                   |
 [predrv x32: per slice off / main / inverted post; en_up, en_dn, sel from tx_slicemap]
   |
 [sst_out: 16 legs a side, each PMOS + NMOS + rppd (550 ohm at tt)] -> padp/padn
   |
 bench: 200 fF pad -> 6 dB (or 9 dB) RLGC channel -> 200 fF pad -> 100 ohm receiver
```

## Results

"Extracted" marks a figure simulated with the extracted netlists of the drawn blocks (sst_out
and cal_rep; Magic, capacitance only in signoff/lane.toml, with the wiring's resistance too in
signoff/sst_out.toml and signoff/cal_rep.toml) and every other block as a schematic with
estimated wire loads. "CI" is the CI run of commit 0d3aafa on 2026-12-22, on a clean clone with
an empty HOME (`.ci/run`, that is `make test`: both layouts built from source, 658 pytest tests
passed, then `signoff run` on signoff/cal_rep.toml, signoff/lane.toml and signoff/sst_out.toml),
2447 s wall and 14563 CPU s on 8 cores, with `make crossed` running beside it on two of them,
for every figure that the dcc change of 23 December left alone; the CI run of 4516e09 on
2026-12-23 (clean clone, empty HOME, 709 pytest tests on one core, 2540 s wall and 17527 CPU s on
8 cores) for the dcc, clkbuf, lane-eye and energy figures, which it moved (Sweeps, The replica
bias). Its verdicts: cal_rep SIGNOFF PASS (its fault caught);
lane SIGNOFF PASS, 43 of 43 rows met and 5 of 5 faults caught; sst_out SIGNOFF OPEN, every row
met but the two pending ones, the pad capacitance at fast and the leg wiring. The wiring rows
are reduced by benches/wiring.py from the rc netlist that signoff extracts from the drawn
sst_out, at the kit's target figures (their 20/9 figures are the same times 20/9). Signoff
gives no current-density figure, so the electromigration rows of sst_out and cal_rep come from
the project's own script, which reads the GDS with klayout.db and spreads each leg's simulated
DC current over the drawn wires and cuts. The kit gives its current-density limits for 11 years
at 105 C with no derating, so the IP's 125 C end is not covered by them.
The counts are those that tx_cal found in Icarus on the replica table of the corner's cal_rep
and cal_cmp decks; N is the de-emphasis that gave the model's largest 6 dB inner eye at those
counts.

| figure | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| counts found Ku / Kd, de-emphasis N | Ku, Kd in 8..16 | 11 / 11, N 1 | 13 / 13, N 1 | 9 / 10, N 0 | extracted + RTL | CI, lane bench |
| counts found Ku / Kd in the mismatch samples (tt) and at the crossed corners | 8..16 | 11 / 11 in all 8 samples | slow_cold 12 / 12, tt_wcs 12 / 12 | fast_hot 10 / 11, tt_bcs 10 / 10 | extracted + RTL | CI, blocks bench; make crossed on 7e7c267 (Crossed corners) |
| PRBS7 bit errors at the far-end pad | 0 | 0 | 0 | 0 | extracted | CI, lane bench |
| bits compared | >= 127 | 127 | 127 | 127 | extracted | CI, lane bench |
| far-end inner eye height | >= 200 mV at slow | 632.5 mV | 579.9 mV | 643.2 mV | extracted | CI, lane bench |
| far-end inner eye width | >= 0.6 UI at slow | 0.953 UI | 0.906 UI | 0.922 UI | extracted | CI, lane bench |
| model eye height, error against the lane's | <= 20 % | 641.8 mV, 1.47 % | 602.9 mV, 3.96 % | 655.5 mV, 1.91 % | model on extracted pulses | CI, lane bench |
| model eye width beside the lane's | printed | 0.953 UI | 0.953 UI | 0.906 UI | model on extracted pulses | CI, lane bench |
| energy per bit at tt (parts below) | <= 10 pJ/bit | 5.99 | - | - | extracted | CI, lane bench |
| - gearbox cells (budget 0.17) | | 0.107 | | | extracted | CI, lane bench |
| - clock buffer (with its trim stage), divider, serialisers, retiming, muxes (budget 1.0) | | 1.526 | | | extracted | CI, lane bench |
| - pre-drivers (budget 1.33) | | 0.958 | | | extracted | CI, lane bench |
| - SST legs, with the load current (budget 4.2) | | 2.512 | | | extracted | CI, lane bench |
| - dcc, on (budget 0.15) | | 0.066 | 0.040 | 0.102 | schematic | CI, lane bench |
| - rest of tx_logic in run state, calibration blocks idle | | 0.813 | | | schematic + extracted cal_rep | CI, lane bench |
| energy of the data path (all but the rest of the logic) | printed | 5.17 | 4.56 | 5.29 | extracted | CI, lane bench |
| output impedance at the counts found at that corner's own temperature and supply, each side high and low | 45..55 ohm | 50.46..51.04 ohm | 50.43..52.74 ohm | 48.78..52.35 ohm | extracted | CI, blocks bench |
| the same, 8 fixed-seed mismatch samples, each calibrating itself | 45..55 ohm | 50.42..51.33 ohm | - | - | extracted | CI, blocks bench |
| output impedance over the pad's voltage, driving high at VDD/4, VDD/2, 3 VDD/4 (either side) | printed | 56.1, 52.5, 50.5 ohm | 60.9, 54.0, 50.5 ohm | 55.2, 53.5, 52.3 ohm | extracted | CI, blocks bench |
| the same, driving low | printed | 51.1, 56.1, 69.0 ohm | 52.7, 64.4, 100.5 ohm | 48.9, 51.6, 57.1 ohm | extracted | CI, blocks bench |
| output impedance with the drawn wiring's resistance in replica and driver | 45..55 ohm | 51.71..52.49 ohm (Ku = Kd = 11) | 51.55..54.05 ohm (13 / 13) | 48.37..50.35 ohm (10 / 10) | extracted with resistance | CI, wired bench of sst_out.toml |
| the same, every wiring resistor x 20/9 (above the kit's maximum) | 45..55 ohm | 49.08..49.94 ohm (12 / 12) | 49.31..51.71 ohm (14 / 14) | 50.40..52.60 ohm (10 / 10) | extracted with resistance | CI, wired bench |
| wired bench's ngspice CPU, both levels (design review R29) | printed; time-out 13 minutes | 136 s | 134 s | 154 s | extracted with resistance | CI, wired bench |
| driver less replica at the counts found, largest | <= 1 ohm | 0.091 ohm | 0.098 ohm | 0.085 ohm | extracted with resistance | CI, wired bench |
| differential return loss at 1.5 GHz with the pad | >= 14 dB | 21.40 dB | 21.77 dB | 20.95 dB | extracted | CI, blocks bench |
| largest de-emphasis | >= 6 dB | 20.69 dB (N = 5 of 11) | 21.99 dB (N = 6 of 13) | 16.07 dB (N = 4, Ku 9) | extracted | CI, blocks bench |
| largest |de-emphasis - slice-ratio value| | <= 0.5 dB | 0.140 dB | 0.289 dB | 0.092 dB | extracted | CI, blocks bench |
| model eye at the counts found, 6 dB channel: height, width | >= 200 mV, >= 0.6 UI | 641.8 mV, 0.953 UI (N 1) | 602.9 mV, 0.953 UI (N 1) | 655.5 mV, 0.906 UI (N 0) | model on extracted pulses | CI, blocks bench |
| model 1e-12 eye width, 9 dB channel (stretch; bathtub centred on the eye) | >= 0.3 UI | 0.771 UI (N 1) | 0.774 UI (N 2) | 0.793 UI (N 1) | model on extracted pulses | CI, blocks bench |
| model PRBS7 eye width beside it, 9 dB channel | printed | 0.906 UI | 0.953 UI | 0.906 UI | model on extracted pulses | CI, blocks bench |
| leg wiring, largest (open); spread between legs; common path (sst_out) | <= 11, 1, 0.5 ohm | 14.11, 0.49, 0.42 ohm (31.36, 1.10, 0.93 at 20/9) | the same | the same | signoff's rc extraction, reduced by benches/wiring.py | CI, wiring bench of sst_out.toml |
| electromigration, worst ratio to the kit's limit (sst_out; post leg current) | <= 1 | 0.774 (post leg 1.69 mA) | 0.631 (1.43 mA) | 0.899 (1.99 mA) | drawn geometry at the simulated currents (project's script) | CI, wiring bench |
| electromigration, worst ratio (cal_rep: 6 mA and 3 mA paths) | <= 1 | 0.338 | 0.338 | 0.339 | drawn geometry (project's script) | CI, cal_rep.toml |
| sst_out pad-node capacitance, worse side, calibrated count on (open at fast) | <= 150 fF | 144.2 fF (11 on) | 120.6 fF (13 on) | 154.4 fF (10 on) | extracted with resistance | CI, pad bench of sst_out.toml |
| sst_out, cal_rep: DRC errors, LVS, area | 0, match | 0, match (both); sst_out 6248 um2, cal_rep 10041 um2 | | | layout | CI, sst_out.toml, cal_rep.toml |
| calibrations on transistors: decisions against the replica's sign, wrong | 0 | 0 of 44 | 0 of 42 | 0 of 44 | extracted + RTL | CI, cal bench |
| rcal open and shorted flagged by cal_fail | both | both | both | both | extracted + RTL | CI, cal bench |
| current into rcal in run state, after calibration | <= 10 uA | 0.005 uA | 0.041 uA | 0.001 uA | extracted | CI, cal bench |
| replica's run state after calibration: largest of its supply and the bench pins ical_up, ical_dn, irc (design review R25) | <= 10 uA | 0.062 uA | 0.132 uA | 0.038 uA | extracted | CI, cal bench |
| cal_rep with cal_on low: largest of its supply and bench pins; rcal current | <= 10 uA each | 0.033 uA, 0.005 uA | 0.253 uA, 0.040 uA | 0.021 uA, 0.001 uA | extracted with resistance | CI, cal_rep.toml |
| dcc: residual duty error of ck - ckb with 40 and 60 % in, over the 20 periods after dcc_en + 200 ns, worst of both ends of temperature and supply | <= 0.5 % | 0.095 % | 0.108 % | 0.227 % | schematic | CI, dcc bench |
| dcc: the same residual at tt's own temperature and supply | <= 0.5 % | 0.087 % | - | - | schematic | CI, dcc bench |
| dcc: the same, 8 fixed-seed mismatch samples at ss, -40 C, 1.14 V (design review R30) | <= 0.5 % | 0.080..0.221 % (make dcc-samples, tt's own) | 0.043..0.438 % | - | schematic | CI, dcc bench |
| dcc: settling from dcc_en, worst of both ends; the samples | <= 200 ns | 56 ns; 27..59 ns | 119 ns; 120..193 ns | 72 ns | schematic | CI, dcc bench |
| dcc: trim's headroom to the nearer end of its range, worst of both ends; the samples | >= 5 % | 45.7 %; 40.7 % | 40.6 %; 29.3 % | 35.7 % | schematic | CI, dcc bench |
| dcc: clkbuf's duty at mid trim with 40 / 60 % in at -40 C, 1.14 V (own at tt); the samples with 40 % | printed | 50.3 / 49.7 % | 59.2 / 40.8 %; 56.7..72.4 % | 49.8 / 50.2 % | schematic | CI, dcc bench |
| dcc: slowest 20-80 % edge at mid trim, stage 2 and trim stage, over the ends | printed | 47..65, 77..100 ps | 60..109, 99..129 ps | 36..46, 64..82 ps | schematic | CI, dcc bench |
| dcc: overshoot past 50 % after dcc_en, worst of the ends; the samples | printed | 0.44 %; - | 0.76 %; 0.84..1.93 % | 0.22 % | schematic | CI, dcc bench |
| dcc: 1.5 GHz ripple on the control, worst of the ends (open: dcc:ripple) | <= 1 mV | 1.27 mV | 0.68 mV | 2.12 mV | schematic | CI, dcc bench |
| dcc: supply current, dcc on, over the ends | <= 0.45 mW | 138..196 uA | 105..151 uA | 171..243 uA | schematic | CI, dcc bench |
| dcc: phase margin of the opened loop, both ends of temperature and supply | >= 45 degrees | - | 46.3..60.5 degrees | 51.0..71.0 degrees | schematic | CI, dcc_loop bench |
| logic bench: failed checks, calibration cases, unknown outputs after reset | 0, >= 4, 0 | 0 of 80430, 9 (32 cases, 8 of them dcc's), 0 | - | - | RTL (Icarus) | CI, logic bench |
| word test: walking one, din to dm (design review R1) | 0 of 400 out of place | 0 of 400 | - | - | extracted | CI, word bench |
| lane simulation, CPU time (design review R9) | printed | 549 s | 465 s | 619 s | extracted | CI, lane bench |
| dcc's short run before the lane deck, CPU time | printed | 38 s | 36 s | 42 s | schematic | CI, lane bench |
| CPU of CI and of its longest bench (design review R19) | 3 CPU hours; 100 minutes on 2 cores, 30 on 8 | 292 CPU minutes, 2540 s wall on 8 cores (CI run of 4516e09); the lane bench at tt 1634 CPU s | - | - | | CI (.ci/run's last lines) |
| logic through the stock OpenROAD flow: worst setup slack | >= 0 (5 % derate) | - | 0.259 ns (1.08 V, 125 C) | 1.676 ns (1.32 V, -40 C) | routed logic, flow's parasitics | CI, flow bench |
| the same, worst hold slack | >= 0 | - | 0.305 ns | 0.100 ns | routed logic, flow's parasitics | CI, flow bench |
| detailed-route DRC, antenna nets, unrouted nets | 0 | 0, 0, 0 | | | routed logic | CI, flow bench |
| faults planted and caught | all | lane: 5 of 5 (post_wrong_side, cal_cmp_mode1_swapped, tx_cal_wrong_way, dcc_rail_ignored, dcc_detector_swapped); sst_out: 1 of 1 (strap_missing); cal_rep: 1 of 1 (switch_dn_on) | | | | CI, faults |

What the rebalanced leg moved, against the leg with 86 % in its rppd (the CI run of 49b1ca5):

| figure | tt | slow | fast |
|---|---|---|---|
| counts found Ku / Kd | 11 / 11 -> 11 / 11 | 13 / 13 -> 13 / 13 | 10 / 10 -> 9 / 10 |
| far-end inner eye height | 628.2 -> 632.2 mV | 583.2 -> 576.4 mV | 646.3 -> 641.9 mV |
| far-end inner eye width | 0.953 -> 0.938 UI | 0.891 -> 0.891 UI | 0.922 -> 0.922 UI |
| output impedance (capacitance-only extraction) | 50.12..50.28 -> 50.46..51.04 ohm | 48.76..49.39 -> 50.43..52.74 ohm | 48.00..49.08 -> 48.78..52.35 ohm |
| largest de-emphasis error | 0.039 -> 0.140 dB | 0.068 -> 0.289 dB | 0.022 -> 0.092 dB |
| differential return loss at 1.5 GHz | 20.59 -> 21.40 dB | 21.66 -> 21.77 dB | 20.10 -> 20.95 dB |
| pad-node capacitance at the calibrated count | 186.9 -> 144.2 fF | 139.2 -> 120.6 fF | 208.6 -> 154.4 fF |
| energy per bit at tt, pre-drivers' part | 6.61 -> 5.96, 1.387 -> 0.958 pJ | | |

The transistors now carry 24 % of the leg, so the leg is less linear: driving low, each side's
impedance rises from 51 ohm at VDD/4 (its operating point) to 69 ohm at 3 VDD/4 at tt and to 100
ohm at slow, and the de-emphasis error grows to 0.29 dB at slow, inside its 0.5 dB. The pad node
falls by 19 to 54 fF and the pre-drivers' energy by a third; the Design notes (Driver) give the
trade against the rppd's share.

The energy counts every supply of the IP in run state, through the compared bits: the gearbox's
cells, the clock buffer and data path, the pre-drivers, the legs with their share of the load's
current, and the rest of tx_logic (its cells and clock tree, simulated for 16 ck300 cycles)
with the calibration blocks idle. No reference current flows in run state: cal_rep switches the
bench's 6 mA currents and the 3 mA into rcal off with cal_on (0.005 uA into rcal at tt, above).
It leaves out the bench's own bias references (the mirrors' 1 mA diode currents of
benches/cal_sources.sp), which lie outside the IP, and the channel and receiver. The budgets of
the parts are the architecture's; the clocking and data-path part is over its 1.0 pJ/bit, the
pre-drivers are within theirs since the leg's rebalance, and the total is within the limit. Eye plots (extracted):
doc/eye_tt.png, doc/eye_slow.png and doc/eye_fast.png (`make eye-plots` on the lane records of
the CI run of 95855e6, whose eyes the CI run of 606a2e9 repeated to the digit); the bathtub of
the statistical eye at slow (model): doc/bathtub_slow.png (`make bathtub-plot`); the layouts:
doc/sst_out_layout.png and doc/cal_rep_layout.png (`make layout-plot`); the channel's loss:
doc/channel_loss.png (`make plots`); the training trace of the calibration:
doc/training_trace.png (`make training-plot`). Each plot's footer names its generator and run.
Block figures, the register map and the calibration are in the datasheet; the crossed corners in
Crossed corners; the design-review findings and their tests in the review table.

## Two commands (each does all of its own set-up on a fresh machine)

Run the lane at typical on transistors and print its figures (about 27 CPU minutes: the
replica and the pulse decks, then the lane deck, 9 CPU minutes, and beside them the logic's
energy, 14; lane bench at tt in the CI run of 0d3aafa):

    make lane

Pass the tests (builds the gearbox and logic netlists and sst_out's layout from source, runs
pytest, then `signoff run` on every configuration in signoff/):

    make test

Both create `.venv` (numpy, scipy, scikit-rf, matplotlib, pytest and klayout from
requirements.txt). CI is `.ci/run`, which installs what it uses, calls `make test` and prints
signoff/pending at the end; its last lines are its total CPU and wall time. On this machine's 8
cores it took 42 minutes (CI run of 4516e09: 2540 s wall, 292 CPU minutes, the dcc bench's 200 ns
window and its 8 mismatch samples added; 36 minutes and 239 CPU minutes in that of bb2e992 before
them), against 40 minutes
and 260 CPU minutes in the CI run of 49b1ca5, with dcc's sweeps beside it, and 96 minutes before
the benches were trimmed (CI run of 95855e6). Under `taskset -c 0,1` (2 cores) commit 1c029a4,
before dcc, passed alike in 91 minutes (5465 s wall, 9565 CPU s); the present tree has not been
run on 2 cores. The 8-core run is still over its 30-minute aim, and its CPU over the budget of 3
CPU hours (signoff/pending; Benches, CPU).

Longer runs, outside CI, whose results are recorded: `make crossed` (every block's bench at
the crossed corners, recorded in Crossed corners), the sweeps of sweeps.mk (`make
sweep-deemphasis`, `sweep-rate`, `sweep-mismatch`, `sweep-bathtub`, recorded in Sweeps), `make
cal-tables` (the logic bench's replica tables from the transistor decks), `make leaf-figures`
(the clkbuf, predrv and sst_leg decks at every corner, whose figures the datasheet quotes and no
row reads), `make leg-share` (the leg's trade against its rppd's share, recorded in Design notes), `make dcc-sweep`, `dcc-start`, `dcc-span` and `dcc-plot` (the dcc loop at 45, 50 and
55 % in, also at the crossed corners, from both extremes of its control, its trim's span, and the
settling plot; recorded in Sweeps), `make lane-duty` (the lane at slow with a 45 % clock, dcc on
and off; recorded in Benches), and the plots' targets.

## Tools the project needs
- `signoff`, the machine's tested sign-off command (`signoff help`): it runs the benches at
  every corner and judges every row of the specification. Only a last line of `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Yosys (with
  read_slang), Icarus Verilog 13, Magic 8.3, OpenROAD with OpenROAD-flow-scripts under
  `$FLOW_HOME` (default /opt/orfs/flow), GNU make, Python 3.11, and a Python with KLayout's
  module as `$PYTHON_EXE` (default /opt/eda/bin/python3) for the layout build.

## Layout of the repository
- spice/: one block a file (clkbuf, div5, ser5, rtm, mux2, predrv, sst_out, cal_rep, cal_cmp),
  the levels above them (tx_driver.sp, tx_lane.sp) and the gearbox's generated cell netlist
  (tx_gearbox.sp).
- rtl/: tx_logic and its blocks (gearbox, PRBS, registers, sequencer, calibration search, slice
  map, synchronisers) and their synthesis.
- benches/: the leaf benches, the calibration decks, the driver's near-end decks (generated by
  driver_decks.py), the lane and word decks, the channel, the bench script lane.py, the logic
  bench logic.py, the measurement code measure.py, the drawn wiring's resistance from signoff's
  rc netlist and its current density from the GDS (wiring.py) and the calibration with that wiring
  (wired.py); benches/gen/ generates the longer decks.
- flow/: tx_logic through the kit's stock OpenROAD flow (config.mk, the SDC, the run script and
  the routed timing at each corner); `make flow` runs it in about 5 minutes.
- layout/: the leg drawn once (leg.tcl), the layout scripts of sst_out and cal_rep that place it
  (Magic, the kit's device generators), the EXTBlock step and the layout plots' generator.
- model/: the channel, the pulse-response eye, the statistical eye and the calibration search.
- tests/: pytest, the logic's SystemVerilog benches, tests/cases/ (written here) and
  tests/faults/ (the planted faults, each a patch).
- signoff/: lane.toml (the lane's configuration), lane.limits.toml (the specification's locked
  rows), sst_out.toml (the drawn output stage: DRC, LVS, rc extraction, its pad-capacitance,
  wiring, electromigration and wired-impedance rows, its layout fault), cal_rep.toml (the
  drawn replica: DRC, LVS, its run-state currents and electromigration), pending (the open
  items).
- doc/: the datasheet, Design notes, Design failures, the review table, Crossed corners, plots.
