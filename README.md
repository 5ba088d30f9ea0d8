# sst-tx: a 3 Gb/s SST transmitter lane in IHP SG13G2

sst-tx is a 3 Gb/s half-rate source-series-terminated (SST) serial transmitter lane in IHP
SG13G2 1.2 V CMOS, for an ADC chiplet that streams samples to a DSP die over an organic
package. It takes 20-bit words at 150 MHz and ends at a de-emphasised differential pad whose
impedance a replica calibration sets (the calibration is not built yet). It ports a published
16 Gb/s SST transmitter (the design notes say what changed and why). Its driver is one array of 16 identical SST slices a side: the number of enabled
slices sets the output impedance, and of those, N carry the inverted post-cursor, which sets
the 2-tap de-emphasis -20 lg(1 - N/Ku - N/Kd).

State: the whole data path is on transistors (schematic) and carries PRBS7 through pads and
the 6 dB channel at tt, slow and fast. The calibration (replica, comparator, searches), the rest
of the logic, the link model, the layout of the output stage, the flow and the faults are not
built yet: signoff/pending lists every open item.

## Block diagram

```
 din[19:0] 150 MHz                          ckin_p/n 1.5 GHz (0.4 V a side, AC-coupled)
   |                                              |
 [tx_gearbox 20:10, RTL -> kit cells, 300 MHz]  [clkbuf] --ck/ckb--+--> ser5 x2, rtm, mux2 x2
   | dq_e[4:0]  dq_o[4:0]          wclk out           |             |
   v            v                                     +--> [div5] --> ck300 (gearbox), ld
 [ser5 E]    [ser5 O]     5:1, 1.5 Gb/s each
   |            |
 [rtm: em = latch(E, ck low), om = flop(O, ck rise), ep = latch(em, ck high), op = latch(om, ck low)]
   |                                   |
 [mux2 main a=em b=om] -> dm/dmb     [mux2 post a=op b=ep] -> dp/dpb  (dp = dm one UI earlier)
   |                                   |
 [predrv x32: per slice off / main / inverted post, enables en_up, en_dn, sel]
   |
 [sst_out: 16 legs a side, each PMOS + NMOS + rppd (550 ohm at tt)] -> padp/padn
   |
 bench: 200 fF pad -> 6 dB RLGC channel -> 200 fF pad -> 100 ohm receiver
```

## Results

Every figure here is from a schematic simulation: no block is drawn yet, so nothing is from an
extracted layout, and no link model exists yet. Unless marked "sim", the run is the CI run of
commit adf5c3c (2026-12-19): `.ci/run` on a clean clone with an empty HOME, that is
`signoff run signoff/lane.toml` with its benches lane, blocks and word; its verdict was
SIGNOFF OPEN (19 of 29 rows met, the rest on the pending list). The slice controls are static
levels, Ku = Kd = 11 and N = 2 at every corner, standing in for the codes the calibration
will find.

