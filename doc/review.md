# Review table: the design-review findings and what covers each

The findings are those of the design review of architecture revision 1 (R1 to R11); revision 2
carries their fixes. Each row names the test or run that covers the finding and its latest
result. Results are from schematic simulations; "CI run" means `signoff run signoff/lane.toml`
as `.ci/run` calls it (the figures of the last one are in the README's results table).
A second review of the plan added cases of its own (Second review of the plan: cases that held).

| id | finding | test or run | latest result |
|---|---|---|---|
| R1 | bits leave in swapped pairs | `word` bench (benches/lane.py word, benches/word.sp): a one walking through the 20 positions of 20 words, din to dm through the gearbox cells, div5, ser5, rtm and mux2 on transistors; row word_order (0 bits out of place) and word_bits; the lane's own comparison is against PRBS7 sent bit 0 first (rows prbs, prbs_typical); gearbox RTL and gate-level bench (tests/test_gearbox.py) with a planted pair swap | CI run (adf5c3c): 0 of 400 bits out of place at tt; PRBS7 0 errors in 127 bits at tt, slow, fast; gearbox bench 0 failures, the planted swap caught (1029 failures) |
| R2 | the post mux shows bit n, not n-1 | rtm_mux bench (benches/rtm_mux.sp), run by the blocks bench at every corner: rtm_mux_dp_delay_ok (dp = dm one UI earlier at every bit centre over 39 UI) and rtm_mux_glitch_mv; rows post_is_previous_bit and mux_glitch | CI run (adf5c3c): 1 at tt, slow, fast; glitch 0.8 / 1.1 / 0.8 mV |
| R3 | the impedance measurement reads 37.5 ohm from a perfect 50 ohm driver | tests/test_measure.py: zout_ohm on an ideal 50 ohm source per side reads 50, where dV over the injected current reads 37.5; the zout deck (benches/driver_zout.sp) on the ideal stand-in reads 50.00 ohm; rows zout, zout_mismatch | tests pass; on transistors at Ku = Kd = 11: 50.2 / 50.1 ohm at tt, 56.9 / 57.2 at slow, 44.4 / 45.2 at fast (not calibrated yet: pending) |
| R4 | de-emphasis reference wrong when Ku and Kd differ | tests/test_measure.py: slice_ratio_db(12, 13, 3) = 5.69 dB (not 6.02 nor 5.38); driver_figures with Ku != Kd; row deemph_error | tests pass; CI run (adf5c3c): largest error 0.031 / 0.053 / 0.022 dB at tt / slow / fast (Ku = Kd = 11) |
| R5 | a missing off-chip resistor ends the search at a small count | transistor runs with rcal open, shorted, 20 % off; the same cases in the logic bench | not built yet (cal_rep, cal_cmp, tx_cal): signoff/pending |
| R6 | N checked against the counts only when N is written | logic bench cases: override after N, cal_fail then N = 7 | not built yet (tx_slicemap): signoff/pending |
| R7 | the clock-seen time-out runs on the clock it waits for | logic bench: no-clock case ends in a readable FAIL; reset test with ck300 still | not built yet (tx_seq, tx_regs): signoff/pending |
| R8 | at slow a good calibration is declared failed | sst_leg bench at every corner (leg resistance and the count it needs, rppd share); rows zout at slow and fast | leg 550 / 621 / 487 ohm up at tt / slow / fast, counts 11.0 / 12.4 / 9.8, rppd 86 % at tt; zout rows wait for calibration (pending) |
| R9 | the lane deck would simulate calibration on transistors | lane bench: the deck holds the data path only (gearbox cells and analog leaves, static slice levels); lane_sim_cpu_s printed per corner by CI | CI run (adf5c3c): 1040 / 874 / 1180 CPU s at tt / slow / fast, about 90 ns simulated each |
| R10 | half-period flop hand-offs don't close at slow | div5, ser5 and rtm_mux benches print each window's margin at every corner; rows div5_window, ser5_window, ld_window, rtm_latch, rtm_window; the PRBS row at every corner | margins at slow (ser5 and div5 benches): div5 244 ps, ser5 314 ps, ld path 243 ps (after three attempts, Design failures), rtm latch 143 ps clock-to-Q, rtm hand-off 189 ps; rows met at every corner in the CI run (adf5c3c) |
| R11 | energy leaves out the replica current and the rest of the logic | lane bench: energy_pj_per_bit with its parts (gearbox, clocking and data path, pre-drivers, SST legs) at tt; row energy | CI run (adf5c3c) at tt: 6.04 pJ/bit = gearbox 0.11 + clocking and data path 1.45 + pre-drivers 1.41 + SST legs 3.08; the replica and the rest of tx_logic are not built yet (pending) |
