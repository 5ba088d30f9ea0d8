# sst-tx datasheet (preliminary)

A 3 Gb/s half-rate source-series-terminated transmitter lane in IHP SG13G2 1.2 V CMOS: 20-bit
words at 150 MHz in, a de-emphasised differential pad out. Every figure here is from a
schematic simulation (no block is drawn yet) and names its bench; the README's results table
holds the lane's figures of the last CI run.

## Pins (spice/tx_lane.sp)

| pin | dir | what |
|---|---|---|
| din0..din19 | in | sample word, captured on wclk's rising edge; bit 0 leaves first |
| ckin_p, ckin_n | in | differential 1.5 GHz half-rate clock, AC-coupled inside (0.4 V peak-to-peak a side in the benches) |
| rstn | in | asynchronous reset of the divider and the gearbox; released mid ck low phase, the first ck rising edge after it raises ck300 |
| en_up0..15, en_dn0..15, sel0..15 | in | slice controls, static: thermometer enables from leg 0 (pull-up, pull-down) and post-slice select. Until tx_logic exists they are tied to levels for Ku = Kd = 11 |
| wclk | out | 150 MHz word clock (ck300 / 2) |
| padp, padn | out | differential pad, 50 ohm a side at the calibrated count |
| vddd, vddc, vddp, vddtx | supply | 1.2 V: gearbox cells; clock buffer, divider, serialisers, retiming and muxes; pre-drivers; SST legs |
| vss | supply | ground |

Not built yet: the calibration (rcal, ical_up, ical_dn, cal_rep, cal_cmp), tx_logic other than
the gearbox (hclk, the register port, status). See signoff/pending.

## Modes
One mode is built: run with static slice codes. De-emphasis N = 0 .. floor((min(Ku, Kd) - 1)/2)
post slices, the top N of those enabled in both directions; slice-ratio value
-20 lg(1 - N/Ku - N/Kd).

## Blocks and their figures (schematic, tt / slow / fast)

| block | figure | tt | slow | fast | budget | bench |
|---|---|---|---|---|---|---|
| clkbuf | ck/ckb skew | 2.6 ps | 3.1 ps | 1.2 ps | <= 10 ps | clkbuf |
| clkbuf | duty error (50 % in) | 0.37 % | 0.48 % | 0.15 % | <= 3 % | clkbuf |
| clkbuf | duty error (45/55 % in) | 1.1 % | 2.2 % | 0.4 % | printed | clkbuf |
| clkbuf | 20-80 % edge into the clock load (118/124 fF) | 36 ps | 49 ps | 27 ps | <= 80 ps | clkbuf |
| div5 | clock-to-q + set-up, tightest path | 308 ps | 422 ps | 226 ps | <= 450 ps | div5 |
| div5 | ld delay after ck300 rise | 1.94 ns | 1.92 ns | 1.96 ns | 2 ns (3 ck) | div5 |
| ser5 | clock-to-q + set-up | 258 ps | 353 ps | 199 ps | <= 450 ps | ser5 |
| ser5 | ld path margin (window less clock-to-q and set-up) | 357 ps | 243 ps | 445 ps | >= 216.7 ps (450 ps) | ser5 |
| rtm | latch clock-to-Q | 103 ps | 143 ps | 74 ps | <= 200 ps | rtm_mux |
| mux2 | y/yb skew | 2.5 ps | 3.6 ps | 1.1 ps | <= 8 ps | rtm_mux (CI run of 6576421) |
| mux2 | main/post skew | 2.5 ps | 3.5 ps | 1.2 ps | <= 10 ps | rtm_mux (CI run of 6576421) |
| mux2 | 20-80 % edge into 32 pre-drivers | 33 ps | 46 ps | 25 ps | aim 60 ps | rtm_mux |
| predrv | 20-80 % edge into one leg | 40 ps | 54 ps | 32 ps | <= 60 ps | predrv |
| predrv | main/post skew | 0.5 ps | 0.6 ps | 0.4 ps | leg skew 10 ps | predrv |
| sst_out | leg, pulling up / down | 550 / 548 ohm | 621 / 622 ohm | 487 / 495 ohm | 550 ohm at tt | sst_leg |
| sst_out | rppd share of the leg | 86.1 % | 83.1 % | 87.6 % | >= 85 % at tt | sst_leg |
| sst_out | count needed (leg / 50 ohm) | 11.0 | 12.4 | 9.8 | 8..16 | sst_leg |
| sst_out | pad-node capacitance, 11 legs on | 129 fF | 135 fF | 125 fF | <= 150 fF | sst_leg |
| sst_out | pad-node capacitance, 9 legs on | 169 fF | 176 fF | 165 fF | <= 150 fF | sst_leg |

The pad-node capacitance exceeds 150 fF when only 9 legs are on (no corner's count is 9: fast
needs 10); see Design failures, predrv and sst_out.

## Driver at Ku = Kd = 11 (blocks bench, near-end pad into 100 ohm with 200 fF pads)

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| output impedance, each side high and low | 50.2, 50.1 ohm | 56.9, 57.2 ohm | 44.4, 45.2 ohm | 45..55 ohm after calibration |
| differential return loss at 1.5 GHz | 22.4 dB | 19.7 dB | 20.8 dB | >= 14 dB |
| de-emphasis, N = 0..5 | 0.0, 1.73, 3.91, 6.82, 11.26, 20.80 dB | 0.0, 1.73, 3.89, 6.80, 11.23, 20.78 dB | 0.0, 1.74, 3.91, 6.83, 11.27, 20.81 dB | span >= 6 dB |
| largest |error| against the slice-ratio value | 0.032 dB | 0.053 dB | 0.022 dB | <= 0.5 dB |

The impedance at slow and fast waits for the calibration; the count each corner needs is in
the sst_leg row above.

## Plots
- doc/channel_loss.png: |SDD21| of the 6 dB and 9 dB channel models (benches/channel_plot.py).
- doc/eye_tt.png, doc/eye_slow.png: far-end eyes of the lane bench in the CI run of adf5c3c
  (benches/eye_plot.py on that run's raw files; schematic, Ku = Kd = 11, N = 2).
