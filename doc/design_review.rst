Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation (R1 to R11, and
a second review whose case 1 held), and the first lane was reviewed once by reading its netlists
and running four short decks (R12 to R14). The complete lane was reviewed once (R15 to R18), the
architecture's revision 4 once by reading (R19 to R22), the tests once (R23, R24), and the drawn
replica and wiring once (R25 to R29), and the dcc loop with a test audit once (R30 to R32; R35
from the review of revision 6). Each
finding has one row: the case that fails, its severity, the fix, the test or run that covers
it, and the latest result. Results of R1 to R14 are from schematic simulations, "CI" being
``signoff run signoff/lane.toml`` as ``.ci/run`` calls it in the run of commit 49bb238 on
2026-12-20; "sim" is a single bench run with ``signoff sim CONFIG BENCH --corner CORNER``.
R15 onwards name their runs in the row.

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
   * - R15
     - The calibration could not see the drawn output stage's wiring: one cut a level on each
       leg's path (about 90 ohm a leg), a schematic replica, so the search still found 12 legs at
       slow; zout with that wiring 58.6 to 60.2 ohm at every corner. Capacitance-only extraction
       hid it.
     - high
     - The leg drawn once (layout/leg.tcl) with via arrays on every path, TopMetal1 supplies fed
       from both ends, one pad tap a side; cal_rep drawn from the same leg and bus, force and
       sense meeting at the tap's place; the zout bench runs on signoff's rc extraction of both,
       which serves (it splits each leg's path, 12 s for sst_out), and on a copy with every wiring
       resistor scaled by 20/9, a bound above the kit's maximum.
     - signoff/sst_out.toml at tt, slow and fast: wired bench (rows wired_zout, wired_zout_max,
       replica_tracking), wiring bench (rows leg_wiring, leg_match, common_path).
     - CI of 95855e6: wired zout 51.4 to 51.7 / 49.9 to 50.6 / 49.4 to 50.6 ohm at tt / slow /
       fast (counts 11, 13, 10), at the bound 48.9 to 49.2 / 48.6 to 51.6 / 48.0 to 51.5; driver
       less replica at most 0.09 ohm (0.21 at the bound); leg wiring 9.84 ohm, spread 0.33, common
       path 0.39 ohm. The old layout with the schematic replica gave 59.5 ohm at tt in the same
       bench (a sim before 9f3bee0).
   * - R16
     - Single cuts carried a leg's 0.5 to 0.6 mA against the kit's 0.4 mA a cut; the pad bus and
       supply stripes were never checked.
     - high
     - Via arrays sized on the current case of R22, wires from the kit's mA/um figures, the
       nmos as 12 fingers of 0.8 um (0.33 mA a source strip), the rppd 2.8 um wide (eight
       contacts a head, 0.7 mA/um); benches/wiring.py solves the drawn wiring as a network and
       reports the worst current per contact, cut and um of metal and rppd.
     - Row electromigration of signoff/sst_out.toml at every corner and of signoff/cal_rep.toml
       (the replica's 6 mA and 3 mA paths); tests/test_wiring.py on drawn structures of known
       cuts.
     - CI of 95855e6: sst_out worst ratio 0.71 / 0.62 / 0.82 at tt / slow / fast (a pmos source
       strip); the old layout gave 4.4 / 3.8 / 4.9. cal_rep 0.34 at every corner.
   * - R17
     - The 3 mA into rcal ran after calibration and the bench mirrors' references were not
       counted: about 2.6 pJ/bit left out of the energy.
     - medium
     - cal_rep passes irc to rcal through a switch on cal_on (force at irc, sense at the rcal
       pin, so the comparison does not see it); the README and the datasheet say what the energy
       counts and that the bench's own bias references are outside the IP.
     - cal bench at every corner: the run-state rcal current (row cal_rcal_off); cal_rep.toml
       rows idle_current and rcal_current.
     - sim of the cal bench: rcal current in run state 0.005 uA at tt, 0.041 uA at slow (3 mA
       before); counts and decisions unchanged.
   * - R18
     - The model's eye width was scanned about the pulse's peak: 0.78 UI at tt against the
       transistors' 0.95 at the same codes.
     - low
     - The scan is centred on the middle of the widest run of open phases, as the lane's
       measurement is.
     - tests/test_model_eye.py: a known-answer lobe with its peak at either end, which the old
       scan fails; the lane bench prints model_eye_width_ui beside eye_width_ui.
     - sim, blocks and lane at tt: model 0.953 UI, lane 0.953 UI (the old scan 0.781).
   * - R22
     - R16's largest leg current was understated: with N = 1 and a held bit a post leg pulls
       against the main legs, 1.5 to 1.8 mA against 0.5 to 0.6.
     - high
     - Cuts, wires and the rppd sized on that case at 1.26 V.
     - wiring bench: the case simulated at every corner on the extracted driver (N = 1, every leg
       on, 1.26 V), each leg's current into the network; row electromigration.
     - CI of 95855e6: the post leg carries 1.71 / 1.48 / 1.97 mA at tt / slow / fast.
   * - R23
     - The calibration's judges were untested or tested one way round: ``CAN_FAIL = ("open",)``,
       ``margins[-1]`` for ``min`` and the sweeps' counts swapped all passed.
     - medium
     - The judging pulled out of the cal bench into plain functions; known-answer tests on fake
       logs, the comparator's margin with the slower phase in each mode, a replica table of
       unequal counts (tests/cases/replica_unequal.txt) both ways round.
     - tests/test_lane.py (judge_case, cal_totals, check_both_sides), tests/test_cal.py,
       tests/test_sweeps.py.
     - Each named mutation, applied to a copy, fails at least one test (CAN_FAIL: 3 tests;
       either margin's ``[-1]`` or ``[0]``: 2; counts swapped: 1).
   * - R19
     - The CI budget had no arithmetic that reaches it: the lane deck cost 4 to 4.8 CPU s a UI
       for 252 UI, KLU alone would leave 5.4 to 6.7 of the measured 8 to 10 CPU hours, 150 to
       190 minutes on 2 cores against CI's 120.
     - medium
     - Each bench prints its CPU and CI its total; KLU in every transient deck; one pulse driver
       a deck over a shorter fine-step window; the model's best N found by climbing; the lane
       deck ends 21 UI after its last compared bit; the calibration decks at the default reltol
       and 1 ns steps; the leaf decks that no row reads moved to ``make leaf-figures``; a bench
       starts a further ngspice only on an idle core; time-outs twice the one-core CPU. Second
       round: the replica's drops as an operating point a count, larger steps in the
       comparator's, calibrations' and ser5 and rtm_mux decks, the pulse bench at its row's N
       alone, independent decks of a bench side by side. No row left CI; every figure within
       its tolerance (Benches, CPU).
     - CI prints each bench's CPU and its own total CPU and wall time; a whole run under
       ``taskset -c 0,1``.
     - CI run of 713d72d on 8 cores: 2837 s wall, 18790 CPU s (313 minutes), against 4317 s and
       426 CPU minutes in the CI run of 606a2e9 and 5773 s and about 569 CPU minutes in that of
       95855e6. Still 1.7 times the 3-hour goal and over the 30-minute aim. Under ``taskset -c
       0,1`` (commit 1c029a4): 5465 s wall (91 minutes) and 9565 CPU s, within 100 minutes. Open
       in signoff/pending, a target a bench.
   * - R20
     - The dcc's range was never checked where clkbuf needs it most: at slow and cold clkbuf
       passes 1.64 % out per % in, so 40/60 % needs about 16.4 % of trim there.
     - high
     - The trim acts on both edges of both chains through converters whose currents run from 0
       to twice the midpoint's, so the duty can be moved until a chain stops; the rows run at
       every corner at both ends of temperature and supply (ss, 1.14 V, -40 C among them), with
       40 and 60 % in; the trim's headroom is printed and held off the rail flag's 5 %.
     - Rows dcc_residual, dcc_settle and dcc_headroom (dcc bench, twelve runs); dcc_phase_margin
       (dcc_loop bench at slow and fast, both ends).
     - CI run of 49b1ca5, schematic: residual 0.02 to 0.31 % (0.12 % at ss, 1.14 V, -40 C), settled
       within 53 ns, the trim at least 40 % of its range from either end (42 % at slow and cold);
       phase margin 57 to 79 degrees. The fault tests/faults/dcc_detector_swapped.patch (the
       loop's sign reversed) fails dcc_residual_corner: 13.7 / 20.0 / 24.0 % at tt / slow / fast. The
       trim's span and starts from both extremes of the control: Sweeps, Duty-cycle correction.
   * - R21
     - tx_seq waited for a dcc that reported nothing: the settle step could only count cycles, a
       railed loop left 55 ps of duty error with a clean status, and writing dcc_en while running
       skipped the step.
     - medium
     - dcc's rail flag (a replica of each trim converter against a tenth of the midpoint
       current) through a two-flop synchroniser; the settle step a fixed wait of
       DCC_SETTLE_CYCLES = 128 ck300 cycles (427 ns), then the flag read; railed ends in FAIL with
       step 5; dcc_en is control bit 2, taken at the start only.
     - Logic bench cases dcc_tt, dcc_override, dcc_off_rail_high, dcc_railed,
       dcc_override_railed, dcc_rail_in_time, dcc_rail_too_late, dcc_written; the fault
       tests/faults/dcc_rail_ignored.patch on spec:logic_bench.
     - CI run of 49b1ca5: the logic bench 0 failures in 80430 checks over 32 cases, 8 of them
       dcc's; the fault tests/faults/dcc_rail_ignored.patch (the flag not read at the end of the
       wait) fails spec:logic_bench with 10 failed checks. With the loop's sign reversed, the rail flag
       rose in every run at slow (dcc bench under that fault, Design failures, dcc).
   * - R24
     - Tests copied signoff's own checks (the committed gearbox netlist against a rebuild, the
       planted faults applied and expected to fail), tests/test_gearbox.py planted RTL bugs by
       string replacement with no patch or header, ngspice and make in tests had no time-out,
       the logic-energy sign test passed with the sign flipped, and five committed plots did not
       say what generated them.
     - low
     - The copies deleted (tests/test_faults.py, the netlist comparisons of tests/test_gearbox.py
       and tests/test_logic_energy.py, the logic fault's run in tests/test_logic.py); the two RTL
       bugs are patches, tests/faults/gearbox_pairs_swapped.patch and
       gearbox_halves_swapped.patch, each opening with its deliberate-test-bug lines, applied to
       a copy with ``patch --fuzz=0``; every subprocess in tests/ has a time-out, several times its
       measured length, whose expiry fails the test; the energy is tested on resistors with DC
       currents (V^2/R T), through the bench's own deck reader; each committed plot carries a
       footer with its generator and run, and each has a make target (plots, eye-plots,
       bathtub-plot, training-plot, layout-plot).
     - pytest in CI (tests/test_gearbox.py, tests/test_logic_energy.py, every test file's
       subprocesses).
     - CI run of 606a2e9: 536 pytest tests passed in 157 s. On a copy outside CI, a flipped
       sign in each of the four energy parts, and a factor of 2, failed the new tests; the old
       inverter test had passed the clock's flipped sign. bathtub_slow.png was not redrawn
       (its sweep's records were not at hand): its generator draws the footer, the committed
       plot names its generator and source commit only.
   * - R25
     - cal_rep's run-state row read only the replica's supply: with the pull-down switch XMSD
       left on, the bench's 6 mA ran from the bench supply through ical_dn and the on legs to
       vss (9498 uA against 3500 in the bench supply at tt) while cal_rep_idle_ua read 0.045 uA
       and passed; 7.2 mW in run state that no energy row sees.
     - medium
     - 0 V sense sources in the bench pins ical_up, ical_dn and irc, in the idle bench of
       signoff/cal_rep.toml and in the cal bench's run window; idle_current is the largest of
       the replica's supply and the three pins, and the new row cal_replica_off in
       signoff/lane.toml the same over the five calibrations; the fault
       tests/faults/cal_rep_switch_dn_on.patch ties XMSD's gate to vdd in the drawn cell and its
       schematic alike, so that LVS matches and only the row can see it.
     - signoff/cal_rep.toml (idle bench, fault switch_dn_on); cal bench of signoff/lane.toml
       (cal_replica_off); tests/test_cal.py and tests/test_lane.py on the decks and their readers.
     - CI runs of 7e7c267 and 0d3aafa: idle_current 0.033 / 0.253 / 0.021 uA at tt / slow / fast, the fault
       caught (5997 / 5996 / 6000 uA through ical_dn, single runs on a patched copy);
       cal_replica_off 0.038 to 0.132 uA. XMSU and XMSR forced on (schematic runs on a copy):
       about 5990 and 2999 uA, both caught.
   * - R26
     - The wiring and wired measurements were untested where rows read them: 10 of 39
       mutations passed every test (the common path at the nearest leg, the worst over legs
       taken as the least, FORCE_A halved, the maximum-to-target scale inverted, sides, counts
       and directions swapped against stand-ins equal on every side, one leg's spread 0 by
       construction).
     - medium
     - Test structures of two to three legs a side at unequal distances from the tap (a hand-
       solvable rc netlist and GDS written with klayout.db); the worst over legs picked from
       unequal values in both orders; stand-in drivers and replicas whose pull-up and pull-down,
       sides and counts differ and whose resistance falls with the count; FORCE_A traced from
       the mirrors of benches/cal_sources.sp and the 20/9 scale checked against the kit's cut
       figures; a side with one leg fails instead of reading 0.
     - tests/test_wiring.py (67 tests), tests/test_wired.py (36), tests/test_driver_decks.py.
     - Mutations on copies outside the repository: 28 of wiring.py and 14 of wired.py, each
       failing at least one test (pytest, 7e7c267).
   * - R27
     - wiring.py extracted the layout a second time, on a raster network of its own (a GDS
       record reader among its 1,450 lines), and the rows took its figures, not those of
       signoff's rc netlist of the same GDS.
     - medium
     - The leg, match and common-path rows are reduced from signoff's rc netlist of sst_out;
       the common path is the largest transfer resistance between two legs of a side. The
       script keeps only the current per cut and per um of wire and rppd at the
       electromigration case, with the GDS read by klayout.db (pinned in requirements.txt).
       Counted this way each leg holds the rppd heads' contacts (postsim=1 on the extracted
       rppd leaves them to the extraction), which the network of its own had left out: the
       layout before the rebalance reads 13.94 ohm, against its 9.84.
     - wiring bench of signoff/sst_out.toml at every corner; tests/test_wiring.py.
     - CI runs of 7e7c267 and 0d3aafa: leg_wiring 14.11 ohm against 11 (open in signoff/pending, three
       layouts recorded), leg_match 0.49 ohm, common_path 0.42 ohm, electromigration 0.631 to
       0.899.
   * - R28
     - The statistical eye's bathtub was scanned from the main cursor - UI/2 to + UI/2, about the
       pulse's peak, where the eye over the 9 dB channel opens before the peak: the stretch
       row's 1e-12 width was cut.
     - low
     - model/stateye.py finds the eye's middle (the widest run of phases at the lowest BER, as
       the PRBS7 scan does) over +/- 1 UI and keeps the UI centred on it; the blocks bench prints
       the 1e-12 width for each N beside the PRBS7 width.
     - tests/test_model_stateye.py (an open lobe 0.35 UI before and after the peak: 0.816 UI,
       against 0.559 with the old span); stretch row in the blocks bench.
     - CI run of 0d3aafa, 9 dB channel at the best N by eye height: 1e-12 width 0.771 / 0.774 /
       0.793 UI at tt / slow / fast beside PRBS7 widths of 0.906 / 0.953 / 0.906 UI; by the
       1e-12 width alone N 2 is best at tt (0.836 UI).
   * - R29
     - The wired bench's replica decks hit a singular matrix under KLU (a gate fragment of the
       extracted legs), gmin and source stepping failed and ngspice fell back to a transient
       ramp: over 24 minutes a corner, so in a clean-clone CI run of 9f3bee0 on 6 cores the bench
       passed its 30-minute time-out at every corner and sst_out ended SIGNOFF FAIL.
     - medium
     - The replica's decks keep KLU and add a 1 Tohm shunt on every node (``rshunt=1e12``, 1.2 pA
       at the rail against the 6 mA read), with which dynamic gmin stepping finds each operating
       point; a deck whose log shows ngspice's transient ramp fails the bench; the bench prints
       its CPU (wired_sim_cpu_s) and its time-out is twice its CPU on one core, 12 minutes.
     - signoff/sst_out.toml, wired bench at tt, slow and fast under ``taskset -c 0,1``.
     - ``taskset -c 0,1 signoff run signoff/sst_out.toml`` on 95855e6: the wired bench took 183 /
       208 / 223 s wall at slow / tt / fast, 12-minute time-out, every row met (the whole
       configuration 15.7 minutes); CI of 95855e6 on 8 cores: wired_sim_cpu_s 318 / 210 / 287 at
       tt / slow / fast, wired zout 49.38 to 51.67 ohm, 47.98 to 51.61 at the bound, tracking
       within 0.093 ohm. CI run of 0d3aafa, the rebalanced leg on 8 cores: wired_sim_cpu_s 136 /
       134 / 154 at tt / slow / fast against the 13-minute time-out, wired zout 48.37 to 54.05
       ohm, 49.08 to 52.60 at the bound, tracking within 0.098 ohm; no deck fell back to the
       transient ramp.
   * - R30
     - The dcc bench read its residual 88 to 101 ns after dcc_en, a window that assumed the loop
       had settled, and no row ran dcc with mismatch: at ss, -40 C, 1.14 V, 40 % in, two
       mismatch samples read 0.837 and 1.220 % there, still settling.
     - high
     - The run lasts 200 ns after dcc_en (the settle row's limit) and 20 periods, and the
       residual is read over those 20 periods; a loop still off there prints 1000 ns. Rows
       dcc_residual_mismatch, dcc_settle_mismatch and dcc_headroom_mismatch run 8 fixed-seed
       samples at ss, -40 C, 1.14 V with 40 and 60 % in; make dcc-samples runs them at tt.
     - dcc bench (signoff/lane.toml), its three mismatch rows; CI prints every sample's figures;
       make dcc-samples.
     - Single runs of the kept circuit (schematic, ``signoff sim signoff/lane.toml dcc --corner
       slow --at temp=-40 --at vdd=1.14 --samples 8`` on the tree of 0b580b8): every sample met,
       residual 0.023 to 0.438 %, settled 78 to 193 ns, headroom 29.3 % at least; CI: see the
       README's table.
   * - R31 / R35
     - At slow and cold the starved trim stage amplified the clock's duty error at mid trim (40 %
       in read 61.6 %, one mismatch sample 72 %), its bias (vddk - Vsg) / Rb at 0.64 of tt's;
       the amplifier slewed at about 3 mV/ns; a constant-gm bias would fall to about 0.57.
     - medium
     - I0 a quarter of the saturation current of an always-on replica of stage 2's nmos at full
       gate drive (0.64 to 1.46 of tt's over the corners and ends, as stage 2's drive), mirrored
       10x (was 8x) into the trim stage; the amplifier's pair 8 um long for its gain, which the
       faster stage's smaller trim gain needs (Design failures, dcc). The class-AB output is not
       built: one adaptive-tail attempt failed and a dead-zone booster was ruled out on its
       in-band gm (signoff/pending, dcc:class-ab).
     - dcc bench: clkbuf's duty at mid trim with 40 and 60 % in, both stages' edges and swings,
       dcc's power and the overshoot at every corner and end; dcc_loop bench (dcc_phase_margin at
       slow and fast, both ends).
     - Single runs on the tree of 0b580b8 (schematic): at ss, -40 C, 1.14 V 40 % in reads 59.2 %
       at mid trim (61.6 before), the samples 56.7 to 72.3 %; the trim stage's slowest edge 119 ps
       there, stage 2's short of 80 % of the supply; phase margin 46.3 to 71.0 degrees; overshoot
       up to 1.9 % in the samples. The amplification with mismatch is smaller, not gone
       (signoff/pending, dcc:mid-trim).
   * - R32
     - 16 of 43 mutations of the dcc bench, the CPU table and the scheduling passed every test;
       test_missing_loadavg_fails waited forever on one core.
     - medium
     - Known-answer tests through run_figures, main_residual, main_loop, main_span and
       settled_trims on fake raw files and logs, both orders wherever a worst is taken; the
       ngspice cap with cores() made small; print_cpu with a child burning CPU; cpu_table's log
       depth and total on a fake tree; the control register's rail bit read before its status
       crossed, in the logic bench; the loadavg test with its own core count; make pytest runs
       on one core of the set.
     - tests/test_dcc.py, tests/test_duty.py, tests/test_lane_cores.py, tests/test_cpu_table.py,
       tests/tb_tx_logic.sv and tests/test_logic.py; CI's make pytest under taskset.
     - Each listed mutation was applied to a scratch copy and failed a test (one more, the
       length check of duty.edge_times, is equivalent: crossings raises on the same input); 713
       tests passed in 140 s on all cores and in 83 s under ``taskset -c 0``.
