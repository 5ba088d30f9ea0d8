# sst-tx datasheet (preliminary)

A 3 Gb/s half-rate source-series-terminated transmitter lane in IHP SG13G2 1.2 V CMOS: 20-bit
words at 150 MHz in, a calibrated, de-emphasised differential pad out. Every figure names its
bench and its source: "extracted" where the output stage sst_out is its extracted layout (the
other blocks schematics with estimated wire loads), "schematic" where no drawn block takes part,
RTL for the logic in Icarus. "CI" is the CI run of commit 8c92043 on 2026-12-20 that the
README's results table names, "sim" one bench at one corner with
`signoff sim signoff/lane.toml BENCH --corner C`.

## Pins

Analog part (spice/tx_lane.sp with cal_rep and cal_cmp beside it):

| pin | dir | what |
|---|---|---|
| ckin_p, ckin_n | in | differential 1.5 GHz half-rate clock, AC-coupled inside (0.4 V peak-to-peak a side in the benches) |
| padp, padn | out | differential pad, 50 ohm a side at the calibrated counts |
| rcal | analog | off-chip 100 ohm 1 % resistor to vss, fed the bench's 3 mA; its drop is the calibration's reference |
| ical_up, ical_dn | analog | 6 mA bench currents into the pull-up replica and out of the pull-down replica (sources whose compliance ends at the rail), switched in cal_rep while cal_on is high |
| vddd, vddc, vddp, vddtx | supply | 1.2 V: logic cells; clock buffer, divider, serialisers, retiming and muxes; pre-drivers; SST legs |
| vss | supply | ground |

