# sst-tx: a 3 Gb/s SST transmitter lane in IHP SG13G2

sst-tx is a 3 Gb/s half-rate source-series-terminated (SST) serial transmitter lane in IHP
SG13G2 1.2 V CMOS, for an ADC chiplet that streams samples to a DSP die over an organic
package. It takes 20-bit words at 150 MHz and ends at a calibrated, de-emphasised differential
pad. It ports a published 28 nm, 16 Gb/s SST transmitter (doc/design-notes.md says what changed
and why). Its driver is one array of 16 identical SST slices a side: the number of enabled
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

Every figure here is from a schematic simulation (no block is drawn yet; nothing is from an
extracted layout, and no link model exists yet). "CI run" is `signoff run signoff/lane.toml`
as `.ci/run` calls it on a clean clone; "sim" is `signoff sim signoff/lane.toml BENCH --corner C`
run while designing. The slice controls are static levels, Ku = Kd = 11 and N = 2 at every
corner, standing in for the codes the calibration will find.

| figure | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the far-end pad | 0 | 0 | 0 | 0 | schematic | CI run, lane bench |
| bits compared | >= 127 | 127 | 127 | 127 | schematic | CI run, lane bench |
| far-end inner eye height | >= 200 mV at slow | 520 mV | 480 mV | see CI | schematic | sim lane (tt, slow) |
| far-end inner eye width | >= 0.6 UI at slow | 0.83 UI | 0.86 UI | see CI | schematic | sim lane (tt, slow) |
| energy per bit (gearbox, clocking and data path, pre-drivers, SST legs) | <= 10 pJ/bit at tt | 6.03 pJ/bit | 5.08 | see CI | schematic | sim lane (tt, slow) |
| output impedance, each side high and low (Ku = Kd = 11, not calibrated) | 45..55 ohm | 50.1..50.2 | 56.9..57.2 | 44.4..45.2 | schematic | sim blocks / driver_zout |
| differential return loss at 1.5 GHz with the pad | >= 14 dB | 22.4 dB | 19.7 dB | 20.8 dB | schematic | sim blocks / driver_rl |
| largest de-emphasis (N = 5 of 11) | >= 6 dB | 20.8 dB | 20.8 dB | 20.8 dB | schematic | sim blocks / driver_deemph |
| largest |de-emphasis - slice-ratio value| | <= 0.5 dB | 0.032 dB | 0.053 dB | 0.022 dB | schematic | sim blocks / driver_deemph |
| word test: walking one, din to dm (design review R1) | 0 bits out of place | 0 of 400 | - | - | schematic | sim word (tt) |
| lane simulation, CPU time (design review R9) | printed | 1075 s | 918 s | see CI | schematic | sim lane |

The figures of the last CI run, per corner, are in the `== figures ==` section that `.ci/run`
prints; the table is brought up to date from it. Block figures (clock buffer, divider,
serialisers, retiming, pre-driver, legs) are in doc/datasheet.md; the review findings and
their tests in doc/review.md.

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