| figure | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the far-end pad | 0 | 0 | 0 | 0 | schematic | CI, lane bench |
| bits compared | >= 127 | 127 | 127 | 127 | schematic | CI, lane bench |
| far-end inner eye height | >= 200 mV at slow | 519 mV | 480 mV | 559 mV | schematic | CI, lane bench |
| far-end inner eye width | >= 0.6 UI at slow | 0.95 UI | 0.95 UI | 0.95 UI | schematic | CI, lane bench |
| energy per bit: all four supplies | <= 10 pJ/bit at tt | 6.04 | 5.09 | 7.17 | schematic | CI, lane bench |
| - gearbox cells | (budget 0.17) | 0.11 | 0.09 | 0.12 | schematic | CI, lane bench |
| - clock buffer, divider, serialisers, retiming, muxes | (budget 1.0) | 1.45 | 1.25 | 1.69 | schematic | CI, lane bench |
| - pre-drivers | (budget 1.33) | 1.41 | 1.21 | 1.63 | schematic | CI, lane bench |
| - SST legs (includes the load current) | (budget 4.2) | 3.08 | 2.53 | 3.73 | schematic | CI, lane bench |
| output impedance, each side high and low (Ku = Kd = 11, not calibrated) | 45..55 ohm | 50.1..50.2 | 56.9..57.2 | 44.4..45.2 | schematic | CI, blocks bench |
| the same with mismatch, 8 fixed-seed samples | 45..55 ohm | 50.2..50.9 | - | - | schematic | CI, blocks bench |
| differential return loss at 1.5 GHz with the pad | >= 14 dB | 22.4 dB | 19.7 dB | 20.8 dB | schematic | CI, blocks bench |
| largest de-emphasis (N = 5 of 11) | >= 6 dB | 20.8 dB | 20.8 dB | 20.8 dB | schematic | CI, blocks bench |
| largest |de-emphasis - slice-ratio value|, N = 0..5 | <= 0.5 dB | 0.031 dB | 0.053 dB | 0.022 dB | schematic | CI, blocks bench |
| word test: walking one, din to dm (design review R1) | 0 of 400 out of place | 0 of 400 | - | - | schematic | CI, word bench |
| post-cursor is the previous bit (R2) | 1 | 1 | 1 | 1 | schematic | CI, blocks bench |
| tightest window margins: divider, serialiser, load path (R10) | >= 216.7 ps | 358, 408, 357 ps | 244, 314, 243 ps | 440, 468, 445 ps | schematic | CI, blocks bench |
| lane simulation, CPU time (R9) | printed | 1040 s | 874 s | 1180 s | schematic | CI, lane bench |

The CI run of 8f771c7 (the bench script's shared deck composer and bit search) gave the same
errors, eyes, energies and impedances to the digits printed; its CPU times were 1155 / 983 /
1280 s at tt / slow / fast on a busier machine. The CI run of b90c318 (2026-12-19, clean clone,
empty HOME, 25.5 minutes wall, 144 tests passed, SIGNOFF OPEN with 19 of 29 rows met) gave them
again; CPU times 1093 / 941 / 1246 s. The CI run of 6576421 (2026-12-19, clean clone, empty
HOME, 25.0 minutes wall, 151 tests passed, SIGNOFF OPEN with 19 of 29 rows met), after the
rtm_mux bench gained the lane's ld wire, gave the same lane figures; the rtm_mux skews moved by
up to 0.2 ps (datasheet).

The budgets of the energy's parts are the architecture's (22.5 mW at tt in all); the clocking
and data-path part is over its 1.0 pJ/bit and the pre-drivers a little over theirs, while the
total is within the limit. Eye plots from the same run: doc/eye_tt.png and doc/eye_slow.png;
the channel's loss: doc/channel_loss.png. Block figures (clock buffer, divider, serialisers,
retiming, pre-driver, legs) are in the datasheet; the design-review findings and their tests in
the review table.

## Two commands (each does all of its own set-up on a fresh machine)

Run the lane at typical on transistors and print its figures (about 20 CPU minutes):

    make lane

Pass the tests (builds the gearbox netlist from source, runs pytest, then `signoff run` on
every configuration in signoff/):

    make test

Both create `.venv` (numpy, scipy, scikit-rf, matplotlib, pytest from requirements.txt). CI is
`.ci/run`, which installs what it uses, calls `make test` and prints signoff/pending at the end.

## Tools the project needs
- `signoff`, the machine's tested sign-off command (`signoff help`): it runs the benches at
  every corner and judges every row of the specification. Only a last line of `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Yosys (with
  read_slang), Icarus Verilog 13, GNU make, Python 3.11.

## Layout of the repository
- spice/: one block a file (clkbuf, div5, ser5, rtm, mux2, predrv, sst_out), the levels above
  them (tx_driver.sp, tx_lane.sp) and the gearbox's generated cell netlist (tx_gearbox.sp).
- benches/: the leaf benches, the driver's near-end decks, the lane and word decks, the channel,
  the bench script lane.py and the measurement code measure.py; benches/gen/ generates the
  longer decks.
- rtl/: the gearbox and its synthesis. tests/: pytest, with tests/cases/ written here.
- signoff/: lane.toml (the configuration), lane.limits.toml (the specification's locked rows),
  pending (the open items).
- doc/: datasheet, design notes, failures, review table, second-review cases, plots.
