# Crossed corners

The locked corners are tt (1.2 V, 25 C), slow (ss, 1.14 V, 125 C, passives wcs) and fast (ff,
1.26 V, -40 C, passives bcs). The specification's ranges (1.2 V +/- 5 %, -40 to 125 C) also
allow these crossings, run once outside CI with `make crossed` (benches/crossed.py, which
writes a configuration that includes signoff/lane.toml, adds the corners and copies each row
onto the bench that prints its figure):

| corner | transistors | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot | ff | 1.14 V | 125 C | bcs |
| tt_wcs | tt | 1.2 V | 25 C | wcs |
| tt_bcs | tt | 1.2 V | 25 C | bcs |

At each: the plain decks (clkbuf, div5, ser5, rtm_mux, predrv, sst_leg, cal_rep, cal_cmp), the
pulse bench, the cal bench (whole calibrations on transistors, five rcal cases) and the blocks
bench without its leaf decks (replica table, tx_cal's searches in Icarus, the driver at the
counts found, the model). The lane deck was not run at these corners. Everything is schematic
with estimated wire loads.

## Runs

make crossed (benches/crossed.py) on 2026-12-20, in three parts, each from the tree of commit
3731a51 with benches/crossed.py as committed in 080e8d5: the plain decks and the pulse bench
(36 runs, 1119 s wall, 3896 CPU s, no failure); the cal bench and the rest of the blocks bench
(8 runs, 1718 s wall; the cal decision decks then had no nodeset and rcal shorted was 1 mohm,
which failed at slow_cold only); and the cal bench at slow_cold again at commit 49bb238, after
the two mends below (93 s wall). The first try at slow_cold failed in ser5, rtm_mux and cal;
Design failures (Crossed corners) gives each cause and fix.

## Rows

Every row that the configuration copies onto these benches was met at all four corners:

| row | limit | slow_cold | fast_hot | tt_wcs | tt_bcs |
|---|---|---|---|---|---|
| div5_window | >= 216.7 ps | 277.5 | 395.6 | 359.9 | 357.6 |
| ser5_window | >= 216.7 ps | 233.1 | 381.7 | 366.0 | 367.1 |
| ld_window | >= 216.7 ps | 222.0 | 380.2 | 365.2 | 361.2 |
| post_is_previous_bit | 1 | 1 | 1 | 1 | 1 |
| rtm_latch | <= 200 ps | 139.5 | 92.2 | 102.7 | 102.7 |
| rtm_window | >= 0 ps | 192.3 | 241.1 | 230.0 | 230.0 |
| pulse_model_eye | >= 400 mV | 473.0 | 499.2 | 505.6 | 525.9 |
| cal_decisions (wrong) | 0 | 0 of 44 | 0 of 43 | 0 of 44 | 0 of 42 |
| cal_rcal_flagged (open and shorted not flagged) | 0 | 0 | 0 | 0 | 0 |
| zout at the counts found | 45..55 ohm | 49.99..50.52 | 48.35..50.59 | 49.21..49.35 | 51.11..51.24 |
| return_loss | >= 14 dB | 22.87 | 22.06 | 22.96 | 21.73 |
| deemph_span | >= 6 dB | 15.52 | 12.48 | 15.54 | 13.94 |
| deemph_error | <= 0.5 dB | 0.045 | 0.049 | 0.025 | 0.037 |
| model_eye_height (6 dB) | >= 200 mV | 607.1 | 601.0 | 647.1 | 620.4 |
| model_eye_width (6 dB) | >= 0.6 UI | 0.797 | 0.766 | 0.766 | 0.781 |
| model_reach_9db (stretch) | >= 0.3 UI | 0.769 | 0.757 | 0.757 | 0.750 |

## Other figures

| figure | slow_cold | fast_hot | tt_wcs | tt_bcs |
|---|---|---|---|---|
| counts found Kd / Ku, best N | 12 / 12, 1 | 11 / 10, 1 | 12 / 12, 1 | 10 / 10, 1 |
| comparator trip, mode 0 / 1 | -0.25 / -0.25 mV | -0.75 / -0.75 mV | -0.25 / -0.25 mV | -0.25 / -0.25 mV |
| leg pulling up / down | 603 / 595 ohm | 502 / 531 ohm | 590 / 588 ohm | 510 / 507 ohm |
| rppd share of the leg, up / down | 85.2 / 86.4 % | 86.2 / 82.2 % | 87.0 / 87.4 % | 85.0 / 85.4 % |
| clkbuf delay | 422 ps | 210 ps | 269 ps | 257 ps |
| clkbuf skew, duty error (50 % in) | 5.5 ps, 1.47 % | 0.03 ps, 0.003 % | 2.8 ps, 0.39 % | 2.4 ps, 0.36 % |
| clkbuf duty error with a 45/55 % input | 8.2 % | 0.7 % | 1.2 % | 0.9 % |
| clkbuf and mux2 20-80 % edges | 45, 40 ps | 36, 33 ps | 36, 33 ps | 36, 33 ps |
| pre-driver edge, delay | 46, 303 ps | 43, 205 ps | 41, 231 ps | 40, 231 ps |
| rcal 120 ohm: counts found (down / up) | 10 / 10 | 9 / 8 | 10 / 10 | 8 / 8 |
| rcal 80 ohm: counts found (down / up) | 15 / 15 | 13 / 13 | 15 / 15 | 13 / 13 |

