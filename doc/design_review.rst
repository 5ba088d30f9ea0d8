Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification (no simulation was part of that reading).
Each entry says what the plan left open, the rule the project now keeps, and where the case is
tested or listed. Cases that did not hold for the plan are not entered here.

Case 1: the comparator's sense, the phase lengths, and no bench joining the search to the comparator
-------------------------------------------------------------------------------------------------------

What the plan left open
    The architecture (Blocks, ports and budgets: cal_cmp; Logic: tx_cal) says what cal_cmp
    compares in each mode but not which way cmp points, and gives phi1, phi2 and strobe no
    lengths; a decision has only an upper bound (200 ns). A comparator designed as
    cmp = 1 when V(repdn) > V(rcal) and a search written as "cmp = 1: this count reaches 50 ohm"
    walk the count the wrong way: at slow the search would end at 0, set cal_fail and leave the
    driver at the default 11 legs (about 64 ohm a side). No planned row would see it: the logic
    bench reads decisions from the model, the comparator bench reports only an offset, and the
    lane deck has no calibration in it. A search that allows 30 ns a decision against a
    comparator that needs 100 ns would not be seen either.

Rule the project keeps (for cal_cmp and tx_cal when they are built)
    * cmp = 1 means the replica's drop exceeds V(rcal), in both modes: mode 0,
      V(repdn) > V(rcal); mode 1, VDD - V(repup) > V(rcal). A drop above V(rcal) means the
      replica is above 50 ohm, so the count is still too small: the search moves up on
      cmp = 1 and down on cmp = 0, and the result is the smallest count with cmp = 0
      (architecture, Counts and codes).
    * Phase lengths are fixed in ck300 cycles (3.33 ns each) and are named parameters of tx_cal:
      phi1 (auto-zero) 16 cycles, a gap of 1 cycle, phi2 24 cycles, strobe 1 cycle at the end of
      phi2, a gap of 1 cycle: 43 cycles, 143 ns a decision, inside the 200 ns budget. cal_cmp's
      bench must resolve within those lengths at every corner, and prints its margin against
      them.
    * cal_cmp's bench is driven by tx_cal's own phi1, phi2, strobe and mode waveforms (taken
      from the RTL simulation, not written by hand), with the replica at counts on both sides
      of the answer, and checks each decision against the sign of the replica's drop minus
      V(rcal).

Where it stands
    Not built yet: cal_rep, cal_cmp and tx_cal do not exist. The rule is written here and in
    the design notes (Calibration, rules for the blocks not built yet); the bench that joins
    tx_cal to cal_cmp stands in the pending list under the key ``cal-decision-bench``.
