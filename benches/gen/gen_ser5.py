"""Writes benches/ser5.sp, the plain ngspice deck of the ser5 bench (run: python3 benches/gen/gen_ser5.py).
The deck is generated: edit this script, not the deck."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (src_edge, CLOCK_AND_DIVIDER, SERIALISERS_TO_PREDRIVERS, word_pwl,
                    fold, write_deck)
LOAD_K = [7, 12, 17]
# position signatures over the three words: E d_i carries the bits of code i+1, O d_i of code 6-i
E = [[((i+1) >> w) & 1 for w in range(3)] for i in range(5)]   # E[i][w]
O = [[((6-i) >> w) & 1 for w in range(3)] for i in range(5)]
STEP_K = list(range(6, 31))            # setup copies: one step per source edge k
SP = [310.0 - 15.0*n for n in range(len(STEP_K))]   # d edge (50 %) relative to the source edge
FINAL_K = [31, 32]                     # two more toggles with ample set-up
L = []; A = L.append
A("ser5 bench: two serialisers from the real clkbuf and div5, into the real rtm, and their set-up")
A("""* What it runs: the real clkbuf (fed like the lane: two rail-to-rail 1.5 GHz pulses, 100 ps
* 0-100 % edges, through 50 ohm a side), the real div5 (rstn from a source through 50 ohm) for
* ld, and the two ser5 (E and O) whose q feed the real rtm; rtm's outputs drive the two real
* mux2 (main, post) loaded by the real pre-drivers as in the rtm_mux bench (groups of equal
* slices as one predrv instance with a multiplier; their outputs carry one leg's gate
* capacitance each; 52 fF of distribution wire a line). ck/ckb carry the lane's 25 fF spine
* wire, e and o the lane's 4 fF wire, ld the lane's 8 fF wire.
* Data: three words a serialiser, loaded on the ck edges of the source edges 7, 12 and 17
* (div5 raises ld on the 4th ck rising edge after rstn, the 6th source edge). d_i of E
* carries the bits of the code i+1 over the three words (word 0 first: 1,0,0 for d0; 0,1,0
* for d1; ...); d_i of O the bits of 6-i. Every position thus has its own pattern in each
* serialiser, and a swap of any two positions or a lost shift changes some sampled bit.
* Sources through 50 ohm, 100 ps edges (the gearbox's standard-cell flops), changing 0.85 ns
* after the source time of each load edge: held about 0.6 ns after the ck edge at the block,
* set about 2.5 ns before the next load edge.
* Set-up: two more copies of one ser5 stage (the block's own ser5_stage, ld tied high and sh
* low, so each ck rising edge loads d), on the same ck/ckb, each loaded by the sh input of a
* third stage copy (a stage's q drives the next stage's sh inside the block); and two copies
* for the ld pin (d tied high, sh low, so the stage takes ld itself), loaded the same way.
* Their d (or ld) toggles once a ck period through 50 ohm with a 60 ps edge (about the edge of
* a stage's q; div5's ld edge is slower, about 72 ps 20-80 % at slow); the toggle steps 15 ps
* earlier each period, from 310 ps after to 50 ps
* before the source clock edge, so the set-up at the block grows from about -30 (slow) or
* -160 (fast) ps to about 330 (slow) or 200 (fast) ps; two last toggles with ample set-up end
* the run. Copies 1 and 3 start low, 2 and 4 high, so each step is taken by a rising and a
* falling input.
* For each period the deck measures the set-up (ck at vdd/2 minus d at vdd/2) and the
* clock-to-q (to the next q crossing); a period passes when q holds the new level at the next
* ck falling edge and its clock-to-q is within 10 % of that of the last stepped period of the
* same copy and edge (a d edge just after the ck edge is caught a period later: the level
* check rejects it). ser5_setup_ps is the smallest passing set-up, worst of rising and
* falling d (15 ps steps: exact to within one step; a period right after a failed one can
* read as failed, so it errs towards a larger set-up); ser5_ld_setup_ps the same for ld.
* Figures:
*   ser5_order_ok   1 when all 15 bits of each serialiser leave in the order d0..d4, word after
*                   word, sampled at the ck falling edge in the middle of each bit
*   ser5_tcq_ps     worst clock-to-q (ck rising at vdd/2 to q at vdd/2), E and O, q rising
*                   and falling
*   ser5_setup_ps   measured set-up of a stage (as above)
*   ser5_margin_ps  666.7 ps - ser5_tcq_ps - ser5_setup_ps: the shift path's window margin
*                   (stage i+1's q to stage i's flop, one full period); budget tcq + setup <= 450
*   ser5_ld_setup_ps   measured set-up of a stage's ld pin (copies 3 and 4)
*   ser5_ld_cq_ps   worst delay from a ck rising edge at vdd/2 to ld at vdd/2 (launched by
*                   div5's L flop): ld rising after source edge 11 and falling after edge 12
*   ser5_ld_margin_ps  the ld path's window, worst of ld rising and falling: the next ck rising
*                   edge minus the ld crossing, minus ser5_ld_setup_ps
*   ser5_ldx_flop_ps, ser5_ldx_buf_ps  where ser5_ld_cq_ps goes, worst edge: ck to the output
*                   of div5's LB flop (!ld), and that output to ld (div5's ld driver and the load)
""")
A(CLOCK_AND_DIVIDER)
CHANGE = [src_edge(k - 5) + 850.0 for k in LOAD_K]   # word w set 0.85 ns after word w-1 loads
A("* data words: source -> 50 ohm -> ser5 input")
for side, code in (("e", E), ("o", O)):
    for i in range(5):
        A("VD%s%d d%s%d_s 0 %s" % (side.upper(), i, side, i, word_pwl(code[i], CHANGE)))
        A("RD%s%d d%s%d_s d%s%d 50" % (side.upper(), i, side, i, side, i))
A(SERIALISERS_TO_PREDRIVERS)
A("""* set-up copies: stage copies with ld high (load on every edge, d toggling: copies 1, 2) or
* with d high (ld toggling: copies 3, 4), sh low, each loaded by a third copy
VLDH ldh_s 0 {vdd}
RLDH ldh_s ldh 50
""")
def toggles(start):
    pts = ["0 %s" % ("{vdd}" if start else "0")]; cur = start
    for k, sp in list(zip(STEP_K, SP)) + [(kf, -300.0) for kf in FINAL_K]:
        tc = src_edge(k) + sp - 30.0      # 60 ps linear edge centred on src + sp
        a = "{vdd}" if cur else "0"; bb = "0" if cur else "{vdd}"
        pts.append("%.1fp %s %.1fp %s" % (tc, a, tc+60, bb)); cur = 1-cur
    return "PWL(" + " ".join(pts) + ")"
COPIES = ((1, 0), (2, 1), (3, 0), (4, 1))   # (copy, starting level); 1, 2 toggle d, 3, 4 ld
for c, start in COPIES:
    A("VSD%d sd%d_s 0 %s" % (c, c, toggles(start)))
    A("RSD%d sd%d_s sd%d 50" % (c, c, c))
    if c <= 2:
        A("XSC%d sd%d vss ldh ck ckb sq%d vdd vss ser5_stage" % (c, c, c))
    else:
        A("XSC%d ldh vss sd%d ck ckb sq%d vdd vss ser5_stage   ; d high: the stage takes ld" % (c, c, c))
    A("XSL%d vss sq%d ldh ck ckb sqx%d vdd vss ser5_stage   ; load: the sh input of a stage, as inside the block" % (c, c, c))
tstop = src_edge(FINAL_K[-1]) + 800
A(".tran 5p %.0fp" % tstop)
A("")
A("* --- order: q sampled at the ck falling edge in the middle of each bit")
errs = []
for side, code, q in (("e", E, "e"), ("o", O, "o")):
    for w, kL in enumerate(LOAD_K):
        for j in range(5):
            k = kL + j          # q = d_j in the ck period after the edge at source time kL + j
            nm = "ser5_v%s%d_%d" % (side, w, j)
            A(".meas tran %s find v(%s) when v(ck)='0.5*vdd' fall=1 td=%.1fp" % (nm, q, src_edge(k) + 60))
            errs.append("abs((%s > 0.5*vdd ? 1 : 0) - %d)" % (nm, code[j][w]))
for g in range(0, len(errs), 10):
    A(".meas tran ser5_order_err%d param='%s'" % (g//10, " + ".join(errs[g:g+10])))
A(".meas tran ser5_order_ok param='(%s) == 0 ? 1 : 0'" % " + ".join("ser5_order_err%d" % (g//10) for g in range(0, len(errs), 10)))
A("* --- clock-to-q of E and O, rising and falling q")
tq = []
def find_change(code, want_rise):
    for w, kL in enumerate(LOAD_K):
        for j in range(5):
            prev = code[j-1][w] if j > 0 else (code[4][w-1] if w > 0 else None)
            if prev is None: continue
            cur = code[j][w]
            if prev != cur and (cur == 1) == want_rise:
                return kL + j
for side, code in (("e", E), ("o", O)):
    for rise in (True, False):
        k = find_change(code, rise)
        nm = "ser5_tq%s%s" % (side, "r" if rise else "f")
        A(".meas tran %s trig v(ck) val='0.5*vdd' rise=1 td=%.1fp targ v(%s) val='0.5*vdd' %s=1 td=%.1fp" % (nm, src_edge(k) - 60, side, "rise" if rise else "fall", src_edge(k) - 60))
        tq.append(nm)
A(".meas tran ser5_tcq_ps param='max(max(%s, %s), max(%s, %s))*1e12'" % tuple(tq))
A("* --- set-up copies: per period, set-up s (ck minus d or ld) and clock-to-q t")
for c in (1, 2, 3, 4):
    for n, k in enumerate(STEP_K):
        td = src_edge(k) - 340
        A(".meas tran ser5_s%d_%d trig v(sd%d) val='0.5*vdd' cross=1 td=%.1fp targ v(ck) val='0.5*vdd' rise=1 td=%.1fp" % (c, n, c, td, td))
        A(".meas tran ser5_q%d_%d find v(sq%d) when v(ck)='0.5*vdd' fall=1 td=%.1fp" % (c, n, c, src_edge(k) + 60))
        A(".meas tran ser5_t%d_%d trig v(ck) val='0.5*vdd' rise=1 td=%.1fp targ v(sq%d) val='0.5*vdd' cross=1 td=%.1fp" % (c, n, td, c, src_edge(k) + 100))
N = len(STEP_K)
# for copy c, period n: d rises if (start==0 and n even) or (start==1 and n odd)
mins = {"r": [], "f": [], "lr": [], "lf": []}
for c, start in COPIES:
    for n in range(N):
        rising = (n % 2 == 0) if start == 0 else (n % 2 == 1)
        # reference: the last period of the same copy with the same edge
        ref = N-1 if (N-1) % 2 == n % 2 else N-2
        nm = "ser5_p%d_%d" % (c, n)
        lev = (1 if n % 2 == 0 else 0) if start == 0 else (0 if n % 2 == 0 else 1)
        A(".meas tran %s param='(ser5_t%d_%d < 1.1*ser5_t%d_%d) && ((ser5_q%d_%d > 0.5*vdd ? 1 : 0) == %d) ? ser5_s%d_%d : 1'" % (nm, c, n, c, ref, c, n, lev, c, n))
        mins[("" if c <= 2 else "l") + ("r" if rising else "f")].append(nm)
for e in ("r", "f", "lr", "lf"):
    cur = fold(A, "ser5_m%s" % e, mins[e], "min")
    A(".meas tran ser5_%ssetup_%s_ps param='%s*1e12'" % ("ld_" if e[0] == "l" else "", "rise" if e[-1] == "r" else "fall", cur))
A(".meas tran ser5_setup_ps param='max(ser5_setup_rise_ps, ser5_setup_fall_ps)'")
A(".meas tran ser5_ld_setup_ps param='max(ser5_ld_setup_rise_ps, ser5_ld_setup_fall_ps)'")
A(".meas tran ser5_margin_ps param='666.7 - ser5_tcq_ps - ser5_setup_ps'")
A("* --- ld path: ld rises after source edge 11 (captured at 12), falls after 12 (captured at 13)")
kL = LOAD_K[1]
for e, k in (("r", kL - 1), ("f", kL)):
    edge = "rise" if e == "r" else "fall"
    qedge = "fall" if e == "r" else "rise"   # div5's LB flop holds !ld (one inverter to ld)
    A(".meas tran ser5_tck%s when v(ck)='0.5*vdd' rise=1 td=%.1fp" % (e, src_edge(k) - 60))
    A(".meas tran ser5_tql%s when v(xdiv.qlb)='0.5*vdd' %s=1 td=%.1fp" % (e, qedge, src_edge(k) - 60))
    A(".meas tran ser5_tld%s when v(ld)='0.5*vdd' %s=1 td=%.1fp" % (e, edge, src_edge(k) - 60))
    A(".meas tran ser5_tcn%s when v(ck)='0.5*vdd' rise=1 td=%.1fp" % (e, src_edge(k + 1) - 60))
A(".meas tran ser5_ld_cq_ps param='max(ser5_tldr - ser5_tckr, ser5_tldf - ser5_tckf)*1e12'")
A(".meas tran ser5_ldx_flop_ps param='max(ser5_tqlr - ser5_tckr, ser5_tqlf - ser5_tckf)*1e12'")
A(".meas tran ser5_ldx_buf_ps param='max(ser5_tldr - ser5_tqlr, ser5_tldf - ser5_tqlf)*1e12'")
A(".meas tran ser5_ld_margin_ps param='min(ser5_tcnr - ser5_tldr, ser5_tcnf - ser5_tldf)*1e12 - ser5_ld_setup_ps'")
A(".end")
write_deck(L, "gen_ser5.py", "ser5.sp")
print(len(L), tstop)
