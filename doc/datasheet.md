# sst-tx datasheet

sst-tx is a 3 Gb/s half-rate source-series-terminated transmitter lane in IHP SG13G2 1.2 V CMOS:
20-bit words at 150 MHz in, a calibrated, de-emphasised differential pad out. One array of 16
SST legs a side sets both the output impedance (the number of legs enabled) and a 2-tap
de-emphasis (N of them carry the inverted previous bit); a replica, a comparator and a binary
search in the logic set the counts against one off-chip resistor.

Every figure names its bench and its source: "extracted" where the output stage sst_out is its
extracted layout (the other blocks schematics with estimated wire loads), "schematic" where no
drawn block takes part, RTL for the logic in Icarus. "CI" is the CI run of commit 8c92043 on
2026-12-20, the first with the extracted output stage; the CI run of 46f6e3c repeated every
analog figure to the digits printed and adds the logic's flow and its energy after the slice
map's added registers. The driver, the lane, the output stage's layout and the replica's are
from the CI run of 0d3aafa on 2026-12-22, after the leg was rebalanced toward its transistors
(76 % in its rppd) and both cells redrawn from it (README, Results). clkbuf, predrv and sst_leg
run in `make leaf-figures`. "sim" is one
bench at one corner with `signoff sim CONFIG BENCH --corner C`.

## Pins

Analog part (spice/tx_lane.sp with cal_rep and cal_cmp beside it):

| pin | dir | what |
|---|---|---|
| ckin_p, ckin_n | in | differential 1.5 GHz half-rate clock, AC-coupled inside (0.4 V peak-to-peak a side in the benches) |
| padp, padn | out | differential pad, 50 ohm a side at the counts found at the present temperature and supply |
| irc | analog | the bench's 3 mA reference current, passed to rcal by a switch in cal_rep while cal_on is high; no current flows outside calibration |
| rcal | analog | off-chip 100 ohm 1 % resistor to vss; its drop, sensed at this pin apart from the switch's current path, is the calibration's reference |
| ical_up, ical_dn | analog | 6 mA bench currents into the pull-up replica and out of the pull-down replica (sources whose compliance ends at the rail), switched in cal_rep while cal_on is high |
| dcc_en | in | from tx_logic: starts the duty-cycle loop; low holds clkbuf's trim at its midpoint |
| dcc_rail | out | to tx_logic's synchroniser: the loop out of trim (its detector still more than about 1 % of duty off) |
| vddd, vddc, vddp, vddtx, vddk | supply | 1.2 V: logic cells; clock buffer, divider, serialisers, retiming and muxes; pre-drivers; SST legs; dcc |
| vss | supply | ground |

tx_lane.sp also carries the gearbox's cell netlist, so its din, wclk and slice-control pins are
those of the logic below. Its rstn also holds div5 in reset, so ck300 is still while rstn is
low. sst_out's layout pins are listed under Output stage layout.

