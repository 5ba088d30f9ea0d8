Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation (R1 to R11, and
a second review whose case 1 held), and the first lane was reviewed once by reading its netlists
and running four short decks (R12 to R14). Each finding has one row: the case that fails, its
severity, the fix, the test or run that covers it, and the latest result. Results are from
schematic simulations; "CI" is ``signoff run signoff/lane.toml`` as ``.ci/run`` calls it, here
the run of commit 49bb238 on 2026-12-20, and "sim" a single bench run with
``signoff sim signoff/lane.toml BENCH --corner CORNER``.

Severity: *high* breaks the link or a binding row at some corner; *medium* misstates a figure or
leaves a failure unseen; *low* costs margin only.

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 20 25 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - latest result
   * - R1
     - Retiming flops "E on ck, O on ckb" send bit 2k+1 before bit 2k: a word with only bit 0 set
       puts its one in the second UI; PRBS7 has 74 of 140 bits wrong.
     - high
     - rtm written edge by edge (em a latch open while ck is low, om a flop on ck rising); main
       mux a = em, b = om.
     - word bench: a one walking through the 20 positions of 20 words, din to dm on transistors
       (rows word_order, word_bits); the lane compares PRBS7 sent bit 0 first (prbs rows).
     - CI: word bench 0 of 400 bits out of place; PRBS7 0 errors in 127 bits at tt, slow and fast.
   * - R2
     - Post mux wired like main: the post legs carry the current bit inverted, de-emphasis 0 dB
       at every N.
     - high
     - ep and op copies of em and om through latches of the opposite phase; post mux a = op,
       b = ep.
     - rtm_mux bench at every corner: each change of dp falls in the half period after dm's
       (row post_is_previous_bit) and no glitch at a ck edge (row mux_glitch).
     - CI: post_is_previous_bit 1 at every corner, glitch 0.66 / 0.51 / 0.82 mV; also met at the
       four crossed corners (make crossed).
   * - R3
     - A 1 mA step injected at the pad divides between the driver and the 150 ohm path through
       the load: a perfect 50 ohm driver reads 37.5 ohm.
     - medium
     - dI is the driver's own branch current, read by a 0 V source between its pad pin and the
       pad node.
     - tests/test_measure.py on an ideal 50 ohm stand-in (50.00, not 37.5 ohm); rows zout and
       zout_mismatch.
     - CI: zout 50.07 to 50.21 ohm (tt), 52.14 to 52.36 (slow), 48.85 to 49.73 (fast) at the counts
       found; 8 mismatch samples 50.08 to 50.89 ohm.
   * - R4
     - With Ku = 12, Kd = 13, N = 3 the array gives 5.69 dB against references of 6.02 and
       5.38 dB.
     - medium
     - Slice-ratio value -20 lg(1 - N/Ku - N/Kd) in the model and the deemph_error row.
     - Known-answer test with Ku != Kd (tests/test_measure.py); row deemph_error at the counts
       found.
     - CI: largest error 0.034 / 0.059 / 0.019 dB at tt / slow / fast, N from 0 to the clamp.
   * - R5
     - rcal open: the search walks to a small count with no failure flag, and ideal bench
       current sources put tens of volts on the switches.
     - high
     - cal_fail outside 8..16 or when no count reaches 50 ohm; bench currents from transistor
       sources whose compliance ends at the rail.
     - cal bench at every corner: whole calibrations on transistors with rcal at 100 ohm, 20 %
       high and low, open and shorted (rows cal_rcal_flagged, cal_decisions); the same cases in
       the logic bench.
     - CI: open and shorted flagged (cal_fail, 11 legs kept) at every corner; 0 wrong decisions;
       120 and 80 ohm give counts 9 and 14 at tt. Also at the crossed corners.
   * - R6
     - N = 5 accepted at K = 12; a later override to 10 makes M = N (steady levels 0 V).
     - high
     - tx_slicemap clamps N every cycle to floor((min(Ku, Kd) - 1)/2) from the counts applied and
       sets a status bit.
     - Logic bench cases: override after N, cal_fail then N = 7 (row logic_bench).
     - CI: logic bench 0 failed checks of 63,808 over 24 cases (Icarus).
   * - R7
     - No ck300: a clock-seen time-out counted in ck300 never ends and no FAIL is written.
     - high
     - Watchdog and registers on the host clock hclk; ck300 seen through a synchroniser; resets
       assert asynchronously and release through a synchroniser in each domain.
     - Logic bench: no-ck300 cases end in a readable FAIL; reset test with ck300 still (rows
       logic_bench, logic_reset).
     - CI: logic bench no-ck300 cases end in FAIL, step 1, readable on hclk; reset test 0 unknown
       outputs.
   * - R8
     - Legs of 600 ohm with 80 % rppd round to 16 at slow, which was called a failure.
     - high
     - Leg 550 ohm at tt with the rppd at 85 % or more; 16 is valid; failure read from the
       comparator (search over 0..17).
     - sst_leg bench at every corner; the counts the search finds (blocks bench); row zout at
       slow and fast.
     - CI: counts found 11 / 12 / 10 at tt / slow / fast (the leg needs 11.0, 12.4 and 9.8); zout
       met at all three.
   * - R9
     - Simulating the bring-up calibration in the transistor lane costs about 100 CPU minutes a
       corner.
     - medium
     - The lane deck holds the data path only; its slice controls are static levels at the
       codes the logic found on the model.
     - Lane bench: CPU time of the deck printed per corner (lane_sim_cpu_s).
     - CI: 714 / 617 / 835 CPU s at tt / slow / fast (the lane deck alone; the logic's energy run
       beside it at tt, 944 s).
   * - R10
     - Flops on ckb fed from ck-launched flops have 323 ps for clock-to-q plus set-up at slow
       against 360 to 430 ps needed.
     - high
     - Half-period stages are latches of the opposite phase; flops only on full-period paths.
     - div5, ser5 and rtm_mux benches print each window's margin at every corner (rows
       div5_window, ser5_window, ld_window, rtm_latch, rtm_window); the prbs row.
     - CI: margins div5 358 / 244 / 440 ps, ser5 366 / 237 / 451, ld 365 / 242 / 443, rtm window
       230 / 189 / 259 ps at tt / slow / fast; the tightest crossing, slow_cold, keeps ld 222 ps
       against 216.7.
   * - R11
     - The 6 mA through the pull-up replica (2.4 pJ/bit) and the rest of the logic (about
       1 mW) were left out of the energy: 9.7 pJ/bit against 10.
     - medium
     - cal_rep passes the bench currents only while cal_on is high; the energy adds the rest of
       tx_logic in run state, simulated as cells.
     - Lane bench: energy with its parts at tt, the logic's cells and the idle calibration
       blocks simulated for 16 ck300 cycles in run state (row energy).
     - CI: 6.36 pJ/bit at tt: gearbox 0.11, clocking and data path 1.45, pre-drivers 1.41, legs
       2.70, rest of tx_logic 0.71 (the idle calibration blocks 0.0002).
   * - R12
     - The ser5 and rtm_mux benches fed clkbuf a rail-to-rail clock: its delay at slow is 239 ps
       there and 361 ps in the lane, so their edge searches would catch the wrong edge under
       the lane's clock.
     - medium
     - Every bench that carries clkbuf takes the lane's clock (0.7 to 1.1 V a side through
       50 ohm) and counts measured ck crossings.
     - ser5 and rtm_mux benches at every corner with an edge check that fails their rows when a
       counted edge does not answer its source edge.
     - CI: ser5 and rtm_mux edge checks pass at every corner; at slow_cold they caught clkbuf
       dropping its first edge, and the counts now start at source edge 2 (make crossed; Design
       failures, Crossed corners).
   * - R13
     - The shift path's set-up was measured through d with ld high; with ld low a rising sh
       fights the rail-side device: 240 to 251 ps against 184 ps.
     - medium
     - Set-up copies with ld low and sh driven by a real stage, at both word values.
     - ser5 bench, row ser5_window.
     - CI: shift set-up 197 / 283 / 140 ps at tt / slow / fast; ser5_window 366 / 237 / 451 ps.
   * - R14
     - The ld set-up copies took a 60 ps linear edge against div5's 74 ps at slow.
     - low
     - Copies driven by div5's own ld flop and driver into the real ld load.
     - ser5 bench, row ld_window.
     - CI: ld_window 365 / 242 / 443 ps at tt / slow / fast.
   * - S1
     - Second review, case 1: the comparator's sense and the phase lengths were undefined. A
       comparator built as cmp = 1 when V(repdn) > V(rcal) and a search that reads cmp = 1 as
       "this count reaches 50 ohm" walk to 0 at slow and leave the driver at 64 ohm, and no
       planned bench joined tx_cal to cal_cmp.
     - high
     - cmp = 1 means the replica's drop exceeds V(rcal) in both modes; phases fixed in ck300
       cycles (phi1 16, gap 1, phi2 24, strobe 1, gap 1); a bench drives cal_rep and cal_cmp
       with tx_cal's own waveforms.
     - cal bench at every corner: each decision of cal_cmp, strobed by tx_cal's waveforms from
       its Icarus run as PWL through 1 kohm, against the sign of the replica's drop less V(rcal)
       (rows cal_decisions, cal_decisions_checked); fault cal_cmp_mode1_swapped.
     - CI: 44 / 40 / 44 decisions judged at tt / slow / fast, none wrong (4 within 2 mV at slow,
       printed apart); the fault with mode 1's inputs swapped gives 9 to 11 wrong decisions and is
       caught.