## Run of the rebalanced leg

make crossed on 2026-12-22 from a clean clone of commit 7e7c267 (the leg with 76 % in its rppd,
its pre-driver's first resizing): 44 runs, 3565 s wall, 5947 CPU s, beside a CI run. predrv and
sst_leg were run again at the four corners on the tree of 0d3aafa, with the pre-driver's final
ng inverter (`benches/crossed.py run --bench predrv,sst_leg`, 8 runs, 551 s wall). sst_out is
extracted in sst_leg and the driver's decks (capacitance only); everything else is schematic.

| figure | slow_cold | fast_hot | tt_wcs | tt_bcs |
|---|---|---|---|---|
| counts found Kd / Ku, nominal rcal (cal bench) | 12 / 12 | 11 / 10 | 12 / 12 | 10 / 10 |
| the same, rcal 120 ohm / 80 ohm | 10 / 10, 15 / 15 | 9 / 8, 14 / 13 | 10 / 10, 15 / 15 | 9 / 9, 13 / 13 |
| zout at the counts found | not run (below) | 50.80..50.96 ohm | 49.43..49.86 ohm | 51.72..52.54 ohm |
| return loss; largest de-emphasis; its largest error | not run | 21.09 dB; 12.38 dB; 0.153 dB | 21.95 dB; 15.44 dB; 0.119 dB | 20.67 dB; 13.80 dB; 0.176 dB |
| model eye 6 dB, height and width; 1e-12 width 9 dB | not run | 605.0 mV, 0.969 UI; 0.783 UI | 649.0 mV, 0.953 UI; 0.838 UI | 628.4 mV, 0.969 UI; 0.781 UI |
| leg pulling up / down (sst_leg), rppd share | 607 / 606 ohm, 75.1 % | 500 / 548 ohm, 70.4 % | 587 / 587 ohm, 78.0 % | 509 / 509 ohm, 74.5 % |
| pre-driver edge, main/post skew (0d3aafa) | 46.7 ps, 0.38 ps | 39.0 ps, 0.55 ps | 38.6 ps, 0.30 ps | 38.1 ps, 0.30 ps |
| calibrations: wrong decisions; open and shorted flagged | 0 of 44; both | 0 of 42; both | 0 of 43; both | 0 of 45; both |
| run state: rcal current; replica, largest of supply and pins | 0.000004; 0.0009 uA | 1.22; 4.11 uA | 0.005; 0.062 uA | 0.005; 0.062 uA |
| pulse_model_eye | 486.4 mV | 505.8 mV | 514.1 mV | 537.9 mV |
| div5_window; ser5_window; ld_window | not measured; 275.8; 234.1 ps | 389.8; 400.1; 374.6 ps | 374.5; 385.8; 368.7 ps | 353.8; 374.6; 365.0 ps |
| rtm_latch; rtm_window | 147.0; 187.2 ps | 99.1; 234.6 ps | 108.6; 225.0 ps | 107.6; 226.3 ps |
| mux2 glitch at a ck edge; y/yb skew | 66.8 mV; 7.2 ps | 0.33 mV; 2.4 ps | 0.35 mV; 3.7 ps | 0.35 mV; 3.5 ps |

Every count lies inside 8..16 and every row met where it was measured. Three runs failed at
slow_cold, none in a block that the leg's rebalance touched: the div5 deck (its measure t300b
found no ck300 edge in its window), the cal_cmp deck (ngspice stopped at 2.65 us with "timestep
too small" on phi1) and, through the same cal_cmp deck, the rest of the blocks bench, so the
driver's figures at slow_cold were not measured. The mux2 glitch there is 66.8 mV against the
row's 100 mV (0.56 mV in the run of 2026-12-20) and its y/yb skew 7.2 ps against 8. These
decks carry clkbuf with its trim stage at the midpoint since dcc was added, which is slowest at
slow_cold (design review R31); the causes are not yet found and stand in signoff/pending.

## What the crossings show
- slow_cold is the tightest corner for the serialiser: the ld path keeps 5 ps over its row
  (222.0 against 216.7 ps), the shift path 16 ps; the locked slow corner keeps more (237 and
  242 ps), because cold ss at 1.14 V is slower in these gates than hot ss.
- At slow_cold clkbuf drops the first rising edge after the clock starts (its AC-coupled input
  is still settling) and its delay is 422 ps. Neither matters to the lane once the clock runs:
  the divider and the gearbox leave reset on rstn, which the lane releases 3.95 ns after the
  clock starts. It did break the benches' edge counts, which now start at source edge 2.
- clkbuf passes an input duty error through at slow_cold: a 45/55 % input comes out 8.2 % off
  (1.2 % or less elsewhere). No row covers a distorted input; the input clock's duty is the
  source's to hold. Listed here, not mended.
- Passives against transistors move the leg by 7 % (510 to 590 ohm at tt); the calibration
  takes it up (counts 10 and 12) and zout stays within 49.2 to 51.2 ohm.
- fast_hot is the one corner where the two searches end apart (Kd 11, Ku 10): the NMOS at 125 C
  and 1.14 V is weaker than the PMOS there, and each half of the driver is set on its own.