Logic (rtl/tx_logic.sv, synthesised to the kit's standard cells):

| pin | dir | clock | what |
|---|---|---|---|
| din[19:0] | in | wclk | sample word, captured on wclk's rising edge; bit 0 leaves first |
| wclk | out | | 150 MHz word clock (ck300 / 2) |
| rstn | in | async | reset: asserts at once, releases through a synchroniser in each clock domain |
| hclk | in | | host clock, 25 to 100 MHz; registers and watchdog |
| reg_write, reg_address[2:0], reg_write_data[7:0], reg_read_data[7:0] | in/out | hclk | register port |
| ck300 | in | | 300 MHz from div5 |
| dq_e[4:0], dq_o[4:0] | out | ck300 | even and odd 5-bit halves of the word, to the two ser5 |
| en_up[15:0], en_dn[15:0], sel[15:0] | out | ck300 | slice controls: thermometer enables from leg 0, post-slice select |
| eu[15:0], ed[15:0], half, mode, cal_on, phi1, phi2, strobe | out | ck300 | replica counts and the comparator's phases |
| cmp | in | ck300 | comparator decision, taken through two flops |

## Register map (hclk)

| address | name | bits | reset | what |
|---|---|---|---|---|
| 0 | control | [0] start, [1] override | 0 | start runs the bring-up; override skips calibration and applies registers 3 and 4 |
| 1 | prbs | [1:0] | 0 | 0 din, 1 PRBS7 (x^7 + x^6 + 1), 2 PRBS15, 3 PRBS31, in place of din |
| 2 | n_post | [2:0] | 0 | de-emphasis N requested; clamped every cycle to floor((min(Ku, Kd) - 1) / 2) |
| 3 | override_up | [4:0] | 0 | Ku under override |
| 4 | override_down | [4:0] | 0 | Kd under override |
| 5 | status | [0] cal_done, [1] cal_fail, [2] n_clamped, [3] running, [4] failed, [7:5] step | 0 | step of a failure: 1 clock, 2 pull-down search, 3 pull-up search, 4 de-emphasis |
| 6 | found_up | [4:0] | 0 | Ku found (17: no count reached 50 ohm) |
| 7 | found_down | [4:0] | 0 | Kd found |

Status and found counts read 0 until the ck300 side has sent its first value; with no ck300 the
watchdog alone writes status failed, step 1.

## Bring-up sequence

1. Reset: the driver holds 11 legs a side, N = 0.
2. Clock seen: 4 edges of ck300 / 32 seen from hclk; a watchdog of 256 hclk cycles (2.56 us at
   100 MHz, 10.24 us at 25 MHz) ends in FAIL, step 1, if none come.
3. Pull-down search, then pull-up search (tx_cal), with cal_on high: each decision is phi1 16
   ck300 cycles (the comparator zeroes on V(rcal)), a gap of 1, phi2 24 (it samples the replica's
   drop), strobe 1 and a gap of 1, 143 ns in all; a binary search over 0..17 takes 5 decisions.
   The result is the smallest count whose replica drop is below V(rcal) (a half leg on during
   the search rounds it to the nearest count); 17 or a count below 8 sets cal_fail, and the
   driver keeps 11 legs. Each step times out after 2400 ck300 cycles (8 us) into FAIL.
4. De-emphasis: the requested N, clamped, applied on the counts found; then RUN.

cmp = 1 means the replica's drop exceeds V(rcal) (the count is still too small), in both modes.

## Calibration accuracy

The search ends on whole counts, so the impedance after calibration sits within half a count
step of 50 ohm plus the comparator's offset and the replica's match to the legs (CI, blocks and
cal benches; schematic with the search in Icarus):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| V(rcal), 3 mA into 100 ohm | 299.9 mV | 299.9 mV | 300.0 mV | |
| comparator trip point, mode 0 / mode 1 (staircase of 0.5 mV steps) | -0.25 / -0.25 mV | -0.25 / -0.25 mV | -0.75 / -0.75 mV | within 2 mV |
| counts found, Kd / Ku | 11 / 11 | 12 / 12 | 10 / 10 | 8..16 |
| output impedance at those counts, each side high and low | 50.07..50.21 ohm | 52.14..52.36 ohm | 48.85..49.73 ohm | 45..55 ohm |
| 8 mismatch samples, each calibrating itself (seeds 1..8) | 50.08..50.89 ohm, all at 11 / 11 | - | - | 45..55 ohm |
| rcal 120 / 80 ohm: counts found | 9 / 14 | 10 / 16 | 8 / 12 | |
| rcal open, shorted (1 ohm) | cal_fail, 11 legs | cal_fail, 11 legs | cal_fail, 11 legs | flagged |
| decisions of cal_cmp on cal_rep against the replica's sign, wrong | 0 of 44 | 0 of 40 (4 within 2 mV, not judged) | 0 of 44 | 0 |

The mismatch samples read 0.1 to 0.7 ohm above the nominal: the kit's rppd mismatch model draws
its multipliers with a mean of one standard deviation (design notes, Calibration), a fifth of a
count step at 11 legs, which whole counts do not take up. The crossed corners are in Crossed corners.

## Blocks and their figures

From the CI run's blocks bench (leaf decks; each block loaded by its next stage, the lane's
clock through 50 ohm; sst_out's rows extracted, the rest schematic), and at the crossed corners
from make crossed before the layout (Crossed corners, Runs; schematic throughout):

| block | figure | tt | slow | fast | slow_cold | fast_hot | budget |
|---|---|---|---|---|---|---|---|
| clkbuf | delay | 264 ps | 363 ps | 182 ps | 422 ps | 210 ps | printed |
| clkbuf | ck/ckb skew | 2.5 ps | 3.1 ps | 1.1 ps | 5.5 ps | 0.03 ps | <= 10 ps |
| clkbuf | duty error (50 % in) | 0.38 % | 0.47 % | 0.16 % | 1.47 % | 0.003 % | <= 3 % |
| clkbuf | duty error (45/55 % in) | 1.1 % | 2.2 % | 0.4 % | 8.2 % | 0.7 % | printed |
| clkbuf | 20-80 % edge into the clock load | 36 ps | 50 ps | 27 ps | 45 ps | 36 ps | <= 80 ps |
| div5 | clock-to-q, tightest flop | 186 ps | 260 ps | 134 ps | 226 ps | 169 ps | |
| div5 | window margin (row div5_window) | 358 ps | 244 ps | 440 ps | 277 ps | 396 ps | >= 216.7 ps |
| div5 | ld delay after ck300 rise | 1.94 ns | 1.92 ns | 1.96 ns | 1.94 ns | 1.94 ns | 2 ns (3 ck) |
| ser5 | clock-to-q, set-up through sh | 104, 197 ps | 147, 283 ps | 75, 140 ps | 140, 294 ps | 96, 189 ps | |
| ser5 | shift window margin (ser5_window) | 366 ps | 237 ps | 451 ps | 233 ps | 382 ps | >= 216.7 ps |
| ser5 | ld window margin (ld_window) | 365 ps | 242 ps | 443 ps | 222 ps | 380 ps | >= 216.7 ps |
| rtm | latch clock-to-Q (rtm_latch) | 103 ps | 143 ps | 74 ps | 139 ps | 92 ps | <= 200 ps |
| rtm | tightest latch window (rtm_window) | 230 ps | 189 ps | 259 ps | 192 ps | 241 ps | >= 0 |
| mux2 | y/yb skew | 2.2 ps | 3.2 ps | 1.0 ps | 4.9 ps | 0.9 ps | <= 8 ps |
| mux2 | main/post skew | 2.2 ps | 3.1 ps | 1.0 ps | 4.9 ps | 1.0 ps | <= 10 ps |
| mux2 | 20-80 % edge into 32 pre-drivers | 33 ps | 46 ps | 25 ps | 40 ps | 33 ps | aim 60 ps |
| mux2 | glitch at a ck edge (mux_glitch) | 0.66 mV | 0.51 mV | 0.82 mV | 0.56 mV | 0.63 mV | <= 100 mV |
| predrv | 20-80 % edge into one leg | 40 ps | 54 ps | 32 ps | 46 ps | 43 ps | <= 60 ps |
| predrv | main/post skew | 0.5 ps | 0.6 ps | 0.4 ps | 0.7 ps | 0.5 ps | leg skew 10 ps |
| sst_out | leg, pulling up / down | 550 / 547 ohm | 621 / 622 ohm | 487 / 495 ohm | 603 / 595 ohm | 502 / 531 ohm | 550 ohm at tt |
| sst_out | rppd share of the leg, up / down | 86.1 / 86.5 % | 83.1 / 83.1 % | 89.1 / 87.6 % | 85.2 / 86.4 % | 86.2 / 82.2 % | >= 85 % at tt |
| sst_out | count needed (leg / 50 ohm), up / down | 11.0 / 11.0 | 12.4 / 12.4 | 9.7 / 9.9 | 12.1 / 11.9 | 10.0 / 10.6 | 8..16 |
| sst_out | pad-node capacitance, 11 legs on | 152 fF | 159 fF | 147 fF | 131 fF | 130 fF | <= 150 fF |

With 9 legs on the pad-node capacitance is 201 fF at tt (sst_leg bench, extracted). At the
count that calibration finds (sst_out's pad bench) it is 151.9 / 133.6 / 171.6 fF at tt / slow
/ fast: over the 150 fF budget at tt and fast, and open (Output stage layout, below).

## Driver at the counts found (blocks bench, near-end pad into 100 ohm with 200 fF pads, extracted)


CI run's blocks bench, at the counts that tx_cal found at each corner:

| figure | tt (11 / 11) | slow (12 / 12) | fast (10 / 10) | limit |
|---|---|---|---|---|
| output impedance, P and N side, driving high and low | 50.21, 50.07 ohm | 52.14, 52.36 ohm | 48.85, 49.73 ohm | 45..55 ohm |
| differential return loss at 1.5 GHz | 21.74 dB | 21.78 dB | 21.27 dB | >= 14 dB |
| de-emphasis at the largest N (clamp) | 20.79 dB (N 5) | 15.50 dB (N 5) | 13.96 dB (N 4) | span >= 6 dB |
| largest |error| against the slice-ratio value, N = 0 to the clamp | 0.034 dB | 0.060 dB | 0.020 dB | <= 0.5 dB |
| model PRBS7 eye through 6 dB at N = 0, 1, 2 | 621.7, 635.5, 515.9 mV | 572.4, 596.1, 498.7 mV | 658.9, 656.9, 525.0 mV | |
| best N through 6 dB / 9 dB (model) | 1 / 1 | 1 / 2 | 0 / 1 | |
| model eye at the best N, 6 dB: height, width | 635.5 mV, 0.781 UI | 596.1 mV, 0.813 UI | 658.9 mV, 0.750 UI | >= 200 mV, >= 0.6 UI |
| model eye width at 1e-12 through 9 dB (estimate) | 0.755 UI | 0.766 UI | 0.748 UI | >= 0.3 UI (stretch) |

The 1e-12 width is an estimate from the statistical eye with 2 ps rms jitter and 2 mV rms
noise, both Gaussian; the transistor runs compare 127 bits and prove no error rate.

## Lane (CI run, lane bench: PRBS7 through pads and the 6 dB channel, extracted)

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bit errors in 127 compared | 0 | 0 | 0 | 0 |
| inner eye height, width | 629.1 mV, 0.953 UI | 574.9 mV, 0.922 UI | 643.3 mV, 0.922 UI | >= 200 mV, 0.6 UI at slow |
| bench din changes, nearest wclk rising edge | 2.67 ns | 2.42 ns | 2.85 ns | |
| latency, wclk capture to the far-end pad (channel included) | 13.1 UI | 13.9 UI | 12.6 UI | |
| energy per bit: gearbox, clocking and data path, pre-drivers, legs | 0.107, 1.446, 1.432, 2.670 pJ | 0.095, 1.251, 1.334, 2.306 pJ | 0.122, 1.686, 1.529, 2.458 pJ | |
| rest of tx_logic in run state | 0.708 pJ | - | - | |
| total | 6.363 pJ/bit | 4.985 (data path) | 5.795 (data path) | <= 10 pJ/bit at tt |

The lane bench releases rstn 3.95 ns after the clock starts. At ss, 1.14 V, -40 C clkbuf drops
the first rising edge after the clock starts while its AC-coupled input settles, and runs
steadily from the third (crossed corners); rstn should be released after the clock has run.

## Output stage layout (sst_out, extracted)

Drawn by layout/sst_out.tcl (Magic, the kit's device generators); signoff/sst_out.toml in the
CI run: DRC 0 errors (the kit's KLayout deck; antenna and density rules not run), LVS matched
(netgen, 164 devices and ports, 100 nets), extraction capacitance only.

| figure | value |
|---|---|
| size, area | 146.8 x 39.0 um, 5725 um2 |
| legs | 16 a side in one row, 8.8 um pitch; side n the mirror of side p |
| pins | pg_*, ng_*: Metal2 at the outer edge beside their leg (side p at the bottom, side n at the top); padp, padn: Metal5 pad buses, 1.5 x 133 um; vss, vdd: TopMetal1 straps at the left and right edges, joined to 1.8 um stripes over the NMOS and PMOS rows |
| wiring on each leg's drain node, on each pad bus | about 6 fF; 16.7 fF |
| pad bus resistance (by hand, not extracted) | 7.8 ohm end to end; about 0.7 ohm in series with a side fed at the bus's middle |

| pad-node capacitance, worse side, calibrated count on (pad bench) | tt (11 on) | slow (12 on) | fast (10 on) | limit |
|---|---|---|---|---|
| extracted | 151.9 fF | 133.6 fF | 171.6 fF | <= 150 fF |
| schematic with no wiring (sim of the pad bench with --schematic) | 108.6 fF | 95.0 fF | 123.8 fF | |

The row is open at tt and fast: the off legs' drain junctions take most of the budget (Design
failures, sst_out layout). The extracted figures elsewhere in this datasheet are from the same
layout.

## Plots
- doc/channel_loss.png: |SDD21| of the 6 dB and 9 dB channel models (benches/channel_plot.py).
- doc/eye_tt.png, doc/eye_slow.png: far-end eyes of the lane bench, extracted (benches/eye_plot.py
  on the CI run's lane.raw).
- doc/sst_out_layout.png: sst_out's layout, both sides, with its pins (layout/plot.py, make
  layout-plot).
- doc/training_trace.png: the two searches of tx_cal in the logic bench on the replica table of
  each corner (benches/training_plot.py).
