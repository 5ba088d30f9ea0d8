# Benches

The benches are plain ngspice decks in benches/. Each one drives a block, or the whole lane, from
sources with a real impedance and real edges into the next stage as its load, and prints its
figures as `name = value` lines from `.meas`; the unit is the name's suffix (`_ps`, `_ns`,
`_mv`, `_ff`, `_ohm`, `_pct`, `_ma`, `_ua`), and a name ending in `_ok` is a flag, 1 when its
check holds. Intermediate `.meas` values are printed too and are in seconds, volts or amperes.

A leaf deck runs alone at one corner with `signoff sim signoff/lane.toml NAME --corner C` (the
pad deck with `signoff sim signoff/sst_out.toml pad --corner C`); the blocks bench runs the leaf
decks whose figures rows read (div5, ser5, rtm_mux) at every corner, and `make leaf-figures` the
other three (clkbuf, predrv, sst_leg), whose figures only the datasheet quotes. The decks div5,
ser5, rtm_mux, cal_rep, cal_cmp and sst_pad are written by the scripts in benches/gen/
(`python3 benches/gen/gen_NAME.py`); the lane and word decks are completed by benches/lane.py, which puts the corner's models, the leaf cells, the
gearbox's cell netlist and the run's stimulus ahead of them. The datasheet gives the results
(Blocks and their figures, Lane).

## Common sources

**Half-rate clock.** Every deck that holds clkbuf feeds it the lane's clock: 1.5 GHz
differential, 0.7 to 1.1 V a side (0.4 V peak-to-peak a side, 0.8 V differential), 100 ps
0-100 % ramps (60 ps 20-80 %), through 50 ohm a side into clkbuf's AC-coupled inputs. The
clkbuf, div5, lane and word decks use pulse sources whose first ckin_p rising edge starts at
100 ps. The ser5 and rtm_mux decks use the same clock as a PWL source that starts at the
mid-level 0.9 V, so that clkbuf's input starts biased; its 50 % points fall at 150 ps + k x
333.3 ps, and rising edge k of the source is called source edge k.

**Supply.** The clkbuf and div5 decks ramp the supply from 0 to vdd over the first 1 ns, so
that the operating point is the unique all-off one; at full supply the loads' latches and
clkbuf's cross-coupled pairs are bistable and the solver fails at fast. Their figures are read
long after the ramp.

