# sst-tx: a 3 Gb/s SST transmitter lane in IHP SG13G2

sst-tx is a 3 Gb/s half-rate source-series-terminated (SST) serial transmitter lane in IHP
SG13G2 1.2 V CMOS, for an ADC chiplet that streams samples to a DSP die over an organic
package. It takes 20-bit words at 150 MHz and ends at a de-emphasised differential pad whose
impedance it calibrates itself against one off-chip resistor. It ports a published 16 Gb/s SST
transmitter (the design notes say what changed and why). Its driver is one array of 16
identical SST slices a side: the number of enabled slices sets the output impedance, and of
those, N carry the inverted post-cursor, which sets the 2-tap de-emphasis
-20 lg(1 - N/Ku - N/Kd).

State: every block is on transistors or in synthesisable RTL, and the output stage sst_out is
drawn (Magic, from the kit's device generators), DRC-clean, LVS-matched and extracted back into
every bench that carries it; the other blocks are schematics. The calibration (replica cal_rep,
comparator cal_cmp, the search in tx_cal) finds the slice counts at each corner; the lane
carries PRBS7 through pads and the 6 dB channel at tt, slow and fast on the counts and
de-emphasis that the logic found; the link model (pulse responses from the transistor driver,
peak-distortion and statistical eyes) agrees with the lane's eye within 4 %; the logic goes
through the kit's stock OpenROAD flow with no violation and positive slack at its slow and fast
corners. Open: sst_out's pad-node capacitance at tt and fast, out of reach within the leg's other
budgets (Design failures, sst_out layout). signoff/pending lists every open item.

## Block diagram

```
 din[19:0] 150 MHz   hclk, register port (8 registers)      ckin_p/n 1.5 GHz (0.4 V a side, AC-coupled)
   |                   |                                           |
 [tx_logic, RTL -> kit cells, ck300 = 300 MHz]                  [clkbuf] --ck/ckb--+--> ser5 x2, rtm, mux2 x2
   tx_gearbox 20:10, tx_prbs (PRBS7/15/31), tx_regs,              |               |
   tx_seq (watchdog, sequence), tx_cal (searches), tx_slicemap    +--> [div5] --> ck300, ld
   | dq_e[4:0] dq_o[4:0]        | eu ed half mode phi1 phi2 strobe cal_on     ^ cmp
   v                            v                                             |
 [ser5 E] [ser5 O]  5:1       [cal_rep: replica leg, half leg, 3 mA sources] -> repup/repdn
   |        |                                    rcal (100 ohm, off chip) --> [cal_cmp: self-zeroing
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

"Extracted" marks a figure simulated with sst_out's extracted netlist (Magic, capacitance only)
and every other block as a schematic with estimated wire loads; "schematic" one in which no
drawn block takes part. "CI" is the CI run of commit 46f6e3c on 2026-12-20, on a clean clone
with an empty HOME (`.ci/run`, that is `make test`: the layout built from source, 366 pytest
tests passed, then `signoff run` on signoff/lane.toml), 3780 s wall. Its lane verdict: all 33
rows met, the flow's three among them; its faults check failed because one planted fault
(post_wrong_side) no longer applied to the driver file after a comment pass, so CI stopped
before signoff/sst_out.toml. The fault was remade against the new lines in 20008b5, a test now
checks that every fault applies, and on a clean clone of 20008b5 `signoff run
signoff/lane.toml --only faults` and `signoff run signoff/sst_out.toml` gave the figures in the
rows marked "check of 20008b5" (sst_out: SIGNOFF OPEN, DRC 0, LVS matched, its pad-capacitance
row open as the pending list says, its layout fault caught). The counts are those that tx_cal found in Icarus on the
replica table of the corner's cal_rep and cal_cmp decks; N is the de-emphasis that gave the
model's largest 6 dB inner eye at those counts.

| figure | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| counts found Ku / Kd, de-emphasis N | Ku, Kd in 8..16 | 11 / 11, N 1 | 12 / 12, N 1 | 10 / 10, N 0 | schematic + RTL | CI, lane bench |
| PRBS7 bit errors at the far-end pad | 0 | 0 | 0 | 0 | extracted | CI, lane bench |
| bits compared | >= 127 | 127 | 127 | 127 | extracted | CI, lane bench |
| far-end inner eye height | >= 200 mV at slow | 629.1 mV | 574.9 mV | 643.3 mV | extracted | CI, lane bench |
| far-end inner eye width | >= 0.6 UI at slow | 0.953 UI | 0.922 UI | 0.922 UI | extracted | CI, lane bench |
| model eye height, error against the lane's | <= 20 % | 635.5 mV, 1.03 % | 596.1 mV, 3.68 % | 658.9 mV, 2.43 % | model on extracted pulses | CI, lane bench |
| energy per bit at tt, all supplies and the logic | <= 10 pJ/bit | 6.45 | - | - | extracted | CI, lane bench |
| - gearbox cells (budget 0.17) | | 0.107 | | | extracted | CI, lane bench |
| - clock buffer, divider, serialisers, retiming, muxes (budget 1.0) | | 1.446 | | | extracted | CI, lane bench |
| - pre-drivers (budget 1.33) | | 1.432 | | | extracted | CI, lane bench |
| - SST legs, with the load current (budget 4.2) | | 2.670 | | | extracted | CI, lane bench |
| - rest of tx_logic in run state, calibration blocks idle | | 0.797 | | | schematic | CI, lane bench |
| energy of the data path (all but the rest of the logic) | printed | 5.65 | 4.99 | 5.80 | extracted | CI, lane bench |
| output impedance at the counts found, each side high and low | 45..55 ohm | 50.07..50.21 ohm | 52.14..52.36 ohm | 48.85..49.73 ohm | extracted | CI, blocks bench |
| the same, 8 fixed-seed mismatch samples, each calibrating itself | 45..55 ohm | 49.89..50.88 ohm | - | - | extracted | CI, blocks bench |
| differential return loss at 1.5 GHz with the pad | >= 14 dB | 21.74 dB | 21.78 dB | 21.27 dB | extracted | CI, blocks bench |
| largest de-emphasis | >= 6 dB | 20.79 dB (N = 5 of 11) | 15.50 dB (N = 5 of 12) | 13.96 dB (N = 4 of 10) | extracted | CI, blocks bench |
| largest |de-emphasis - slice-ratio value| | <= 0.5 dB | 0.034 dB | 0.060 dB | 0.020 dB | extracted | CI, blocks bench |
| model eye at the counts found, 6 dB channel: height, width | >= 200 mV, >= 0.6 UI | 635.5 mV, 0.781 UI (N 1) | 596.1 mV, 0.813 UI (N 1) | 658.9 mV, 0.750 UI (N 0) | model on extracted pulses | CI, blocks bench |
| model 1e-12 eye width, 9 dB channel (stretch) | >= 0.3 UI | 0.755 UI | 0.766 UI | 0.748 UI | model on extracted pulses | CI, blocks bench |
| sst_out pad-node capacitance, worse side, calibrated count on (open) | <= 150 fF | 151.9 fF (11 on) | 133.6 fF (12 on) | 171.6 fF (10 on) | extracted | check of 20008b5, sst_out pad bench |
| sst_out DRC errors, LVS, area | 0, match | 0, match, 5725 um2 | | | layout | check of 20008b5, sst_out.toml |
| calibrations on transistors: decisions against the replica's sign, wrong | 0 | 0 of 44 | 0 of 40 (4 within 2 mV, not judged) | 0 of 44 | schematic + RTL | CI, cal bench |
| rcal open and shorted flagged by cal_fail | both | both | both | both | schematic + RTL | CI, cal bench |
| logic bench: failed checks, calibration cases, unknown outputs after reset | 0, >= 4, 0 | 0, 9, 0 | - | - | RTL (Icarus) | CI, logic bench |
| word test: walking one, din to dm (design review R1) | 0 of 400 out of place | 0 of 400 | - | - | extracted | CI, word bench |
| lane simulation, CPU time (design review R9) | printed | 1099 s | 1000 s | 1194 s | extracted | CI, lane bench |
| logic through the stock OpenROAD flow: worst setup slack | >= 0 (5 % derate) | - | 0.354 ns (1.08 V, 125 C) | 1.709 ns (1.32 V, -40 C) | routed logic, flow's parasitics | CI, flow bench |
| the same, worst hold slack | >= 0 | - | 0.142 ns | 0.111 ns | routed logic, flow's parasitics | CI, flow bench |
| detailed-route DRC, antenna nets, unrouted nets | 0 | 0, 0, 0 | | | routed logic | CI, flow bench |
| faults planted and caught | all | sst_out: 1 of 1; lane: each of the 3 patched runs failed its row, the check's clean comparison run unfinished when this was written | | | | check of 20008b5, faults |

What the extracted output stage moved, against the schematic one with estimated wire loads: the
CI run of 8c92043, the first with the layout, against that of e35f66f, the last before it (the
analog figures of 46f6e3c equal those of 8c92043; only the logic's energy moved, by the slice
map's added registers):

| figure | tt | slow | fast |
|---|---|---|---|
| far-end inner eye height, schematic -> extracted | 629.8 -> 629.1 mV | 577.9 -> 574.9 mV | 645.0 -> 643.3 mV |
| far-end inner eye width | 0.938 -> 0.953 UI | 0.922 -> 0.922 UI | 0.922 -> 0.922 UI |
| output impedance | 50.07..50.21 -> 50.07..50.21 ohm | 52.14..52.36 -> 52.14..52.36 ohm | 48.85..49.73 -> 48.85..49.73 ohm |
| differential return loss at 1.5 GHz | 22.39 -> 21.74 dB | 22.30 -> 21.78 dB | 21.99 -> 21.27 dB |
| pad-node capacitance, worse side, 11 legs on (sst_leg bench) | 129 -> 152 fF | 135 -> 159 fF | 125 -> 147 fF |
| energy per bit at tt | 6.364 -> 6.363 pJ | | |

The extraction is capacitance only, so the output impedance cannot move; the wiring's resistance
is estimated by hand in the design notes (Output stage layout). The pad-node capacitance grew
by about 22 fF a side: each drain carries about 6 fF of wiring against the 1 fF estimated.

The budgets of the energy's parts are the architecture's; the clocking and data-path part is
over its 1.0 pJ/bit and the pre-drivers a little over theirs, while the total is within the
limit. Eye plots (extracted): doc/eye_tt.png, doc/eye_slow.png and doc/eye_fast.png; the
bathtub of the statistical eye at slow (model): doc/bathtub_slow.png; sst_out's layout:
doc/sst_out_layout.png; the channel's loss:
doc/channel_loss.png; the training trace of the calibration: doc/training_trace.png. Block
figures, the register map and the calibration are in the datasheet; the crossed corners in
Crossed corners; the design-review findings and their tests in the review table.

## Two commands (each does all of its own set-up on a fresh machine)

Run the lane at typical on transistors and print its figures (about 30 CPU minutes: the lane
deck and the logic's energy run side by side):

    make lane

Pass the tests (builds the gearbox and logic netlists and sst_out's layout from source, runs
pytest, then `signoff run` on every configuration in signoff/):

    make test

Both create `.venv` (numpy, scipy, scikit-rf, matplotlib, pytest from requirements.txt). CI is
`.ci/run`, which installs what it uses, calls `make test` and prints signoff/pending at the end;
on this machine's 8 cores it took 63 minutes (3780 s), over its 30-minute aim: the extracted
output stage made the lane and blocks benches about half as slow again, and the logic's flow
takes 11 minutes beside them (4 alone) (Design failures, CI run time).

Longer runs, outside CI, whose results are recorded: `make crossed` (every block's bench at
the crossed corners, recorded in Crossed corners), the sweeps of sweeps.mk (`make
sweep-deemphasis`, `sweep-rate`, `sweep-mismatch`, `sweep-bathtub`, recorded in Sweeps), `make
cal-tables` (the logic bench's replica tables from the transistor decks), `make training-plot`
and `make layout-plot`.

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
  bench logic.py, the measurement code measure.py; benches/gen/ generates the longer decks.
- flow/: tx_logic through the kit's stock OpenROAD flow (config.mk, the SDC, the run script and
  the routed timing at each corner); `make flow` runs it in about 5 minutes.
- layout/: sst_out's layout script (Magic, the kit's device generators), the EXTBlock step
  and the layout plot's generator.
- model/: the channel, the pulse-response eye, the statistical eye and the calibration search.
- tests/: pytest, the logic's SystemVerilog benches, tests/cases/ (written here) and
  tests/faults/ (the planted faults, each a patch).
- signoff/: lane.toml (the lane's configuration), lane.limits.toml (the specification's locked
  rows), sst_out.toml (the drawn output stage: DRC, LVS, extraction, its pad-capacitance row
  and its layout fault), pending (the open items).
- doc/: the datasheet, Design notes, Design failures, the review table, Crossed corners, plots.