Logic (rtl/tx_logic.sv, synthesised to the kit's standard cells):

| pin | dir | clock | what |
|---|---|---|---|
| din[19:0] | in | ck300 | sample word; bit 0 leaves first |
| wclk | out | ck300 | 150 MHz word clock (ck300 / 2) |
| rstn | in | async | reset, low active |
| hclk | in | | host clock, 25 to 100 MHz; registers and watchdog |
| reg_write, reg_address[2:0], reg_write_data[7:0], reg_read_data[7:0] | in/out | hclk | register port |
| ck300 | in | | 300 MHz from div5 |
| dq_e[4:0], dq_o[4:0] | out | ck300 | even and odd 5-bit halves of the word, to the two ser5 |
| en_up[15:0], en_dn[15:0], sel[15:0] | out | ck300 | slice controls: thermometer enables from leg 0, post-slice select |
| eu[15:0], ed[15:0], half, mode, cal_on, phi1, phi2, strobe | out | ck300 | replica counts and the comparator's phases |
| cmp | in | async | comparator decision, taken through two ck300 flops |
| dcc_en | out | ck300 | starts dcc's loop; high from the start of the dcc settle step until reset, low in reset and with control bit 2 clear at the start |
| dcc_rail | in | async | dcc's rail flag, high while the loop is out of trim (its detector more than about 1 % of duty off, the trim at an end of its range); taken through two ck300 flops |

## Modes

Data. Register 1 at 0 sends din. Each word goes out bit 0 first: dq_e[i] carries din[2i] and
dq_o[i] din[2i+1] from the capture edge, then din[10+2i] and din[11+2i] from the next ck300 edge,
and the line carries e0 o0 e1 o1 ... e4 o4 of each half.

PRBS. Register 1 at 1, 2 or 3 replaces din with PRBS7 (x^7 + x^6 + 1), PRBS15 (x^15 + x^14 + 1)
or PRBS31 (x^31 + x^28 + 1); din is ignored. The generator gives one 20-bit word per wclk period,
oldest bit at bit 0, so the line carries the sequence in order. A change of mode reseeds it from
all ones, advanced by one word, so the first word sent already belongs to the sequence.

De-emphasis. The slices take Ku legs pulling up (en_up) and Kd pulling down (en_dn), each a
thermometer code from leg 0 and each count limited to 16. Of the k = min(Ku, Kd) legs enabled both
ways, the top N carry the inverted previous bit (sel). The N requested in register 2 is clamped
on every ck300 cycle to floor((k - 1) / 2), and status bit n_clamped reports a clamp:

| k | 8 | 9, 10 | 11, 12 | 13, 14 | 15, 16 |
|---|---|---|---|---|---|
| largest N | 3 | 4 | 5 | 6 | 7 |

The de-emphasis at the near-end pad is then the slice-ratio value -20 lg(1 - N/Ku - N/Kd) dB
(measured against it under Driver at the counts found). N is 0 until the sequencer applies the
de-emphasis; from then on a new N takes effect as soon as it reaches the ck300 side, in RUN too.

Override. Control bit 1 replaces the counts with registers 3 (Ku) and 4 (Kd) in every state,
RESET and FAIL included; the limit of 16 and the clamp of N apply to them, and no other range
check does. With start, the sequencer goes from RESET to RUN once ck300 is seen, with the
requested N and no search. Clearing the bit returns the counts found (in DEEMPH or RUN after
searches that passed) or the default of 11 legs a side.

Duty-cycle correction. Control bit 2, set at the start, runs the dcc settle step before the
calibration, or before RUN under override. dcc_en rises at the start of the step and starts the
analog loop, which trims clkbuf so that ck's high time is half the period. After a fixed wait of
128 ck300 cycles (427 ns, twice the loop's settling time of 200 ns and the two cycles of the rail
flag's synchroniser) the sequencer reads the synchronised rail flag. A railed loop ends the
bring-up in FAIL with step 5. dcc_en then stays high, so that the loop keeps running and
control bit 7 shows its flag. Otherwise the bring-up goes on as without dcc, and dcc_en stays
high in RUN. The bit is taken at the start only: a write while running or after FAIL changes
nothing until the next start, which follows a reset (Bring-up sequence). With the bit clear at
the start dcc_en stays low, the trim holds its midpoint and the sequence is the one without dcc.

## Register map (hclk)

Registers 0 to 4 are read and write; each is written whole, and the bits above its field are
ignored and read 0, but for control bit 7, which is read only. Registers 5 to 7 are read only;
writes to them are ignored. Every register resets to 0.

| address | name | bits | field | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0 | control | [0] | start | 0 | R/W | runs the bring-up; keep it at 1 until status reads running or failed |
| 0 | control | [1] | override | 0 | R/W | the slices take registers 3 and 4 as Ku and Kd; no search runs (Modes) |
| 0 | control | [2] | dcc_en | 0 | R/W | runs the dcc settle step at the start; taken at the start only (Modes) |
| 0 | control | [7] | dcc_rail | 0 | R | dcc's rail flag as the ck300 side last synchronised it, with dcc on or off |
| 1 | prbs | [1:0] | prbs | 0 | R/W | 0 din, 1 PRBS7, 2 PRBS15, 3 PRBS31 |
| 2 | n_post | [2:0] | n_post | 0 | R/W | de-emphasis N requested; the slices apply it clamped (Modes) |
| 3 | override_up | [4:0] | override_up | 0 | R/W | Ku under override |
| 4 | override_down | [4:0] | override_down | 0 | R/W | Kd under override |
| 5 | status | [0] | cal_done | 0 | R | both searches have ended |
| 5 | status | [1] | cal_fail | 0 | R | a search result lies outside 8..16 |
| 5 | status | [2] | n_clamped | 0 | R | the N applied is less than the N requested |
| 5 | status | [3] | running | 0 | R | the sequencer is in RUN |
| 5 | status | [4] | failed | 0 | R | the sequencer is in FAIL, or the watchdog saw no ck300 |
| 5 | status | [7:5] | step | 0 | R | the step that failed: 0 none or cal_fail, 1 clock, 2 pull-down search, 3 pull-up search, 4 de-emphasis, 5 dcc railed |
| 6 | found_up | [4:0] | found_up | 0 | R | Ku found by the pull-up search, 0..17 (17: no count reached 50 ohm) |
| 7 | found_down | [4:0] | found_down | 0 | R | Kd found by the pull-down search, 0..17 |

Status, found counts and control bit 7 read 0 until the ck300 side has sent its first value;
with no ck300 the watchdog alone sets status to failed, step 1, with every other bit 0.

## Bring-up sequence

1. Reset: the driver holds 11 legs a side, N = 0; the replica is off (eu, ed, half, mode, cal_on
   and the comparator's phases low); dcc_en is low; dq_e, dq_o and wclk are 0.
2. The host writes N, the PRBS mode and, if wanted, the override counts, then sets start, with
   control bit 2 in the same write if dcc is wanted.
3. Clock seen: 4 edges of ck300 / 32 seen from hclk; a watchdog of 256 hclk cycles from start
   (2.56 us at 100 MHz, 10.24 us at 25 MHz) ends in FAIL, step 1, if none come. With override
   set and dcc off the sequencer now goes to RUN.
4. dcc settle step, with control bit 2 set at the start: dcc_en rises, and after 128 ck300
   cycles (427 ns) the sequencer reads the rail flag through its two-flop synchroniser. A
   railed loop ends in FAIL with step 5; no search starts, the driver keeps 11 legs a side
   (registers 3 and 4 under override) with N = 0, and dcc_en stays high. Otherwise the sequence
   goes on to step 5, or with override set to RUN. dcc_en stays high until reset.
5. Pull-down search, then pull-up search (tx_cal), with cal_on high: each decision is phi1 16
   ck300 cycles (the comparator zeroes on V(rcal)), a gap of 1, phi2 24 (it samples the replica's
   drop), strobe 1 and a gap of 1, 143 ns in all; a binary search over 0..17 takes four or five
   decisions.
   The result is the smallest count whose replica drop is below V(rcal) (a half leg on during
   the search rounds it to the nearest count); 17 or a count below 8 sets cal_fail, and the
   driver keeps 11 legs.
6. De-emphasis: cal_on falls and the requested N, clamped, is applied on the counts found; when
   the slice map confirms it the sequencer enters RUN. After searches that set cal_fail it goes
   on to FAIL with step 0, and the driver keeps 11 legs a side with the requested N, clamped.

RUN and FAIL are left only through reset, which clears every register, so a new start, and
with it a new value of control bit 2, follows a reset. The counts found are held until the next
reset and do not follow temperature or supply. They set 45 to 55 ohm at the temperature and
supply of the bring-up. Counts found at -40 C and held while the die heats to 125 C fail that
range, so a system whose die moves across the temperature range after bring-up must reset and
start again to recalibrate. cmp = 1 means the replica's drop exceeds V(rcal) (the count is
still too small), in both modes.

Time-outs. One timer covers steps 5 and 6: it counts ck300 cycles from the start of the
pull-down search through the pull-up search and the de-emphasis step and is not cleared between
them. At 2400 cycles (8 us) the sequencer goes to FAIL, drops cal_on and reports the step it was
in. The longest calibration in the logic bench, cal_on high to low, took 1446.7 ns (CI, logic
bench). The watchdog of step 3 runs on hclk and is final until reset; if ck300 starts later, the
sequencer goes to FAIL, step 1, as well. The dcc step of step 4 is a fixed wait and ends by
itself; its cycles are not counted against the 2400.

Status at the end of the bring-up (register 5, n_clamped as N requires where N is applied):

| outcome | step | failed | running | cal_fail | cal_done | slices |
|---|---|---|---|---|---|---|
| calibrated | 0 | 0 | 1 | 0 | 1 | counts found, N |
| override | 0 | 0 | 1 | 0 | 0 | registers 3 and 4, N |
| searches ended with cal_fail | 0 | 1 | 0 | 1 | 1 | 11 a side, N |
| no ck300 (watchdog) | 1 | 1 | 0 | 0 | 0 | 11 a side, N = 0 |
| pull-down search timed out | 2 | 1 | 0 | 0 | 0 | 11 a side, N = 0 |
| pull-up search timed out | 3 | 1 | 0 | 0 | 0 | 11 a side, N = 0 |
| de-emphasis not confirmed in time | 4 | 1 | 0 | as found | 1 | 11 a side, N |
| dcc railed at the end of its settle step | 5 | 1 | 0 | 0 | 0 | 11 a side, N = 0 |

With the override bit set the slices carry registers 3 and 4 in every row. The logic bench runs
each row as a case (24 cases, 63808 checks, 0 failed; logic bench in the CI runs of 8c92043 and
of 46f6e3c, before and after the slice map gained its registers).

With the dcc step the logic bench runs 32 cases, 80430 checks, 0 failed (a signoff sim of the
logic bench on the uncommitted logic with the dcc step). Its dcc cases are dcc on with the flag
low, with and without override; dcc off with the flag high; the flag high from the start, with
and without override; the flag rising 2.5 ck300 cycles before the read (FAIL, step 5) and 1.5
cycles before it (too late for the synchroniser: calibrated and running); and the dcc bit
written while running, set and then cleared, each without effect until a reset and a new start.
The dcc step lasted 426.7 ns wherever it ran. With dcc off and the flag high the searches started
at the same instant as in the case without dcc at tt, and with dcc on exactly 128 ck300 cycles
later.

## Timing at the logic's ports

ck300 is 3.333 ns and wclk 6.67 ns; hclk is asynchronous to both, and every signal between the
two domains passes a synchroniser.

| port | timing |
|---|---|
| din[19:0] | sampled at the capture edge, the ck300 rising edge that raises wclk, and at no other edge: set-up and hold apply at that edge only. wclk follows the capture edge by one flop's clock-to-q, so a source that launches din on wclk's rising edge meets hold by wclk's clock-to-q and has one wclk period, less that clock-to-q, its own delay and the set-up time, for set-up |
| wclk | a flop toggled by every ck300 rising edge; its first rise after reset is on the third ck300 rising edge after rstn rises (the ck300 reset synchroniser takes two), and that edge captures the first word. In the lane bench, whose gearbox netlist takes rstn directly, it is the first |
| dq_e, dq_o | from flops: din[9:0] one clock-to-q after its capture edge (a latency of 0 ck300 cycles), din[19:10] from the next ck300 edge; the serialisers load them at div5's ld |
| cmp | asynchronous; its first flop samples it at the ck300 edge on which strobe falls, so the comparator has one ck300 period, 3.33 ns less set-up, from strobe's rising edge to resolve |
| eu, ed, half, mode, cal_on, phi1, phi2, strobe | from ck300 flops; a trial count is on eu or ed from the decision's first cycle, when phi1 rises, to its last |
| dcc_en | from a ck300 flop; rises at the ck300 edge that starts the dcc settle step and falls only in reset |
| dcc_rail | asynchronous; its first flop samples it on every ck300 edge, and the sequencer reads the second flop at the edge that ends the settle step, so the flag counts if it is high at the edge two ck300 cycles before that one |
| en_up, en_dn, sel | from ck300 flops; they change only when a count or N changes |
| reg_write, reg_address, reg_write_data | a write takes effect on the hclk rising edge at which reg_write is high |
| reg_read_data | follows reg_address through logic alone; the host samples it at its next hclk edge |
| rstn | asynchronous; asserts at once and releases on the second rising edge of each clock |

Settings reach the ck300 side, and the status the register port, through a handshake of a few
cycles of each clock; a value that changes during a handshake follows when it ends, and the last
value always arrives.

## Calibration accuracy

The search ends on whole counts, so the impedance after calibration (counts found at that
corner's own temperature and supply) sits within half a count step of 50 ohm plus the
comparator's offset and the replica's match to the legs (CI run of 0d3aafa, blocks and cal
benches: cal_rep and sst_out extracted, the comparator a schematic, the search in Icarus):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| V(rcal), 3 mA into 100 ohm | 299.9 mV | 299.8 mV | 300.0 mV | |
| comparator trip point, mode 0 / mode 1 (staircase of 0.5 mV steps) | -0.25 / -0.25 mV | -0.25 / -0.25 mV | -0.75 / -0.75 mV | within 2 mV |
| counts found, Kd / Ku | 11 / 11 | 13 / 13 | 10 / 9 | 8..16 |
| output impedance at those counts, each side high and low | 50.46..51.04 ohm | 50.43..52.74 ohm | 48.78..52.35 ohm | 45..55 ohm |
| 8 mismatch samples, each calibrating itself (seeds 1..8) | 50.42..51.33 ohm, all at 11 / 11 | - | - | 45..55 ohm |
| rcal 120 / 80 ohm: counts found | 9 / 14 | 11 / 16 | 8 / 12 | |
| rcal open, shorted (1 ohm) | cal_fail | cal_fail | cal_fail | flagged |
| decisions of cal_cmp on cal_rep against the replica's sign, wrong | 0 of 44 | 0 of 42 | 0 of 44 | 0 |
| current into rcal in run state (cal_on low) | 0.005 uA | 0.041 uA | 0.001 uA | 10 uA |
| replica in run state, largest of its supply and the bench pins | 0.062 uA | 0.132 uA | 0.038 uA | 10 uA |

The impedance with the wiring's resistance in replica and driver is in Output stage and replica
layout, below. The mismatch samples read 50.42 to 51.33 ohm against the nominal's 50.46 to
51.04, and every sample's mean lies above the nominal's: the kit's rppd mismatch model draws its
multipliers with a mean of one standard deviation (design notes, Calibration), a fifth of a
count step at 11 legs, which whole counts do not take up. The crossed corners are in Crossed
corners.

## Blocks and their figures

From the leaf decks (for div5, ser5 and rtm_mux the blocks bench, `signoff sim
signoff/lane.toml blocks --corner C --samples 0` at each corner with the 10 ps largest steps that
Benches, CPU gives; `make leaf-figures` for clkbuf, predrv and sst_leg; each block loaded by its
next stage, the lane's clock through 50 ohm; sst_out's rows extracted, the rest schematic), and
at the crossed corners
from make crossed before the layout (Crossed corners, Runs; schematic throughout), but for the
predrv and sst_out rows, which are of the rebalanced leg (below the table):

| block | figure | tt | slow | fast | slow_cold | fast_hot | budget |
|---|---|---|---|---|---|---|---|
| clkbuf | delay | 441 ps | 580 ps | 320 ps | 422 ps | 210 ps | printed |
| clkbuf | ck/ckb skew | 4.2 ps | 5.0 ps | 4.6 ps | 5.5 ps | 0.03 ps | <= 10 ps |
| clkbuf | duty error (50 % in) | 0.59 % | 0.64 % | 0.68 % | 1.47 % | 0.003 % | <= 3 % |
| clkbuf | duty error (45/55 % in), dcc off | 0.56 % | 0.51 % | 1.68 % | 8.2 % | 0.7 % | printed |
| clkbuf | 20-80 % edge into the clock load | 41 ps | 55 ps | 30 ps | 45 ps | 36 ps | <= 80 ps |
| div5 | clock-to-q, tightest flop | 186 ps | 260 ps | 134 ps | 226 ps | 169 ps | |
| div5 | window margin (row div5_window) | 358 ps | 244 ps | 440 ps | 277 ps | 396 ps | >= 216.7 ps |
| div5 | ld delay after ck300 rise | 1.94 ns | 1.92 ns | 1.96 ns | 1.94 ns | 1.94 ns | 2 ns (3 ck) |
| ser5 | clock-to-q, set-up through sh | 104, 197 ps | 147, 283 ps | 75, 141 ps | 140, 294 ps | 96, 189 ps | |
| ser5 | shift window margin (ser5_window) | 366 ps | 237 ps | 450 ps | 233 ps | 382 ps | >= 216.7 ps |
| ser5 | ld window margin (ld_window) | 365 ps | 242 ps | 443 ps | 222 ps | 380 ps | >= 216.7 ps |
| rtm | latch clock-to-Q (rtm_latch) | 103 ps | 143 ps | 74 ps | 139 ps | 92 ps | <= 200 ps |
| rtm | tightest latch window (rtm_window) | 230 ps | 189 ps | 259 ps | 192 ps | 241 ps | >= 0 |
| mux2 | y/yb skew | 2.1 ps | 3.1 ps | 0.9 ps | 4.9 ps | 0.9 ps | <= 8 ps |
| mux2 | main/post skew | 2.1 ps | 3.1 ps | 1.0 ps | 4.9 ps | 1.0 ps | <= 10 ps |
| mux2 | 20-80 % edge into 32 pre-drivers | 34 ps | 46 ps | 26 ps | 40 ps | 33 ps | aim 60 ps |
| mux2 | glitch at a ck edge (mux_glitch) | 0.63 mV | 0.47 mV | 0.57 mV | 0.56 mV | 0.63 mV | <= 100 mV |
| predrv | 20-80 % edge into one leg | 38 ps | 53 ps | 29 ps | 47 ps | 39 ps | <= 60 ps |
| predrv | main/post skew | 0.3 ps | 0.3 ps | 0.2 ps | 0.4 ps | 0.5 ps | leg skew 10 ps |
| sst_out | leg, pulling up / down | 548 / 548 ohm | 643 / 658 ohm | 467 / 481 ohm | 607 / 606 ohm | 500 / 548 ohm | 550 ohm at tt |
| sst_out | rppd share of the leg, up / down (crossed: the lower) | 76.5 / 76.4 % | 72.2 / 70.6 % | 80.9 / 78.6 % | 75.1 % | 70.4 % | 75 to 80 % at tt |
| sst_out | count needed (leg / 50 ohm), up / down | 11.0 / 11.0 | 12.9 / 13.2 | 9.3 / 9.6 | 12.1 / 12.1 | 10.0 / 11.0 | 8..16 |
| sst_out | pad-node capacitance, 11 legs on (capacitance-only extraction) | 155 fF | 163 fF | 149 fF | 158 fF | 159 fF | printed |

clkbuf's tt, slow and fast figures are of clkbuf with its trim stage at the midpoint (dcc_en
low): `signoff sim signoff/lane.toml clkbuf --corner tt,slow,fast` on the tree that added dcc
(schematic); the trim stage and its restoring inverter added 177 / 217 / 138 ps of delay. The
crossed-corner columns, and the other blocks' figures, are from before it.

dcc (dcc bench, 40 and 60 % in, the worst of both, at both ends of temperature and supply, the
residual over the 20 periods after dcc_en + 200 ns; the dcc_loop bench at slow and fast; CI run
of c9bc366, whose circuits are those of 4516e09, schematic; each cell the range over the four
ends of temperature and supply; the samples are the rows' 8 fixed-seed mismatch samples at ss,
-40 C, 1.14 V, and at tt's own temperature and supply from make dcc-samples):

| figure | tt | slow | fast | samples, ss -40 C 1.14 V | limit |
|---|---|---|---|---|---|
| residual duty error of ck - ckb | 0.05 to 0.10 % | 0.03 to 0.11 % | 0.05 to 0.23 % | 0.04 to 0.44 % (tt's: 0.08 to 0.22 %) | <= 0.5 % (rows dcc_residual, dcc_residual_mismatch) |
| settling from dcc_en | 0 to 56 ns | 26 to 119 ns | 0 to 72 ns | 120 to 193 ns (tt's: 27 to 59 ns) | <= 200 ns (rows dcc_settle, dcc_settle_mismatch) |
| trim headroom to the nearer end of its range | 46 to 49 % | 41 to 49 % | 36 to 49 % | 29 to 42 % | >= 5 % (rows dcc_headroom, dcc_headroom_mismatch) |
| clkbuf's duty at mid trim, 40 % in | 48.9 to 52.2 % | 50.5 to 59.2 % | 47.3 to 49.8 % | 56.7 to 72.4 % | printed |
| overshoot past 50 % after dcc_en | 0 to 0.44 % | 0.11 to 0.76 % | 0 to 0.22 % | 0.84 to 1.93 % | printed |
| slowest 20-80 % edge at mid trim: stage 2, trim stage | 47 to 65, 77 to 100 ps | 60 to 109, 99 to 129 ps | 36 to 46, 64 to 82 ps | 108 to 115, 121 to 145 ps | printed |
| trim range, trim_p - trim_n | 658 to 898 mV | 696 to 934 mV | 621 to 860 mV | 638 to 877 mV | printed (+/-) |
| 1.5 GHz ripple on trim_p - trim_n | 1.00 to 1.27 mV | 0.57 to 0.68 mV | 1.76 to 2.12 mV | 0.54 to 0.67 mV | <= 1 mV (open: dcc:ripple) |
| supply current, dcc on | 138 to 196 uA | 105 to 151 uA | 171 to 243 uA | 97 to 122 uA | <= 0.45 mW |
| converters' gain Kt (slow, fast) | - | -51 to -28 %/V | -19 to -11 %/V | - | printed |
| loop gain at 1 kHz | - | 21.7 to 58.8 | 9.6 to 21.3 | - | printed |
| crossover | - | 4.0 to 7.2 MHz | 3.5 to 7.3 MHz | - | printed |
| phase margin | - | 46.3 to 60.5 degrees | 51.0 to 71.0 degrees | - | >= 45 (row dcc_phase_margin) |

dcc's bias is a replica of clkbuf's stage-2 nmos at full gate drive (I0 a quarter of its current,
18 uA at tt, 12 at slow and cold, 26 at fast and cold), mirrored 10x into clkbuf's trim stage
(Design notes, Duty-cycle correction). From both extremes of the control at ss, -40 C, 1.14 V the
loop settled in 105 and 123 ns and the rail flag fell 97 and 117 ns after dcc_en, against the
settle step's 427 ns (make dcc-start). The trim's span on a 50 % clock is 8.9 to 23.3 % at fast's
ends, below the 17 % budget (open: dcc:span).

The predrv and sst_out rows are of the rebalanced leg, drawn and extracted with capacitance only
(`make leaf-figures` on 0d3aafa at tt, slow and fast; `benches/crossed.py run --bench
predrv,sst_leg` on the same tree at the crossed corners). The pad-node capacitance that the
budget judges is in Output stage layout, below, with the count that calibration finds on and
the wiring's resistance extracted.

## Driver at the counts found (blocks bench, near-end pad into 100 ohm with 200 fF pads, extracted)

Blocks bench of the CI run of 0d3aafa, at the counts that tx_cal found at each corner. Its
output stage is extracted with capacitance only; the impedance with the wiring's resistance is
in Output stage layout, below.

| figure | tt (11 / 11) | slow (13 / 13) | fast (Ku 9 / Kd 10) | limit |
|---|---|---|---|---|
| output impedance, P and N side, driving high and low | 50.46..51.04 ohm | 50.43..52.74 ohm | 48.78..52.35 ohm | 45..55 ohm |
| the same with the pad at VDD/4, VDD/2, 3 VDD/4, driving high | 56.1, 52.5, 50.5 ohm | 60.9, 54.0, 50.5 ohm | 55.2, 53.5, 52.3 ohm | printed |
| the same, driving low | 51.1, 56.1, 69.0 ohm | 52.7, 64.4, 100.5 ohm | 48.9, 51.6, 57.1 ohm | printed |
| differential return loss at 1.5 GHz | 21.40 dB | 21.77 dB | 20.95 dB | >= 14 dB |
| de-emphasis at the largest N (clamp) | 20.69 dB (N 5) | 21.99 dB (N 6) | 16.07 dB (N 4) | span >= 6 dB |
| largest |error| against the slice-ratio value, N = 0 to the clamp | 0.140 dB | 0.289 dB | 0.092 dB | <= 0.5 dB |
| model PRBS7 eye through 6 dB at N = 0, 1, 2 | 622.8, 641.8, 524.1 mV | 580.6, 602.9, 532.5 mV | 655.5, 650.5, 513.6 mV | |
| best N through 6 dB / 9 dB (model) | 1 / 1 | 1 / 2 | 0 / 1 | |
| model eye at the best N, 6 dB: height, width | 641.8 mV, 0.953 UI | 602.9 mV, 0.953 UI | 655.5 mV, 0.906 UI | >= 200 mV, >= 0.6 UI |
| model eye width at 1e-12 through 9 dB (estimate), at the best N | 0.771 UI | 0.774 UI | 0.793 UI | >= 0.3 UI (stretch) |
| model PRBS7 eye width through 9 dB beside it | 0.906 UI | 0.953 UI | 0.906 UI | |

The impedance at the operating point is that of the pad at 3 VDD/4 driving high and VDD/4
driving low; the transistors' 24 % share of the leg makes the pull-down climb toward the
opposite rail. The 1e-12 width is an estimate from the statistical eye with 2 ps rms jitter and
2 mV rms noise, both Gaussian, its bathtub centred on the eye's middle; the transistor runs
compare 127 bits and prove no error rate.

## Lane (lane bench of the CI run of 0d3aafa: PRBS7 through pads and the 6 dB channel, extracted)

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bit errors in 127 compared | 0 | 0 | 0 | 0 |
| inner eye height, width | 632.2 mV, 0.938 UI | 576.4 mV, 0.891 UI | 641.9 mV, 0.922 UI | >= 200 mV, 0.6 UI at slow |
| model eye width beside it (the scan centred on the eye) | 0.953 UI | 0.953 UI | 0.906 UI | |
| bench din changes, nearest wclk rising edge | 2.48 ns | 2.19 ns | 2.72 ns | |
| latency, wclk capture to the far-end pad (channel included) | 13.7 UI | 14.6 UI | 13.0 UI | |
| energy per bit: gearbox, clocking and data path, pre-drivers, legs, dcc | 0.107, 1.523, 0.958, 2.512, 0.042 pJ | 0.095, 1.311, 0.949, 2.170, 0.031 pJ | 0.121, 1.781, 0.977, 2.296, 0.057 pJ | |
| rest of tx_logic in run state (the kit's cells, calibration blocks idle) | 0.813 pJ | - | - | |
| total | 5.955 pJ/bit | 4.557 (data path) | 5.232 (data path) | <= 10 pJ/bit at tt |

The energy counts every supply of the IP in run state. No reference current flows then: cal_rep
switches the bench's 6 mA currents and the 3 mA into rcal off with cal_on (0.005 / 0.041 /
0.001 uA into rcal at tt / slow / fast, and at most 0.062 / 0.132 / 0.038 uA from its supply
and bench pins, cal bench). The bench's own bias references, which lie outside the IP, are not
counted.

The lane bench releases rstn 3.95 ns after the clock starts. At ss, 1.14 V, -40 C clkbuf drops
the first rising edge after the clock starts while its AC-coupled input settles, and runs
steadily from the third (crossed corners); rstn should be released after the clock has run.

## Output stage and replica layout (sst_out, cal_rep, extracted)

One leg is drawn once (layout/leg.tcl) and placed by both layout/sst_out.tcl and
layout/cal_rep.tcl (Magic, the kit's device generators), with via arrays on every path that
carries a leg's current. The leg puts 76 % of its resistance in its rppd (2.8 x 4.26 um) and the
rest in a 14 x 0.44 um NMOS and a 12 x 1.31 um PMOS. signoff/sst_out.toml and
signoff/cal_rep.toml in the CI run of 0d3aafa: DRC 0 errors for both (the kit's KLayout deck;
antenna and density rules not run), LVS matched (netgen: sst_out 164 devices and 100 nets,
cal_rep 186 devices and 95 nets), extraction with the wiring's resistance.

| figure | sst_out | cal_rep |
|---|---|---|
| size, area | 150.4 x 41.5 um, 6248 um2 | 158.9 x 63.2 um, 10041 um2 |
| legs | 16 a side in one row, 8.8 um pitch; side n the mirror of side p | 32 of sst_out's legs, 16 a row on its pitch, and a half leg at the end of each row |
| pad connection | one tap at the middle of each TopMetal1 pad bus (padp, padn) | force and sense meet at the tap's place on each bus (repup, repdn) |
| supplies | TopMetal1 stripes over the nmos and pmos rows, fed from both ends | the same |

The wiring's resistance is reduced from signoff's rc netlist of sst_out (wiring bench); the
current density comes from the project's script on the drawn geometry at the simulated currents,
against the kit's limits for 11 years at 105 C, which do not cover the IP's 125 C end.

| figure (wiring bench, kit's target figures) | tt | slow | fast | limit |
|---|---|---|---|---|
| largest leg wiring (open); spread between legs; common path | 14.11, 0.49, 0.42 ohm | the same | the same | 11, 1, 0.5 ohm |
| the same times 20/9, a bound above the kit's maximum figures | 31.36, 1.10, 0.93 ohm | the same | the same | |
| largest DC leg current (N = 1, a held bit, 1.26 V) | 1.69 mA | 1.43 mA | 1.99 mA | |
| worst current over the kit's limit, sst_out; cal_rep | 0.774; 0.338 | 0.631; 0.338 | 0.899; 0.339 | 1 |

| figure (wired bench, rc extraction of both cells) | tt | slow | fast | limit |
|---|---|---|---|---|
| counts found on the wired replica | 11 / 11 | 13 / 13 | 10 / 10 | 8..16 |
| output impedance, each side high and low | 51.71..52.49 ohm | 51.55..54.05 ohm | 48.37..50.35 ohm | 45..55 ohm |
| the same with every wiring resistor x 20/9 (counts) | 49.08..49.94 ohm (12 / 12) | 49.31..51.71 ohm (14 / 14) | 50.40..52.60 ohm (10 / 10) | 45..55 ohm |
| driver less replica at the counts found, largest | 0.091 ohm | 0.098 ohm | 0.085 ohm | 1 ohm |

| pad-node capacitance, worse side, calibrated count on (pad bench) | tt (11 on) | slow (13 on) | fast (10 on) | limit |
|---|---|---|---|---|
| extracted with resistance | 144.2 fF | 120.6 fF | 154.4 fF | <= 150 fF |

The pad-node capacitance row is open at fast, and the leg wiring row at every corner (Design
failures, sst_out layout, and signoff/pending). The leg wiring counts the rppd heads' contacts,
which the extracted rppd (postsim=1) leaves to the extraction; calibration absorbs the wiring, as
the wired impedance shows.

## Logic implementation (tx_logic, a signoff sim of the flow bench on the uncommitted logic with the dcc step)

tx_logic goes through the kit's stock OpenROAD flow (flow/config.mk: Yosys with the slang
front end, floorplan at 40 % utilisation, placement, clock-tree synthesis, repair at both
corners, global and detailed routing, fill). The constraints (flow/tx_logic.sdc) set ck300 to
3.333 ns and hclk to 10 ns, asynchronous to each other, with a 5 % derate (early 0.95, late
1.05) and 50 ps of clock uncertainty; din has 2.0 ns of maximum and 0.3 ns of minimum input delay
after ck300 and two ck300 periods for set-up; rstn, cmp and dcc_rail are false paths.
flow/timing.tcl times the routed design with the flow's extracted parasitics at the Liberty
corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C).

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack | 0.2589 ns | 1.6755 ns | >= 0 |
| worst hold slack | 0.3046 ns | 0.0996 ns | >= 0 |
| detailed-route DRC, antenna nets, unrouted nets | 0, 0, 0 | | 0 |

| figure | value |
|---|---|
| cells after synthesis (the flow's synthesis statistics) | 1928, 34328 um2, of which 384 flops |
| standard-cell area after routing (the flow's final report) | 40062 um2, 47 % of the core |
| die area (the flow's floorplan) | 107558 um2 |
| flow run time | 6 minutes on two cores beside other runs, 310.5 CPU s |

Before the dcc step the flow bench of the CI run of 46f6e3c read setup slacks of 0.3542 ns (slow)
and 1.7087 ns (fast), hold slacks of 0.1418 and 0.1112 ns, 1941 cells with 375 flops, and 4
minutes alone (11 beside CI's other benches). The tightest setup path at slow now runs inside
tx_slicemap, from its registered pull-up count to the clamped N (flow/timing.tcl's report at
slow). The flow's finish report lists no slew, capacitance or
fanout violations. The router's DRC, the antenna check and the count of unrouted nets are the
only physical checks run on the routed logic; the kit's KLayout DRC and an LVS of it were not
run. The lane benches use the logic's separate Yosys netlists on the typical Liberty (make
netlist), not this routed one.

## Plots
- doc/channel_loss.png: |SDD21| of the 6 dB and 9 dB channel models, the channel bench's RLGC
  ladders in ngspice (benches/channel_plot.py, make plots).
- doc/eye_tt.png, doc/eye_slow.png, doc/eye_fast.png: far-end eyes of the lane bench, extracted
  (benches/eye_plot.py on the CI run's lane.raw at each corner).
- doc/sst_out_layout.png, doc/cal_rep_layout.png: the layouts of sst_out and cal_rep with
  their pins (layout/plot.py, make layout-plot).
- doc/training_trace.png: the two searches of tx_cal in the logic bench (RTL in Icarus) on the
  replica table of each corner, which make cal-tables writes from the cal_rep and cal_cmp decks,
  schematic (benches/training_plot.py, make training-plot).
- doc/dcc_settling.png: the duty of ck - ckb against time from dcc_en with a 45 % clock, at every
  corner and both ends of temperature and supply, dcc bench, schematic (benches/dcc_plot.py,
  make dcc-plot on the runs of make dcc-sweep).