**Counted edges.** In the ser5 and rtm_mux decks a `.meas` finds a crossing by its count. ck's
vdd/2 crossings are counted from source edge 2 on: by then clkbuf's AC-coupled input has
settled (at ss, 1.14 V, -40 C clkbuf drops the clock's first rising edge), and rising crossing
k - 1 after source edge 2 answers source edge k at every corner, since a crossing lags its
source edge by 0 to one period. A data net's crossings are counted from a time where it has
been still for more than half a nanosecond at every corner. Each deck checks its counts in an
`_edges_ok` flag, and the row figures that depend on them read an impossible value when it is 0.

## clkbuf

Two clkbuf instances, each into the whole clock load of the lane: div5 running (rstn high), two
ser5 shifting (data static, ld low), rtm fed by the serialisers, the main and post mux2 with
150 fF on each output (32 pre-driver inputs and wire), 150 fF on ck300, and 40 fF a phase for
200 um of clock spine. Instance 1 is fed a 50 % clock; instance 2 the same clock with ckin_p
high for 55 % of the period and ckin_n its complement. The run is 8.5 ns; every figure is taken
from the cycle after 6 ns, when the input bias has settled (the delay is within 0.3 ps of its
final value by 3.2 ns). Crossings are at vdd/2 unless given.

| figure | definition |
|---|---|
| clkbuf_delay_ps | ckin_p rising through 0.9 V (after its 50 ohm) to ck rising |
| clkbuf_skew_ps | worse of \|ck rise - ckb fall\| and \|ck fall - ckb rise\| |
| clkbuf_duty_err_pct | worse of ck and ckb, \|high time / period - 50 %\|, 50 % input |
| clkbuf_duty_4555_pct, clkbuf_duty_err_4555_pct | ck's duty from the 55 % input, and its distance from 50 % |
| clkbuf_edge_ps | worst 20-80 % edge of ck and ckb, rising and falling |
| clkbuf_period_ps, duty_ck, duty_ckb | the period and each phase's duty (as a fraction), 50 % input |

## div5

One div5 fed by a real clkbuf from the lane's clock, with the clock load of the clkbuf deck
(its ser5 instances also take div5's ld). ck300 drives the clock pins of 35 of the kit's
sg13g2_dfrbpq_1 flops (the gearbox's) and 60 fF for 300 um of Metal2; ld drives the ld inputs of
the two ser5 and 20 fF for 100 um. rstn comes from a kit flop (sg13g2_dfrbpq_1) on ck with D
high, as a reset synchroniser gives it; its clear is the bench's reset request, through 50 ohm
with a 50 ps edge, released at 3.9 ns, so rstn rises one clock-to-q after a ck rising edge. The
run is 9 ns with the supply ramp; every divider figure is read after 3.3 ns.

The set-up of the block's two flops (div5_dff with clear, div5_dffs with set) comes from copies
beside the block: for each flop, 16 copies with D rising and 16 with D falling. Each D is
driven by an inverter of the NOR2's drive (0.8 / 1.4 um) from its own 60 ps source ramp through
50 ohm; copy k's ramp starts (305 - 12 k) ps before 4.0 ns, so its D crosses vdd/2 about 255
down to 75 ps before the capture edge at tt, in 12 ps steps; each copy's own D crossing is
measured. The copies are clocked by a differential source through 50 ohm with 48 ps 20-80 % edges
(clkbuf's edge at slow is 48 to 52 ps) and 40 fF a phase, so the capture edge lies at about
4.0 ns at every corner. A copy has captured when its clock-to-q is within 1.1 times that of the
earliest copy (10 % push-out); one that misses takes the data a period later, so every `.meas`
finds its crossing. A set-up below the grid's end reads as the grid's end.

| figure | definition |
|---|---|
| div5_period_ns | ck300 rising to rising |
| div5_ld_width_ps | ld's high time (one ck period: 666.7 ps) |
| div5_ld_delay_ns | ck300 rising to ld rising (three ck periods: 2.0 ns) |
| div5_ck300_edge_ps, div5_ld_edge_ps | worse 20-80 % edge of ck300 and of ld into their loads |
| div5_cq_ps | worst clock-to-D of the tightest full-period paths: ck rising to the D of flop A (after its NOR2) or of flop LB (after its NOR2 and inverter), both directions |
| div5_setup_clr_rise_ps ... div5_setup_set_fall_ps | smallest set-up that captured, by flop and D direction (capture edge less the copy's D crossing) |
| div5_setup_ps | the worst of those four |
| div5_margin_ps | 666.7 ps - div5_cq_ps - div5_setup_ps (row div5_window) |
| div5_reset_ok | 1 when ck300 first rises within half a period after the first ck rising edge after rstn rises, and ld first rises 3 to 3.5 ck periods after that edge |

## ser5

The lane's clock through 50 ohm a side into clkbuf, whose ck and ckb carry 25 fF of spine wire
each, and div5, with rstn from a 50 ohm source rising at 2.0 to 2.1 ns (more than 200 ps from a
ck rising edge at every corner); ck300 carries 100 fF for the gearbox's clock tree, ld the
lane's 8 fF of wire to both serialisers. Each of E and O is loaded with three words, on the ck
edges of source edges 7, 12 and 17 (div5 raises ld on the fourth ck rising edge after rstn,
that of source edge 6). Input d_i of E carries the bits of the number i + 1 over the three
words, d_i of O those of 6 - i, so a swap of two positions or a lost shift changes some bit.
The data sources drive through 50 ohm with 100 ps edges; word w is set 0.85 ns after the source
time of the edge that loads word w - 1, as the gearbox's standard-cell flops would set it.

E and O feed rtm through 4 fF each, rtm the main and post mux2, and the muxes the pre-drivers as
tx_driver connects them: a side's 13 main slices (sel low) and 3 post slices (sel high) as two
predrv instances with multipliers, enables high, their outputs loaded by one leg's gates a slice
(40 fF on pg, 15 fF on ng), and 52 fF of distribution wire a line.

The set-up copies run on ckc, from a second clkbuf on the lane's clock that carries the copies'
28 stages, so that ck keeps the lane's load. Each copy is launched by a flop on a clock of its
own (rail to rail, 80 ps ramps, 50 ohm, 10 fF of wire) whose edge moves by a step:

- shift path: a ser5_stage with ld high launches its q into the sh input of the stage measured
  (ld low, d at 0 or at 1), whose q drives a third stage's sh, as inside the block;
- load path: a copy of div5's ld flop (div5_dffs) and of its ld driver, taken from div5's
  netlist by the generator, drives the ld pins of two serialisers and 8 fF of wire; stage 0 of
  one serialiser is measured, each output loaded by 11 fF (rtm's input latch and 4 fF of wire).

Step n's launch edge lies at source edge 8 + 2n plus an offset, and ckc's crossing that answers
the same source edge, a clkbuf delay later, captures it. The offsets step by 5 ps where the
results lie at every corner, take one 40 ps step on each side of that range, and end with two
steps of ample set-up that give the clock-to-q reference. Rising and falling launches have
offset grids of their own, and copies start both low and high, so every step has both
edges. A copy's launched net toggles every second period, so a capture that misses takes it a
period late and the crossings stay one a step. A step passes when the measured stage's q holds
the new level half a period after the edge and its clock-to-q is within 10 % of the reference.
The set-up of a step is the capturing ckc edge less the launched net's crossing.

| figure | definition |
|---|---|
| ser5_order_ok | 1 when all 15 bits of each serialiser leave in order, q sampled at the ck falling edge in the middle of each bit |
| ser5_tcq_ps | worst clock-to-q of E and O, q rising and falling |
| ser5_setup_ps | worst set-up of the shift path (through sh, ld low) over d at 0 and 1 and sh rising and falling, each the smallest passing set-up |
| ser5_setup_step_ps | its resolution: the gap to the largest failing set-up below it |
| ser5_margin_ps | 666.7 ps - ser5_tcq_ps - ser5_setup_ps (row ser5_window; -666.7 when ser5_edges_ok is 0) |
| ser5_ld_setup_ps, ser5_ld_setup_step_ps | set-up of the ld pin from the ld flop's edge, worse of ld rising and falling, and its resolution |
| ser5_ld_cq_ps | worst delay from ck rising to ld, through div5's ld flop and driver (ser5_ldx_flop_ps and ser5_ldx_buf_ps split it) |
| ser5_ld_margin_ps | next ck rising edge less ld's crossing, less ser5_ld_setup_ps, worse of ld rising and falling (row ld_window) |
| ser5_ld_edge_ps, ser5_ldc_edge_ps | 20-80 % edges of ld and of a copy's ld |
| ser5_ckc_lag_ps | ckc's rising crossing less ck's, for one source edge |
| ser5_edges_ok | 1 when every counted ck and ckc crossing lies within a period after its source edge, ck300 first rises between the ck edges of source edges 3 and 4, and ld between those of 6 and 7 |

## rtm_mux

The clock, divider and loads of the ser5 deck, without the set-up copies: ser5 E and O, rtm,
the main mux (a = em, b = om) and the post mux (a = op, b = ep), the pre-drivers as loads. The
data are 40 bits of PRBS7, 1100000010000011000010100011110010001011, bit 0 first, as four
10-bit halves of words loaded on the ck edges of source edges 7, 12, 17 and 22; E carries bits
0, 2, 4, 6 and 8 of each half, O bits 1, 3, 5, 7 and 9. The serialisers then reload the last
half, so bits 30 to 39 repeat. The sources are those of the ser5 deck.

| figure | definition |
|---|---|
| rtm_mux_order_ok | 1 when dm is low before bit 0 and each of its changes through bit 43 falls in the half period that begins at the ck crossing that selects it |
| rtm_mux_dp_delay_ok | 1 when, besides, dp is low before bit 1 and each of its changes falls in the half period after dm's: dp is dm one UI later (row post_is_previous_bit) |
| rtm_mux_ck_dm_ps | worst delay from the selecting ck crossing to dm's crossing |
| rtm_mux_glitch_mv | largest excursion of dm or dp toward the other rail in the half period after a ck crossing where the bit does not change and did not change at the crossing before (the half period after a change holds that change's own settling at slow, where the mux takes about a UI); the half period is ck's own, picked out of a window that holds it for any clkbuf delay from 115 to 430 ps (row mux_glitch) |
| rtm_mux_skew_ps | main/post skew: worst \|t(dm) - t(dp)\| where both change on one crossing |
| rtm_mux_yyb_skew_ps | worst \|t(dm) - t(dmb)\| and \|t(dp) - t(dpb)\| |
| rtm_mux_edge_ps | worst 20-80 % edge of dm, dmb, dp and dpb, rising and falling |
| rtm_latch_dq_ps | worst delay through an rtm latch (em, om's master, om, ep, op) from its opening ck crossing; its data arrive while it is closed, so this is its clock-to-Q (row rtm_latch) |
| rtm_margin_ps | tightest window in rtm: each latch's closing ck crossing less its output's crossing after it opened (row rtm_window) |
| rtm_mux_edges_ok | 1 when every counted ck edge answers its source edge, div5 starts as in the ser5 deck and every latch delay lies within a period; otherwise the row figures read 1000 (delays, mV) or -1000 (margins) |

## predrv

Two pre-drivers, each driving one real leg of sst_out: xmain with sel low (the main path,
d = m) drives leg 0 of the P side, xpost with sel high (the post path, d = pb) leg 0 of the N
side; en_up and en_dn are high on both. Both are fed the same waveform on the input their path
uses, so their outputs should coincide and the difference of their delays is the main/post
skew; the other input of each complementary pair carries the complement. The data are 1010 at
3 Gb/s, as from mux2: 40 ps 20-80 % edges (66.7 ps linear ramps), each input through 200 ohm;
xpost has its own resistors, so the charge into m is xmain's alone. sel, en_up and en_dn are
static levels through 1 kohm.

Each driven leg sees its share of the driver's load, one leg of the 11 that make 50 ohm at tt:
550 ohm to vdd/2 and 18 fF (200 fF of pad over 11 legs). The other 30 legs of sst_out are off,
their gates held through 200 ohm. Figures come from the third period, after 1.33 ns.

| figure | definition |
|---|---|
| predrv_edge_ps | worst 20-80 % edge at pg and ng of both slices, rising and falling |
| predrv_delay_ps | worst delay of the main slice, input 50 % to pg or ng 50 % |
| predrv_post_skew_ps | worst difference between the main and the post slice's delays, edge by edge |
| predrv_input_ff | input capacitance of m: the charge into xmain's m over the third rising input edge (1420 to 1690 ps), over vdd |

## sst_leg

Four copies of sst_out with every gate static, each gate driven from a static level through 200
ohm (about the output resistance of the pre-driver's last stage). A leg is on with pg low
(pulling up) or ng high (pulling down), off with pg high and ng low. One transient of 1.7 ns.

- xl: one leg on a side, P leg 0 pulling up and N leg 0 pulling down, the rest off. The pads
  carry 200 fF each and 1100 ohm between them, the share of the 100 ohm differential load that
  one of 11 legs sees, so the leg stands at the whole driver's operating point (about vdd / 4
  across it, 0.55 mA at tt). Its current is read through a 0 V source between sst_out's pin and
  the pad node, 1.6 ns into the run; the rppd's share from the leg's internal drain node.
- xc: 11 legs on a side, the count at tt and the count after reset: the operating state after
  calibration.
- xk: 9 legs on a side, the fewest that calibration is expected to find at any corner: the most
  legs off.
- xo: all 16 legs off on both sides, both pins driven together about vdd / 2: a lane that is not
  driving.

**Pad-node capacitance.** In xc, xk and xo each pin is driven by a triangle of +/-30 mV about
its operating level (3/4 vdd on the P side, 1/4 vdd on the N side, vdd / 2 in xo), 333.33 ps a
ramp, so that one triangle is one 1.5 GHz period. At the middle of a rising and of a falling
ramp the pin stands at the same voltage, so the legs draw the same conductive current there and
the difference is the capacitive one: C = (I_rise - I_fall) / (2 dV/dt), with I the current
into the block and dV/dt = 0.06 V / 333.33 ps = 1.8e8 V/s, read at 1133.33 and 1466.67 ps on the
second triangle. An earlier sizing of the block measured it both this way and as Im(I/V) /
(2 pi f) from an .ac at 1.5 GHz, and the two agreed within 1.5 %.

| figure | definition |
|---|---|
| sst_leg_up_ohm, sst_leg_dn_ohm | voltage across the leg over its current, pulling up and pulling down |
| sst_leg_rppd_up_pct, sst_leg_rppd_dn_pct, sst_leg_rppd_share_pct | the rppd's share of the leg's voltage, each direction, and the smaller |
| sst_leg_updn_diff_pct | difference of the two leg resistances over their mean |
| sst_count_up, sst_count_dn | leg resistance over 50 ohm: the count that makes 50 ohm |
| sst_pad_cap_p_ff, sst_pad_cap_n_ff, sst_pad_cap_ff | pad-node capacitance with 11 legs on, each side and the worse |
| sst_pad_cap_k9_ff | the same with 9 legs on, the worse side |
| sst_pad_cap_off_ff | one side's capacitance with all legs off |

## sst_pad

sst_out's pad-node capacitance with the count of legs that calibration finds at the corner on,
given as the corner's parameter legs (11 at tt, 12 at slow, 10 at fast). Every gate is static
through 200 ohm: on the P side the first legs pull up (pg low), on the N side they pull down
(ng high), and the rest are off. The pins are driven by the triangles of the sst_leg deck and
the capacitance is measured as there. sst_out is the extracted layout where signoff has one,
the schematic with `--schematic`.

| figure | definition |
|---|---|
| pad_cap_p_ff, pad_cap_n_ff | pad-node capacitance of each side |
| pad_cap_ff | the worse side (row pad_cap) |
| pad_legs_on | the count of legs on |

## cal_rep

cal_rep with the bench currents and the board's 100 ohm rcal. The bench currents come from
cal_sources: a cascoded PMOS mirror sources 3 mA into irc, which cal_rep passes to rcal while
cal_on is high, and 6 mA into ical_dn, and an NMOS
mirror with a regulated cascode sinks 6 mA out of ical_up, each from 1 mA bench references;
0 V sources in ical_up and ical_dn read the currents. cal_cmp sits idle on the block's nodes.
cal_cmp and cal_rep are the first two instances, in that order, so that they draw the same
mismatch in every deck of a mismatch sample. cal_rep, cal_cmp and the sources have supplies of
their own, so that cal_rep's idle current is read alone.

The codes come as tx_cal gives them, each through 1 kohm (a small cell's output): cal_on and
half rise at 1 ns, the counts of both arrays rise together from 0 to 16 legs, 40 ns a count, and
cal_on falls at 700 ns; half stays high, so each reading includes the half leg. cmp is loaded by
tx_cal's first flop (the kit's sg13g2_dfrbp_1) and 5 fF of wire. The transient uses gear
integration (reltol 1e-4, 0.5 ns steps), as the cal_cmp deck.

| figure | definition |
|---|---|
| cal_rep_drop_dn_k0 ... k16 | V(repdn) with count k on, 1 ns before the next count |
| cal_rep_drop_up_k0 ... k16 | vdd - V(repup), likewise |
| cal_rep_vrcal, cal_rep_ircal_ma | V(rcal) and its current, V(rcal) / 100 ohm |
| cal_rep_ical_dn_ma_k8, _k16, cal_rep_ical_up_ma_k8, _k16 | the bench currents at counts 8 and 16 |
| cal_rep_idle_supply_ua, cal_rep_idle_ical_up_ua, cal_rep_idle_ical_dn_ua, cal_rep_idle_irc_ua | mean current from cal_rep's supply and through each bench pin (0 V sources, positive as a calibration drives it) over the last 100 ns, cal_on low |
| cal_rep_idle_ua | the largest magnitude of those four (design review R25: the pull-down switch left on passes its 6 mA through ical_dn, never through vdd) |

The cal bench (benches/lane.py, cal mode) also reads the run state after each calibration's
cal_on falls: the mean current into rcal (cal_rcal_run_ua, the largest over the four cases with a
resistor; row cal_rcal_off), from cal_rep's supply (cal_rep_run_ua) and through the bench pins
ical_up, ical_dn and irc (cal_rep_run_PIN_ua, 0 V sources), 100 to 200 ns after the fall, when the
replica's floating nodes have settled; cal_rep_run_largest_ua is the largest magnitude of them
over the calibrations (row cal_replica_off).

## cal_cmp

cal_cmp alone, loaded by tx_cal's first flop and 5 fF. The phases come as tx_cal's flops give
them, through 1 kohm with 100 ps edges; a decision is 43 ck300 cycles (143.3 ns): phi1 for 16
cycles, a gap of 1, phi2 for 24, strobe for 1 and a gap of 1. The mode input changes 1 ns
before a decision starts. rcal is 0.3 V through 100 ohm; repdn and repup come through 50 ohm (the
replica's node impedance) at 0.3 V + d and vdd - (0.3 V + d), changing in 1 ns ramps between
decisions. In each mode, 0 and then 1, one decision with the replica drop at the rail (d = 900
mV) is followed by a staircase of d from -2.5 to +2.5 mV in 0.5 mV steps. Gear integration with
0.5 ns steps: the trapezoidal rule leaves a slow tail of some 50 uV on the summing node that
0.05 ns steps of either rule do not show.

| figure | definition |
|---|---|
| cal_cmp_phi1_ns, cal_cmp_phi2_ns | the phases' lengths |
| cal_cmp_mode_j, cal_cmp_diff_mv_j | decision j's mode and its replica drop less V(rcal), in mV |
| cal_cmp_dec_j | cmp after the strobe as a share of vdd (cal_cmp_cmp_v_j in volts) |
| cal_cmp_settled_ns_j | time in phi2 with the comparator's output node d within 10 % of a rail |
| cal_cmp_az_m0_i, cal_cmp_az_m1_i, cal_cmp_az_step_ns | the summing node, 48 samples through phi1 after each mode's rail decision, and their step |
| cal_cmp_idle_ua | mean supply current over the last 100 ns, phases low |

benches/cal.py reads the log and prints the comparator's figures from these:

| figure | definition |
|---|---|
| cal_cmp_trip_mode0_mv, cal_cmp_trip_mode1_mv | each mode's trip point, midway between the largest difference read 0 and the smallest read 1 (cmp = 1 when the drop less V(rcal) exceeds it) |
| cal_cmp_offset_mv | the larger trip point, in magnitude |
| cal_cmp_margin_phi2_ns | the least time in phi2 with d settled, over the decisions at least 0.5 mV from their mode's trip point |
| cal_cmp_margin_phi1_ns | phi1 less the time the summing node takes to settle within 50 uV after the rail decision, worse mode |
| cal_cmp_margin_ns | the smaller margin |

## wiring (signoff/sst_out.toml)

benches/wiring.py reduces the rc netlist that signoff extracts from the drawn sst_out
($SIGNOFF_NETLIST with parasitics = "rc": Magic's resistance at the kit's target figures) for
the wiring rows. Each leg is found by connectivity from its rppd (the end on a pad net is the
pad end) and named from its gate pins; its parts run from the rppd's terminal nodes to the
pin nodes, the fingers of a transistor in parallel weighted by their width. The rppd carries
postsim=1, so the heads' contacts are the extraction's and are part of the leg's wiring. A
pin's node is the one that the netlist names after the pin, one a net. The current density
has no figure of signoff's: the script reads the GDS with klayout.db, cuts each metal polygon
into tiles of at most 0.25 um, joins them by the layer's sheet resistance and each cut by one
resistor (the kit's figures, SG13G2 Process Specification, sections 2.13 to 2.15), and spreads
the legs' simulated currents over that network.

| figure | definition |
|---|---|
| leg_NAME_PART_target_ohm | one leg's wiring from the rc netlist: supply and drain side of the pull-up and pull-down paths, pad end, and the sums up and down |
| leg_largest_target_ohm | the largest leg sum (row leg_wiring) |
| leg_spread_target_ohm | largest less smallest leg sum of a direction over both sides (row leg_match) |
| common_PAD_PART_target_ohm, common_largest_target_ohm | the path that a side's legs share: the largest transfer resistance between two legs of the side, to the pad pin or to a supply pin (row common_path) |
| leg_largest_max_ohm, leg_spread_max_ohm, common_largest_max_ohm | the same times 20/9, the kit's maximum over target Via1 to Via4 resistance, a bound above its maximum wiring |
| em_leg_current_largest_ma | the largest leg current in the electromigration case |
| em_LAYER_ma_per_cut, em_LAYER_ma_per_um, em_LAYER_narrow_ma, em_LAYER_ratio | worst current per cut, per um of metal, or in a line narrower than the kit's width for the per-um figure, and its ratio to the kit's limit |
| em_cont_head_ratio, em_rppd_ratio | the rppd heads' contacts (the leg current shared equally) and the rppd's current per um of width |
| em_worst_ratio | the largest of all ratios (row electromigration); the kit's limits are for 11 years at 105 C with no derating, so the IP's 125 C end is not covered by them |

The electromigration case is the largest DC leg current: N = 1, a held bit, every leg on
(Ku = Kd = 16), VDD at 1.26 V at the corner's process and temperature, into 100 ohm with the
pads. One operating point of tx_driver with the extracted sst_out, a 0 V source in each
transistor's source in the run's copy of the netlist, gives each leg's current; the network
carries those currents.

## wired (signoff/sst_out.toml)

benches/wired.py runs the calibration and the impedance with the wiring's resistance in the
replica and in the driver alike, on signoff's rc extraction of both cells. A DC sweep of the
count (0 to 16, through 1 kohm gate sources) gives the replica's drops with the bench currents,
rcal and the half leg on; that table goes to the logic's search in Icarus (the real tx_cal and
tx_slicemap) with an ideal comparator, the sign of the drop less V(rcal). At the counts found,
the driver's zout deck (the same deck as the blocks bench's) gives each side's impedance, a DC
deck forces the replica's 6 mA into each pad pin to read the driver's resistance there, and an
operating point of the replica with the half leg off gives its side of that comparison. All of it runs twice: on the rc netlist (the kit's target via resistance) and
on a copy with every wiring resistor scaled by 20/9, the ratio of the kit's maximum Via1 to
Via4 resistance to its target; every other layer's maximum is closer to its target, so that
copy bounds the maximum from above. Magic's rc extraction counts the rppd heads' contacts and
writes each rppd with postsim=1, with which the kit's model leaves them out of its heads, so they
are counted once. The replica's decks run KLU with a 1 Tohm shunt on every node (`rshunt`), which lets
dynamic gmin stepping find each operating point; without the shunt KLU found the extracted
replica singular and ngspice fell back to a transient ramp that took over 24 minutes a corner. A
deck whose log shows that ramp ("Transient op started") fails the bench.

| figure | definition |
|---|---|
| wired_ku, wired_kd (_max) | the counts that the search found on the wired replica |
| wired_zout_ohm (_max) | each side driving high and low, as zout_ohm (rows wired_zout, wired_zout_max) |
| wired_diff_SIDE_STATE_ohm (_max) | the driver's resistance at the pad pin with 6 mA, less the replica's at the same count with the half leg off |
| wired_replica_diff_ohm (_max) | the largest of those in magnitude (row replica_tracking) |
| wired_sim_cpu_s | CPU seconds of the bench's ngspice runs, both levels |

## lane

The corner's whole transistor data path: tx_lane (clkbuf with dcc beside it, div5, the gearbox's
cells, two ser5, rtm, two mux2 and tx_driver with its 32 pre-drivers and sst_out) with the lane's
clock and five supplies at the corner's vdd (gearbox cells; clocking and data path; pre-drivers;
legs; dcc), one source each so that each part's energy is read. It holds no calibration blocks
and no logic but the gearbox. tx_lane and tx_driver include none of their leaf cells:
benches/lane.py provides them, and the deck includes tx_driver, tx_lane and the channel.

benches/lane.py writes the stimulus: rstn from 50 ohm with a 100 ps edge, released 3.95 ns after
the clock starts, in a ck low phase; din0 to din19 from 50 ohm with 100 ps edges and 5 fF each,
ten words of PRBS7, each changing midway between two wclk rising edges; en_up, en_dn and sel
tied through 1 kohm to the levels the slice map gives at the counts that the logic's search finds
on the corner's replica table and the model's best N. wclk is loaded by 5 fF, a kit buffer's
input. Each pad carries 200 fF of pad and ESD, the pads feed the 6 dB channel, and the far end
carries 200 fF a pad and 100 ohm differential, the bench's receiver. ngspice's largest step is
20 ps. The run ends 21 UI after the last compared bit is sent (the latency, 12.6 to 13.9 UI at the
corners, that bit's UI and the two UI that the label-free centre leaves out): the pipeline's
fill, the compared bits and the channel's delay, no more.

dcc runs as with the mode on: dcc_en is tied through 1 kohm to vddd, as tx_logic drives it in
run, and dcc_rail carries 5 fF, its synchroniser's input. The deck does not simulate the loop's
settling. Beside its chain of decks, benches/lane.py runs the short deck of benches/dcc.py
(clkbuf and dcc on the lane's clock with the whole clock load, dcc_en rising at 25 ns, then 40 ns
and 20 periods) and writes the trim_p and trim_n at its end into the stimulus as `.ic` on
xlane.trim_p and xlane.trim_n. The bench fails unless the lane deck's log shows an operating
point as its initial transient solution, with every supply at vdd and both trim lines at those
values. The clock still starts at 0 s from levels that bias clkbuf's AC-coupled inputs for a
still clock, so its first periods are distorted while the coupling settles, and the loop
integrates that. Averaged over a period and read from the runs' lane.raw, trim_p - trim_n moved
38 mV from its start by 10 ns in the lane bench's run at tt, and was 7.4 mV from it when the
compared bits began to leave the pads (28.4 ns) and 2.0 mV at 35 ns; at slow with a 45 % clock
(below) it moved 39 mV by 15 ns and was 17.7 mV off at 28.7 ns and 8.8 mV at 35 ns. In the dcc
deck at tt with dcc_en high from 0 s and the same `.ic`, run once while designing, a 43 mV move
took the duty of ck - ckb to 48.6 %. lane_dcc_drift_mv prints the largest distance over the
compared bits.

| figure | definition |
|---|---|
| bit_errors, bits_compared | the 127 bits after the three words that fill the pipeline, sampled from the far-end differential voltage at the eye's best phase and compared with those sent |
| eye_height_mv, eye_width_ui | inner eye of the far-end differential voltage over those bits: at 64 phases across the UI, the lowest one less the highest zero; the height is the largest, the width the run of phases around it where it is positive |
| lane_latency_ui | wclk's first capture edge to the first compared bit at the far end, in UI, less the 60 bits sent ahead of it |
| lane_din_margin_ns | the least time between a din change and a wclk rising edge |
| energy_gearbox_pj_per_bit, energy_clock_data_pj_per_bit, energy_predrivers_pj_per_bit, energy_driver_pj_per_bit, energy_dcc_pj_per_bit | each supply's energy while the compared bits leave the pads, over 127 bits; dcc's is its own supply, vddk (budget 0.15 pJ/bit) |
| lane_dcc_drift_mv | the largest distance of v(trim_p) - v(trim_n) from its value at 0 s while the compared bits leave the pads, the 1.5 GHz ripple included |
| lane_dcc_settle_cpu_s, lane_sim_cpu_s | the CPU of dcc's short run and of the lane deck, each ngspice's own |

The blocks bench (the same script in its blocks mode) also prints, beside the rows' figures:
zout_swing_SIDE_DIRECTION_vNN_ohm, each side's impedance driving high and low with the pad held
at VDD/4, VDD/2 and 3 VDD/4 (a DC deck of two drivers at the counts found, dV/dI of the driver's
own branch current over +/-VDD/24 about each point, reltol 1e-4; zout_swing_ngspice_cpu_s its
CPU); model_eye_nN_9db_ui and model_eye_1e12_nN_9db_ui, the model's PRBS7 width and its 1e-12
width over the 9 dB channel at each N, and model_eye_width_9db_ui beside the stretch row's
model_eye_width_1e12_ui at the best N. The bathtub scans +/-1 UI about the main cursor and keeps
the UI centred on the eye's middle, the widest run of phases at its lowest bit error ratio.

## Lane with a distorted clock

`make lane-duty` runs the lane bench at slow with a 45 % clock (ckin_p above ckin_n for 300 ps
of the 666.7 ps period, between the middles of the 100 ps edges; LANE_DUTY sets another duty),
once with dcc on and once with it off. With dcc on, the lane deck starts from the trims that
dcc's own short run settles to on that clock; with dcc off, dcc_en is low, dcc holds both trim
lines at its midpoint and the deck has no `.ic`. lane.py takes the two settings as the options
`--clock-duty` and `--dcc` of its lane mode, or from LANE_CLOCK_DUTY and LANE_DCC, which is how
the target passes them through `signoff sim`; without them the lane bench runs as in CI. `make
-j2 lane-duty` runs both at once. signoff sim exits 1 on each because the energy row, held at tt,
has no figure at slow; a failure of the bench itself shows as its FAILED line in the summary.

Far-end inner eye at slow (Ku = Kd = 13, N = 1 in every run), on the extracted output stage and
replica as the lane bench uses them, every other block a schematic with estimated wire loads.
The width is read in steps of 1/64 UI. "The uncommitted tree with dcc" is the working tree that
added dcc to the lane, before its commit: its dcc had a 3 uA amplifier tail, a 24 um input pair,
one detector section and the converter-replica rail flag (Design failures, dcc), and its leaf
decks the reset and grids from before the trim stage; the lane deck and the clock are as committed.

| clock | dcc | eye height | eye width | bit errors | lane_dcc_drift_mv | run |
|---|---|---|---|---|---|---|
| 50 % | none (clkbuf without trim) | 584.9 mV | 0.906 UI | 0 of 127 | - | lane bench in the CI run of 713d72d |
| 50 % | on | 584.8 mV | 0.906 UI | 0 of 127 | 21.1 | `signoff sim signoff/lane.toml lane --corner slow` on the uncommitted tree with dcc |
| 45 % | on | 581.8 mV | 0.891 UI | 0 of 127 | 19.6 | `make lane-duty` on the uncommitted tree with dcc |
| 45 % | off | 573.5 mV | 0.875 UI | 0 of 127 | 1.5 | `make lane-duty` on the uncommitted tree with dcc |
| 50 % | on | 583.2 mV | 0.891 UI | 0 of 127 | 18.1 | lane bench in the CI run of 49b1ca5 |
| 45 % | on | 583.6 mV | 0.906 UI | 0 of 127 | 16.8 | `make lane-duty` on the tree of a27f2a8 |
| 45 % | off | 573.7 mV | 0.891 UI | 0 of 127 | 0.2 | `make lane-duty` on the tree of a27f2a8 (the dcc-off run began on c98c3fa, whose lane path with dcc off is the same) |

With dcc on, the 45 % clock cost 3.0 mV and one step of width against the 50 % clock of the same
tree; with dcc off it cost 11.3 mV and two steps. On the committed dcc (tree of a27f2a8) the
45 % clock with dcc on read as the 50 % one of CI (583.6 against 583.2 mV, a step wider); with
dcc off it cost 9.5 mV. With dcc on at 45 % the control was still
17.7 mV from the value its short run settled to when the compared bits began to leave the pads
(the start-up of the deck's clock, lane above), so the first of those bits may still carry part
of the input's duty error. Every run passed its bits without error. The energy of
the data path read 5.249, 5.244 and 5.239 pJ/bit in the last three rows, dcc's part 0.032,
0.033 and 0.026 pJ/bit (its bias and midpoint stay on with dcc_en low).

## word

The serialising path alone, din to dm, at every corner: clkbuf, div5, the gearbox's cells, ser5
E and O, rtm and the two mux2, wired and with the wire estimates of tx_lane, from the lane's
clock. The muxes drive the pre-drivers as tx_driver connects them at Ku = Kd = 11, N = 2: a
side's 9 main, 2 post and 5 disabled slices as three predrv instances with multipliers, their
outputs loaded by their legs' gates (40 fF on pg, 15 fF on ng a leg), 52 fF of distribution wire
a line. Controls are tied through 1 kohm. benches/lane.py writes rstn as in the lane deck and
din as a one walking through the 20 positions of 20 successive words, bit 0 first, then one
all-zero word.

| figure | definition |
|---|---|
| word_bit_errors, word_bits_compared | dm - dmb sampled at the eye's centre, found without the bits, and compared with the 400 bits sent at the lag with the fewest errors (rows word_order and word_bits) |
| word_latency_ui | that lag, in UI |

## dcc (benches/dcc.py residual)

clkbuf and dcc with the whole clock load of the clkbuf bench, from the lane's clock (0.7 to
1.1 V a side, 100 ps edges, 50 ohm) at 40 and then 60 % duty at its 0.9 V crossings, one deck
each. The supply rises over 1 ns (at full supply the loads' latches are bistable); dcc has a
supply of its own, as in tx_lane, there from the start (its midpoint and held trim lines take
25 ns to charge from a rising supply); dcc_en rises 12 ns after it, once clkbuf's input bias has
settled (at ss, -40 C, 1.14 V with mismatch the clock began as late as 6.7 ns), through 1 kohm as
tx_logic drives it; rail carries 5 fF. Each deck runs 200 ns after dcc_en, the settling row's
own limit, and 20 periods more: the residual is read over those 20 periods, so a loop that
settles anywhere inside the row's limit is read settled and one that has not is read as it is,
never in a window that assumes it has settled. The three whole periods before dcc_en are clkbuf
at mid trim (the trim held at dcc's midpoint). ngspice's largest step is 20 ps (40 ps moved the
residual at tt from 0.105 to 0.224 %: not kept). The rows run at every corner at both ends of
temperature and supply (the rows' `at`): twelve runs, two decks each, and the three corners' own;
and with 8 fixed-seed mismatch samples at ss, -40 C, 1.14 V (rows dcc_*_mismatch), where the
loop is slowest and clkbuf's error at mid trim largest. `make dcc-samples` runs the 8 samples at
tt's own temperature and supply, `make dcc-sweep` 45, 50 and 55 % at the twelve and at the
crossed corners; `make dcc-start` starts the control from both of its extremes (trim_p at 0 and
trim_n at vdd, and the other way round, as .ic at dcc_en's rise) at 40 % at ss, -40 C, 1.14 V.
CI prints each run's dcc figures, the samples' included. CPU (dcc_cpu_s, CI run of c9bc366 on 8
cores): 321 to 432 s a run at the twelve ends and tt's own, against 129 to 194 s with the 80 ns
window (CI run of bb2e992); the 8 samples 350 to 374 s each, about 2900 s together; the
detector-swapped fault reruns tt's own point alone. The bench's time-out is 15 minutes.

| figure | definition |
|---|---|
| dcc_residual_pct | the worst, over both decks, of \|duty - 50 %\| of ck - ckb over the 20 periods that follow dcc_en + 200 ns: the crossings that the muxes switch on (rows dcc_residual at both ends of temperature and supply, dcc_residual_corner at the corner's own, dcc_residual_mismatch in each sample); a clock stopped high or low reads its duty over that time (0 or 100 %), one that still runs but skips or splits periods there reads 50 % |
| dcc_residual_se_pct | the same of ck and of ckb alone, at vdd/2: printed |
| dcc_settle_ns | from dcc_en's rise to the end of the last period more than 0.5 % off; a loop still off in the last 20 periods prints 1000 (rows dcc_settle, dcc_settle_mismatch) |
| dcc_headroom_pct | the trim's nearest distance to either end of the span the amplifier drives it over (a DC run with the detector 0.2 V off either way), in per cent of that span, over the last 20 periods (rows dcc_headroom, dcc_headroom_mismatch); the rail flag rises at 5 |
| dcc_40_mid_duty_pct, dcc_60_mid_duty_pct, dcc_mid_error_pct | clkbuf's output duty at mid trim (the mean of the three whole periods before dcc_en) with 40 and 60 % in, and the larger \|duty - 50 %\| of the two: the error the loop starts from |
| dcc_overshoot_pct | how far past 50 % the duty went after dcc_en, on the side away from the mid-trim duty; the worst of both decks |
| dcc_stage2_edge_ps, dcc_trim_edge_ps | the slowest 20-80 % (of the supply) edge, rising or falling, of either chain's stage 2 output (bp, bn) and trim stage output (tp, tn) over the three periods at mid trim; 1000 where a swing falls short of 20 or 80 % of the supply |
| dcc_rail | the rail flag over the last 20 periods, 0 or 1 |
| dcc_ripple_mv | the 1.5 GHz component of trim_p - trim_n over the last 20 periods |
| dcc_supply_ua, dcc_power_uw | dcc's supply current over the last 20 periods, and that times its supply |
| dcc_40_*, dcc_60_* | each deck's own figures |
| dcc_start_*_rail_fall_ns | make dcc-start: from dcc_en to the rail flag's last fall; 1000 where it is still high at the end |

## dcc_loop (benches/dcc.py loop)

The opened loop at slow and fast, at both ends of temperature and supply. Two open-loop decks of
clkbuf on the lane's 50 % clock with the whole clock load, its trim lines forced 10 mV above and
below dcc's midpoint (so trim_p - trim_n is +/-20 mV), give from 10 ns the duty per volt of
trim, Kt, from the mean of the last 10 periods; an .ac of dcc with dcc_en high and clkbuf's
converters at their operating point, ck and ckb from sources at vdd/2 carrying a unit ac
difference, gives the detector's and amplifier's H (the trim difference) and the converters'
gates' difference C. The loop gain is -2 vdd Kt H(f) T(f)/T(0), where T = C/H is the
converters' response to the trim: ck's average moves by vdd per unit of duty and ckb's by -vdd.

| figure | definition |
|---|---|
| dcc_kt_pct_per_v | Kt, in % of duty per volt of trim_p - trim_n |
| dcc_loop_dc_gain | the loop gain at 1 kHz |
| dcc_crossover_mhz, dcc_phase_margin_deg | where the loop gain falls through 1, and 180 degrees plus its phase there (row dcc_phase_margin) |

## Channel and pads

The lane and driver decks include the channel model: chan6db and chan9db (ports near-end p and
n, far-end p and n, vss) and pad_esd (pad, vss), 200 fF for a bond pad and its ESD diodes, since
the kit's bondpad model is empty. Benches put a pad_esd at each end of each side and 100 ohm
differential at the far end.

Each side is the odd-mode line of the differential trace, a 50 ohm RLGC ladder referenced to
vss. The two sides are not coupled, so the even mode equals the odd mode and only SDD21 and the
differential pulse are meant to be read from the model. It has R, L and C elements only: LTRA
stalls the transient, and TXL and CPL have no valid ac. The ladder is a half shunt, n - 1 full
sections and a last section with a half shunt.

- Section: 8 ps, about 1.3 mm of build-up stripline at 6.1 ps/mm. L0 = Z0 td = 0.4 nH and C0 =
  td / Z0 = 0.16 pF are the external values; the section resonates at 1/(pi td) = 40 GHz, four
  times above the 10 GHz that a 333 ps pulse with 40 ps edges still carries.
- chan6db: 25 sections, 200 ps (about 33 mm), |SDD21| = -6.0 dB at 1.5 GHz. chan9db: 37
  sections, 296 ps (about 49 mm), the whole count nearest -9.0 dB; the loss in dB is not quite
  proportional to length, since the lossy line's impedance at 1.5 GHz is above the terminations'
  50 ohm. The internal inductance makes the group delay at 1.5 GHz 253 ps and 362 ps.
- Skin loss: R(f) = Rdc sqrt(1 + f / 100 MHz), the onset of a 13 um thick copper trace. Four
  series R-L cells with corners R_k / (2 pi L_k) of 0.1, 0.6, 3.6 and 21.6 GHz; their R_k
  (0.737, 1.631, 4.859 and 13.396 Rdc) are the non-negative least-squares fit of Rdc + sum R_k
  (f/f_k)^2 / (1 + (f/f_k)^2) to R(f), within 2.3 % from 0.1 to 20 GHz. The L_k add 1.74 nH a
  section at dc and vanish at high frequency. Rdc = 0.905 ohm a section (22.6 ohm a side in
  chan6db) is the one free value, set for -6.0 dB at 1.5 GHz; over 33 mm that is a narrow trace,
  lossier than most package routes.
- Dielectric loss: G(f) = 2 pi f C0 tan(delta) with tan(delta) = 0.02, the upper end of organic
  build-up films at a few GHz (a round value, not a vendor's). Three shunt series-R-C branches
  with corners 1 / (2 pi R_k C_k) at 0.5, 3.5 and 25 GHz and 1/R_k = x_k 2 pi f_k C0 tan(delta),
  x_k = 1.657, 1.103 and 1.625, the non-negative least-squares fit to G(f), within 2.3 % from 1
  to 20 GHz; below 1 GHz the dielectric loss is under 0.1 dB. The C_k add 14 fF a section at low
  frequency.

The channel's tests (ngspice 45) give |SDD21| at 1.5 GHz of -5.999 dB (chan6db) and -8.993 dB
(chan9db). A transient single-UI pulse (333.3 ps, 40 ps edges, 50 ohm a side) matches the
inverse FFT of the .ac response within 0.005 % of its peak for both. One section's R(f) and
G(f) follow the laws above within 3 %. Against a continuous line with the same Z and Y a
section, the ladder is within 0.16 dB (chan6db) and 0.23 dB (chan9db) up to 5 GHz and has 0.8
dB (1.2 dB) more loss at 10 GHz, the price of lumped sections. The pads are in none of these
figures.

## CPU

Every bench script prints its CPU: `BENCH_ngspice_cpu_s`, the sum of its ngspice runs' own
rusage, and `BENCH_cpu_s`, the script with every process it waited for (ngspice, Icarus, Yosys,
OpenROAD in the flow bench). `.ci/run` prints these for every bench run and fault rerun, then
its own total CPU (bash's `times`: every process it ran and waited for) and its wall time.
`python3 benches/cpu_table.py build/signoff --faults` sums a build tree's runs into the rows
below.

**Parallel runs.** signoff runs as many bench runs at once as the process has cores, one core
each. A bench script starts its first ngspice at once and each further one only while a core is
idle (the running count of /proc/loadavg, less the reader, below the cores of the process's
set), at most one a core, so a 2-core machine carries two ngspice runs, not six, and a machine
with idle cores lends them to the benches still running. The one exception is the lane bench's
logic-energy deck at tt, which needs nothing of the bench's other decks: it starts at once
beside the bench's own chain (replica, search, pulses, lane deck) and holds a place, so that
the chain's further decks wait for an idle core but the chain's first never waits for it. The
blocks bench runs its leaf decks, and its driver decks, beside its calibration and model in the
same way, as none needs another's result. The flow bench gives OpenROAD four threads, or as
many as the process has cores where that is fewer.

**Time-outs** are twice a bench's CPU on one core (signoff/lane.toml, signoff/sst_out.toml,
written beside each), from the CPU of the CI run of 606a2e9 and its 2-core run: lane 110
minutes (3249 s at tt, where the logic's energy runs), word 35, pad 5, wired 13, flow 40 (830
s); and, with a fifth more for a busy machine, from the CI run of 713d72d for the benches that
the second round trimmed: blocks 70 (1574 s at slow, and about 100 s more with the leaf decks'
10 ps steps), cal 26 (547 s), pulse 6 (115 s). The commit that ran first had them from single-bench
runs, some a few percent under twice the CPU that CI then measured (blocks 75, cal 32, pulse 7,
pad 4, wired 12); no bench came near them in any run.

**Where the CPU goes.** Before: the clean-clone CI run of 95855e6 on 8 cores (5773 s wall,
about 569 CPU minutes in all), whose benches printed no CPU of their own; the column is the sum
of ngspice's own elapsed time over each bench's runs, with 14 or more ngspice runs on the 8 cores
at a time, so above their CPU (the lane deck at tt: 1585 s elapsed, 1010 CPU s). First round:
the clean-clone CI run of 606a2e9 on 8 cores (4317 s wall, 25608 CPU s in all, 426 CPU
minutes), in which no more ngspice runs than cores ran at once, so elapsed and CPU agree within
6 %; the script's CPU is BENCH_cpu_s. Second round: the clean-clone CI run of 713d72d on 8
cores (2837 s wall, 18790 CPU s in all, 313 CPU minutes), the script's CPU. Seconds, summed over
the corners where a bench runs at more than one.

| configuration, bench | corners | before: ngspice elapsed | first round: ngspice elapsed | first round: script CPU | second round: script CPU |
|---|---|---|---|---|---|
| lane, blocks | tt, slow, fast | 5958, 6098, 5516 | 2096, 2207, 2025 | 1990, 2095, 1926 | 1508, 1574, 1528 |
| lane, blocks, 8 mismatch samples | tt | 3851 | 2057 | 1993 | 1320 |
| lane, lane | tt, slow, fast | 5648, 3617, 3575 | 3205, 1459, 1686 | 3057, 1387, 1610 | 2822, 1255, 1472 |
| lane, cal | tt, slow, fast | 1936, 1749, 1785 | 1050, 966, 1042 | 1016, 939, 1021 | 547, 488, 546 |
| lane, word | tt | 1435 | 1041 | 986 | 876 |
| lane, pulse | tt, slow, fast | 424, 324, 281 | 195, 222, 269 | 190, 216, 250 | 84, 105, 115 |
| lane, flow | (its own) | - | - | 830 | 748 |
| lane, logic | (RTL) | - | - | 5 | 5 |
| lane, fault cal_cmp_mode1_swapped (cal) | tt, slow, fast | 1812, 1758, 2057 | 1026, 949, 922 | 1003, 923, 922 | 505, 503, 498 |
| lane, fault post_wrong_side (pulse) | tt, slow, fast | 236, 213, 274 | 239, 262, 205 | 235, 258, 202 | 84, 101, 69 |
| sst_out, pad (a deck) | tt, slow, fast | 304, 305, 310 | 117, 117, 114 | - | 96, 97, 98 (elapsed) |
| sst_out, wired | tt, slow, fast | 349, 246, 306 | 276, 260, 367 | 272, 257, 363 | 198, 190, 233 |
| sst_out, wiring | tt, slow, fast | - | - | 53, 57, 59 | 45, 55, 52 |
| cal_rep, wiring | tt, slow, fast | - | - | 172, 141, 192 | 132, 118, 167 |
| all benches | | 50367 | 24373 | 24625 | 17948 |

The rest of CI's CPU is the set-up, the layouts and netlists, pytest (537 tests, 153 s wall in
the second round) and signoff's own DRC, LVS and extraction. signoff's spec phase of
signoff/lane.toml took 2912 s in the first round (3371 before) and 1942 s in the second, its
faults 608 s (1730 before) and 301 s. In the first round the lane bench at tt was the longest
(50 minutes wall): its logic-energy deck held the bench's first place from the start, so on a
full machine its other decks waited for idle cores. In the second round the longest were the
blocks benches (1667 to 1754 s wall) and the lane bench at tt and fast (1647 and 1655 s), the
logic's energy beside the lane's own decks. The wired and pad benches were not changed: their
figures there are this machine's spread between runs.

What changed, each kept only where the bench's figures stayed within the stated tolerances of
the run before (below):

- KLU in every transient deck that lacked it: the leaf decks (clkbuf, div5, ser5, rtm_mux,
  predrv, sst_leg, sst_pad), the word deck and the calibration decks (none runs .noise or an HBT
  operating point). The pad deck went from 304 to 107 s, the leaf decks by 40 to 58 %, every
  figure of theirs the same to the digits printed.
- Pulse decks: one driver a deck (two in one cost 2.4 times one), the 5 ps step guides over
  -0.25 to 3.5 UI from the one's leading edge in place of 5.0 UI (85 against 110 CPU s a driver
  at tt, the model eye within 0.05 mV); the model's best N found by climbing from N = 0 to 2 and
  one more while the eye still rises, as the eyes of every corner rise to one peak and fall (3 or
  4 decks a channel in place of 5 to 7).
- The lane deck ends 21 UI after the last compared bit is sent, 32 UI sooner: the figures of
  the CI run of 95855e6 read again on its records cut there were the same to the last digit.
- The calibration decks: the replica's and the decisions' at ngspice's default reltol (the
  drops within 2.4 uV, every decision alike at tt, slow and fast), the decisions' with a 1 ns
  largest step; the comparator's keeps reltol 1e-4.
- clkbuf, predrv and sst_leg, whose figures no row reads, left the blocks bench for `make
  leaf-figures`; their figures there at 606a2e9 were those of the CI run of 95855e6.

Figures with a tolerance, the CI run of 95855e6 against that of 606a2e9. Every other figure of
the lane, blocks, cal, word and pulse benches and of the wired and wiring benches printed the
same digits in both; cal_rep's idle currents moved by 1e-6 of themselves, a wire that carries no
current read 7.3e-16 and then 6.8e-16 mA, and the pad bench at slow runs with 13 legs on since
f5248c8 (the count that calibration finds there), so its figures there differ by design.

| figure (tolerance) | tt | slow | fast |
|---|---|---|---|
| far-end eye height (1 mV), width (0.005 UI) | 627.928 mV, 0.9375 UI, both | 584.901 mV, 0.9062 UI, both | 645.748 mV, 0.9219 UI, both |
| model eye height at the best N, lane and blocks (1 mV) | 635.375 -> 635.365 mV | 606.809 -> 606.778 mV | 660.135 -> 660.147 mV |
| model eye width at the best N (0.005 UI) | 0.953 UI, both | 0.938 UI, both | 0.906 UI, both |
| model 1e-12 width, 9 dB (0.005 UI) | 0.755848 -> 0.755853 UI | 0.777014 -> 0.776649 UI | 0.748930, both |
| pulse bench's model eye (1 mV) | 515.221 -> 515.178 mV | 465.855 -> 465.807 mV | 558.237 -> 558.265 mV |
| zout (0.02 ohm), wired zout | the same | the same | the same |
| de-emphasis error and span (0.01 dB) | the same | the same | the same |
| energy per bit (0.2 %) | 6.42931 pJ, both | | |
| div5, ser5, ld and rtm windows (2 ps) | the same | the same | the same |
| current into rcal in run state | 4.85679 -> 4.85662 nA | 41.0487 -> 41.0489 nA | 1.06172 -> 1.06149 nA |

Second round, each again kept only within the tolerances (single decks first, Design
failures, CI run time; then the CI run of 713d72d):

- The replica's drop at each count as an operating point (a .dc sweep of the count, the codes
  as levels of the swept source, 1 Tohm on every node for the floating nodes of the off
  switches) in place of 40 ns of transient a count: 30 against 100 CPU s, in every run of the
  replica table (blocks, lane and cal benches, each mismatch sample, the cal fault's rerun).
  Every count found alike; the transient's drop up at counts 3 and 4 had not settled, the
  operating point is the settled value.
- The comparator deck with a 2 ns largest step (72 CPU s, every decision alike, settling times
  within 0.15 ns); the five calibrations with a 10 ns largest step (132 against 167 CPU s, every
  decision alike, the rcal current within 0.02 %).
- The ser5 and rtm_mux decks with a 10 ps largest step (5 ps before). The CI run of 713d72d had
  20 ps in them and in the div5 deck, which moved the div5 and ser5 windows at fast by 2.5 and
  2.2 ps, outside the 2 ps tolerance (table below); div5 is back at its 10 ps and ser5 and
  rtm_mux at 10 ps since, checked by the blocks bench at each corner.
- The pulse bench simulates its row's N = 2 alone; its N = 0 pulse fed no row.
- The blocks bench runs its leaf decks and its driver decks beside its calibration and model,
  and the lane bench its logic-energy deck beside its chain (Parallel runs, above).

Figures with a tolerance, the CI run of 606a2e9 against that of 713d72d: every figure of the
lane, cal, word, pulse, wired and wiring benches and of the blocks bench but its leaf decks'
printed the same digits in both, the far-end and model eyes, zout, return loss, de-emphasis,
energy, counts and decisions included, but the rcal current in run state (4.85662 -> 4.8571 nA
at tt, within 0.01 %) and the replica's run-state current (4.640 -> 4.794 nA at tt, a leakage
averaged over 100 ns that the calibrations' largest step moves). The leaf decks' windows and the
mux glitch, with the final 10 ps steps checked by `signoff sim signoff/lane.toml blocks --corner
C --samples 0` at each corner:

| figure (tolerance) | tt: 606a2e9, 713d72d (20 ps), 10 ps | slow | fast |
|---|---|---|---|
| div5 window (2 ps) | 358.394, 357.476, 358.394 ps | 244.209, 243.534, 244.209 ps | 439.934, 437.396, 439.934 ps |
| ser5 window (2 ps) | 365.933, 365.935, 365.699 ps | 237.446, 236.874, 237.338 ps | 451.069, 448.922, 450.417 ps |
| ld window (2 ps) | 365.174, 364.911, 364.847 ps | 241.900, 242.138, 241.780 ps | 442.631, 442.143, 442.535 ps |
| rtm latch clock-to-q (2 ps) | 102.662, 103.371, 102.857 ps | 142.667, 142.846, 142.714 ps | 73.679, 74.748, 73.943 ps |
| rtm window (2 ps) | 229.994, 229.756, 229.848 ps | 188.810, 188.538, 188.743 ps | 259.127, 257.326, 258.836 ps |
| mux glitch (no tolerance; limit 100 mV) | 0.661, 0.564, 0.633 mV | 0.514, 0.431, 0.472 mV | 0.817, 0.664, 0.567 mV |

div5's deck is again as in 606a2e9 (10 ps, its own step), so its figures are those of that run.

**Two cores.** `taskset -c 0,1 bash .ci/run` on a clean clone of 606a2e9 with an empty HOME,
stopped unfinished at 120 minutes, CI's limit. By then: set-up, the layouts and pytest (536
passed, 163 s) and signoff/cal_rep.toml (SIGNOFF PASS) in 12 minutes; in signoff/lane.toml the
lane bench at its three corners, two at a time, in 66 minutes (tt 54 minutes wall and 3249 CPU
s, inside its 110-minute time-out; slow 1391, fast 1846 CPU s), the blocks bench at tt and slow
in 35 and 38 minutes (2120 and 2280 CPU s) and three of the eight mismatch samples (270 to 307
CPU s each). Left: the blocks bench at fast and five samples, the cal, pulse, word, logic and
flow benches, the faults' reruns and signoff/sst_out.toml, about 11500 CPU s by the 8-core run's
figures, so the whole would take about 215 minutes on 2 cores. Each bench ran within its
time-out; their CPU was 0.3 to 21 % above the 8-core run's (the lane bench at fast 1846 against
1610 s, a sample 307 against 253 s; single decks ran on the other six cores for the first 20
minutes).

`taskset -c 0,1 bash .ci/run` on a clean clone of 1c029a4 (the second and third rounds) with an
empty HOME, on 2026-12-21 while single decks and benches of other work ran on the other six
cores: passed alike (cal_rep SIGNOFF PASS; lane SIGNOFF PASS, 34 of 34 rows, 3 of 3 faults;
sst_out SIGNOFF OPEN on pad_cap alone) in 5465 s wall (91 minutes, within 100) and 9565 CPU s
(159 minutes, within 3 hours); the lane's rows 3896 s, the faults 872 s. Each bench's CPU was
about half the 8-core run's (lane_sim_cpu_s 503 / 441 / 565 s at tt / slow / fast against
1074 / 852 / 992; the logic's energy 754 against 1449): two ngspice runs on two cores each ran
about twice as fast a CPU second as eight on this machine's 8 cores.

**dcc.** The CI run of 2f0f7f0 on 8 cores (a clean clone, an empty HOME, on a quiet machine: the
lane's rows in 1369 s, the faults' reruns in 1031 s, 2606 s wall and 14179 CPU s for the whole
up to its failed faults check, which stopped it before signoff/sst_out.toml; Design failures, dcc)
gives dcc's share: the dcc bench 142 to 189 CPU s a run, twelve runs (2002 s), the dcc_loop
bench 30 to 42 s a run, eight runs (272 s), dcc's short run before each lane deck 38 to 49 s.
The detector-swapped fault reran the twelve dcc runs one after another, most of the faults'
1031 s; it now aims at a row of three runs (dcc_residual_corner), which the rows' bench runs add
beside the lane's chain. The lane deck's own CPU, against the deck before dcc in paired runs on
one core each: -0.2, +1.7 and +5.5 %; with the short run, 8 to 14 % (the aim was 10 %).

**dcc in the lane deck.** The lane deck of the uncommitted tree with dcc (clkbuf's trim stage
and converters, dcc, its wires and supply) and that of 713d72d, both at tt, ran three times side
by side, each ngspice alone on one of three cores while other work held the other five: 559.0
against 568.5, 577.5 against 576.6 and 544.7 against 574.5 CPU s, so 0 to 5.5 % more (2.3 % over
the three). The deck of 713d72d gave that CI run's eye to the digit. dcc's short run (78 ns of
clkbuf and dcc with the whole clock load) took 52.4 CPU s beside the first pair and 59.9 to 73.1
s (68.8 s on average) in eight runs beside the third, 9 to 13 % of the deck of 713d72d. The deck
with its start therefore costs 11 to 18 % more than before, which misses the aim of at most
10 %; the short run is most of it. In the lane bench's own run at tt on the uncommitted tree
(`signoff sim signoff/lane.toml lane --corner tt --samples 0` on three cores, the two runs of
`make lane-duty` beside it for most of its time) lane_sim_cpu_s read 497 s, lane_dcc_settle_cpu_s
61 s and lane_cpu_s 1513 s, against 1074 s for the deck and 2822 s for the bench in the CI run of
713d72d on its full 8 cores.
