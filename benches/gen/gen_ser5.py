"""Writes benches/ser5.sp, the plain ngspice deck of the ser5 bench."""
import os
import re
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (UI, src_edge, rise, fall, edge_checks, lane_clock, CLOCK_AND_DIVIDER,
                    SERIALISERS_TO_PREDRIVERS, word_pwl, fold, write_deck)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LOAD_K = [7, 12, 17]
# position signatures over the three words: E d_i carries the bits of code i+1, O d_i of code 6-i
E = [[((i+1) >> w) & 1 for w in range(3)] for i in range(5)]   # E[i][w]
O = [[((6-i) >> w) & 1 for w in range(3)] for i in range(5)]

# set-up sweeps: step n launches at source time src_edge(K0 + 2n) + an offset (ps) and is
# captured on the copies' clock edge of that source edge. rising and falling launches have
# grids of their own, 10 ps steps where the results lie at every corner, a wider step on each
# side and two steps with ample set-up (the clock-to-q references) at the end. clkbuf's trim
# stage moved the capturing edge 138 to 217 ps later (fast to slow) and the results with it: the
# fine steps, 5 ps over 80 ps before it, are 10 ps over 170 ps.
K0 = 8


def grid(fine_first, fine_last):
    fine = list(range(fine_first, fine_last - 1, -10))
    return [fine_first + 40] + fine + [fine_last - 40, -250, -300]


SHIFT_GRIDS = {"rise": grid(220, 50), "fall": grid(300, 130)}
LD_GRIDS = {"rise": grid(190, 20), "fall": grid(220, 50)}
STEPS = len(SHIFT_GRIDS["rise"])


def offsets(grids, start):
    """Launch offsets, step by step, of the copies that start at level start: each step takes
    the grid of the edge it launches."""
    return [grids["rise" if start ^ ((n + 1) & 1) else "fall"][n] for n in range(STEPS)]


QUIET_COPIES = src_edge(K0 - 2)   # copies' nets hold their start level here
QUIET_E = 4100.0                  # e and o hold the flushed zeros from 3.3 to 4.9 ns at every corner


def ld_driver_lines(path=os.path.join(ROOT, "spice", "div5.sp")):
    """div5's ld driver (the two devices that drive ld, from qlb) and qlb's wire, as in
    spice/div5.sp; raises if they are not there."""
    body, inside = [], False
    with open(path) as f:
        for line in f:
            if re.match(r"^\s*\.subckt\s+div5\s", line, re.I):
                inside = True
            elif re.match(r"^\s*\.ends", line, re.I):
                inside = False
            elif inside:
                body.append(line.split(";")[0].split())
    drivers = [w for w in body if w and w[0][0] in "Xx" and len(w) > 4 and w[1] == "ld" and w[2] == "qlb"]
    wires = [w for w in body if w and w[0][0] in "Cc" and w[1] == "qlb"]
    if len(drivers) != 2 or len(wires) != 1:
        raise ValueError("spice/div5.sp: no ld driver (two devices from qlb to ld) and qlb wire found")
    return drivers + wires


def launch_clock(offs):
    """PWL texts (true, complement) of a launch clock: a rail-to-rail clock with 80 ps ramps whose
    rising edge of period k sits at src_edge(k) + the offset of the step that k belongs to."""
    def off(k):
        return offs[min(max(k - K0, 0) // 2, len(offs) - 1)]
    last = K0 + 2 * len(offs) + 1
    p, n = ["0 0"], ["0 {vdd}"]
    for k in range(last):
        r = src_edge(k) + off(k)
        p.append("%.1fp 0 %.1fp {vdd} %.1fp {vdd} %.1fp 0" % (r - 40, r + 40, r + UI - 40, r + UI + 40))
        n.append("%.1fp {vdd} %.1fp 0 %.1fp 0 %.1fp {vdd}" % (r - 40, r + 40, r + UI - 40, r + UI + 40))
    return "PWL(" + " ".join(p) + ")", "PWL(" + " ".join(n) + ")"


def launch_data(start, offs):
    """PWL text of a launching flop's input: it toggles once a step, 200 ps after the launch edge
    before the step's own (100 ps edge), so that edge takes it with ample set-up."""
    level = lambda v: "{vdd}" if v else "0"
    pts = ["0 %s" % level(start)]
    cur = start
    for n, o in enumerate(offs):
        prev = offs[n - 1] if n else o
        tc = src_edge(K0 + 2 * n - 1) + prev + 200
        pts.append("%.1fp %s %.1fp %s" % (tc - 50, level(cur), tc + 50, level(1 - cur)))
        cur = 1 - cur
    return "PWL(" + " ".join(pts) + ")"


def sweep(A, prefix, copies, x_net, q_net, clock):
    """.meas lines of one set-up sweep: for each copy (name, start level) and step n, the set-up
    s (the capturing clock edge less the launched net's crossing), the clock-to-q t and q's level
    half a period after the edge; returns {(copy group, 'rise' or 'fall'): [pass names]} and the
    names of the failing set-ups, for the worst-of chains."""
    passed, failed = {}, {}
    N = STEPS
    for c, group, start in copies:
        for n in range(N):
            k = K0 + 2 * n
            A(".meas tran %ss%s_%d trig v(%s%s) val='0.5*vdd' cross=%d td=%.1fp targ v(%s) val='0.5*vdd' %s"
              % (prefix, c, n, x_net, c, n + 1, QUIET_COPIES, clock, rise(k)))
            A(".meas tran %st%s_%d trig v(%s) val='0.5*vdd' %s targ v(%s%s) val='0.5*vdd' cross=%d td=%.1fp"
              % (prefix, c, n, clock, rise(k), q_net, c, n + 1, QUIET_COPIES))
            A(".meas tran %sq%s_%d find v(%s%s) when v(%s)='0.5*vdd' %s"
              % (prefix, c, n, q_net, c, clock, fall(k)))
        for n in range(N):
            level = start ^ ((n + 1) & 1)          # the launched level of step n
            ref = N - 1 if (N - 1 - n) % 2 == 0 else N - 2
            ok = ("(%st%s_%d < 1.1*%st%s_%d) && ((%sq%s_%d > 0.5*vdd ? 1 : 0) == %d)"
                  % (prefix, c, n, prefix, c, ref, prefix, c, n, level))
            A(".meas tran %sp%s_%d param='%s ? %ss%s_%d : 1'" % (prefix, c, n, ok, prefix, c, n))
            A(".meas tran %sf%s_%d param='%s ? -1 : %ss%s_%d'" % (prefix, c, n, ok, prefix, c, n))
            key = (group, "rise" if level else "fall")
            passed.setdefault(key, []).append("%sp%s_%d" % (prefix, c, n))
            failed.setdefault(key, []).append("%sf%s_%d" % (prefix, c, n))
    return passed, failed


def worst_setup(A, prefix, passed, failed, key, name):
    """Writes the smallest passing set-up of one group as name (ps) and the largest failing one
    below it; returns the name of the gap between them (ps), the resolution of the result."""
    tag = "%s_%s" % key if key[0] else key[1]
    best = fold(A, "%smin_%s_" % (prefix, tag), passed[key], "min")
    A(".meas tran %s param='%s*1e12'" % (name, best))
    below = ["(%s < %s ? %s : -1)" % (f, best, f) for f in failed[key]]
    worst_fail = fold(A, "%sfmax_%s_" % (prefix, tag), below, "max")
    A(".meas tran %sgap_%s param='(%s - %s)*1e12'" % (prefix, tag, best, worst_fail))
    return "%sgap_%s" % (prefix, tag)


def which(results, gaps, worst):
    """Expression for the gap of the group whose result is the worst one."""
    expr = gaps[-1]
    for r, g in reversed(list(zip(results[:-1], gaps[:-1]))):
        expr = "(%s == %s ? %s : %s)" % (worst, r, g, expr)
    return expr


def build():
    L = []
    A = L.append
    A("ser5 bench: two serialisers from the real clkbuf and div5, into the real rtm, and their set-up")
    A("")
    A(CLOCK_AND_DIVIDER)
    change = [src_edge(k - 5) + 850.0 for k in LOAD_K]   # word w set 0.85 ns after word w-1 loads
    A("* data words")
    for side, code in (("e", E), ("o", O)):
        for i in range(5):
            A("VD%s%d d%s%d_s 0 %s" % (side.upper(), i, side, i, word_pwl(code[i], change)))
            A("RD%s%d d%s%d_s d%s%d 50" % (side.upper(), i, side, i, side, i))
    A(SERIALISERS_TO_PREDRIVERS)

    A("* copies' clock\n* a second clkbuf carries the copies' clock load, so that ck keeps the lane's")
    L.extend(lane_clock("C", "ckcin_p", "ckcin_n"))
    A("XCLKC ckcin_p ckcin_n trim_pc trim_nc ckc ckbc vdd vss clkbuf")
    A("XDCCC ckc ckbc vss trim_pc trim_nc railc vdd vss dcc   ; dcc_en low: the trim at its midpoint, as with the mode off")
    A("")
    A("* launch clocks, for copies starting low and high")
    for tag, grids in (("s", SHIFT_GRIDS), ("l", LD_GRIDS)):
        for start in (0, 1):
            p, n = launch_clock(offsets(grids, start))
            t = "%s%d" % (tag, start)
            A("VK%s k%s_s 0 %s" % (t.upper(), t, p))
            A("RK%s k%s_s k%s 50" % (t.upper(), t, t))
            A("VK%sB k%sb_s 0 %s" % (t.upper(), t, n))
            A("RK%sB k%sb_s k%sb 50" % (t.upper(), t, t))
            A("CWK%s k%s vss 10f    ; wire" % (t.upper(), t))
            A("CWK%sB k%sb vss 10f  ; wire" % (t.upper(), t))
    A("")
    A("* shift path copies: launching stage, stage measured, the next stage's sh as load")
    shift_copies = []
    for dv in (0, 1):
        for start in (0, 1):
            c = "%d%d" % (dv, start)
            shift_copies.append((c, "d%d" % dv, start))
            A("VSL%s sl%s_s 0 %s" % (c, c, launch_data(start, offsets(SHIFT_GRIDS, start))))
            A("RSL%s sl%s_s sl%s 50" % (c, c, c))
            A("XSL%s sl%s vss vdd ks%d ks%db sh%s vdd vss ser5_stage" % (c, c, start, start, c))
            A("CWSH%s sh%s vss 1f   ; wire" % (c, c))
            A("XSM%s %s sh%s vss ckc ckbc sq%s vdd vss ser5_stage" % (c, "vdd" if dv else "vss", c, c))
            A("CWSQ%s sq%s vss 1f   ; wire" % (c, c))
            A("XSN%s vss sq%s vss ckc ckbc sqx%s vdd vss ser5_stage" % (c, c, c))
    A("")
    A("* ld copies: div5's ld flop and driver into two serialisers' ld pins and the lane's wire")
    drv = ld_driver_lines()
    ld_copies = []
    for start in (0, 1):
        c = "%d" % start
        ld_copies.append((c, "", start))
        A("VLF%s lf%s_s 0 %s" % (c, c, launch_data(1 - start, offsets(LD_GRIDS, start))))
        A("RLF%s lf%s_s lf%s 50" % (c, c, c))
        A("XLF%s lf%s kl%s kl%sb vss qlb%s vdd vss div5_dffs" % (c, c, c, c, c))
        for w in drv:
            nodes = ["ldc%s" % c if x == "ld" else ("qlb%s" % c if x == "qlb" else x) for x in w[1:]]
            A("%s%s %s   ; as div5" % (w[0], c, " ".join(nodes)))
        A("CWLC%s ldc%s vss 8f   ; wire: as ld" % (c, c))
        A("XLA%s vdd vss vss vss vss ldc%s ckc ckbc lq%s vdd vss ser5" % (c, c, c))
        A("XLB%s vdd vss vss vss vss ldc%s ckc ckbc lqb%s vdd vss ser5" % (c, c, c))
        A("CLQ%s lq%s vss 11f    ; rtm's input latch (7 fF) and the 4 fF wire" % (c, c))
        A("CLQB%s lqb%s vss 11f  ; as lq%s" % (c, c, c))
    tstop = src_edge(K0 + 2 * STEPS) + 300
    A(".options klu")
    A("* a 10 ps largest step: the windows within 0.7 ps of 5 ps at each corner; at 20 ps they moved")
    A("* 2.2 ps at fast (Benches, CPU)")
    A(".tran 5p %.0fp 0 10p" % tstop)
    A("")

    A("* clock edges: counted crossings, checked against the source edges; div5's reset phase")
    conds = edge_checks(A, "ser5_ck", "ck", [3, 4, 6, 7, K0, 11, 12, 13, 21])
    conds += edge_checks(A, "ser5_ckc", "ckc", [K0, K0 + 2 * STEPS - 2])
    A(".meas tran ser5_t300 when v(ck300)='0.5*vdd' rise=1")
    A(".meas tran ser5_tld1 when v(ld)='0.5*vdd' rise=1")
    conds += ["(ser5_t300 > ser5_ck3) && (ser5_t300 < ser5_ck4)",
              "(ser5_tld1 > ser5_ck6) && (ser5_tld1 < ser5_ck7)"]
    A(".meas tran ser5_edges_ok param='%s ? 1 : 0'" % " && ".join(conds))
    A(".meas tran ser5_ckc_lag_ps param='(ser5_ckc%d - ser5_ck%d)*1e12'" % (K0, K0))

    A("* order: q sampled at the ck falling edge in the middle of each bit")
    errs = []
    for side, code in (("e", E), ("o", O)):
        for w, kl in enumerate(LOAD_K):
            for j in range(5):
                nm = "ser5_v%s%d_%d" % (side, w, j)
                A(".meas tran %s find v(%s) when v(ck)='0.5*vdd' %s" % (nm, side, fall(kl + j)))
                errs.append("abs((%s > 0.5*vdd ? 1 : 0) - %d)" % (nm, code[j][w]))
    for g in range(0, len(errs), 10):
        A(".meas tran ser5_order_err%d param='%s'" % (g // 10, " + ".join(errs[g:g + 10])))
    A(".meas tran ser5_order_ok param='(%s) == 0 ? 1 : 0'"
      % " + ".join("ser5_order_err%d" % (g // 10) for g in range(0, len(errs), 10)))

    A("* clock-to-q of E and O: the first rising and falling change of each, crossings counted")
    tq = []
    for side, code in (("e", E), ("o", O)):
        bits = [0] * 25                 # q after the ck edge of source edge k, k = 0..24
        for k in range(LOAD_K[0], 25):
            w = min((k - LOAD_K[0]) // 5, 2)
            bits[k] = code[(k - LOAD_K[0]) % 5][w]
        changes = [k for k in range(LOAD_K[0], 25) if bits[k] != bits[k - 1]]
        for want in (1, 0):
            i = next(i for i, k in enumerate(changes) if bits[k] == want)
            nm = "ser5_tq%s%s" % (side, "r" if want else "f")
            A(".meas tran %s trig v(ck) val='0.5*vdd' %s targ v(%s) val='0.5*vdd' cross=%d td=%.1fp"
              % (nm, rise(changes[i]), side, i + 1, QUIET_E))
            tq.append(nm)
    A(".meas tran ser5_tcq_ps param='max(max(%s, %s), max(%s, %s))*1e12'" % tuple(tq))

    A("* shift path set-up")
    passed, failed = sweep(A, "ser5_", shift_copies, "sh", "sq", "ckc")
    gaps = []
    for dv in (0, 1):
        for e in ("rise", "fall"):
            gaps.append(worst_setup(A, "ser5_", passed, failed, ("d%d" % dv, e),
                                    "ser5_setup_d%d_%s_ps" % (dv, e)))
    for e in ("rise", "fall"):
        A(".meas tran ser5_setup_%s_ps param='max(ser5_setup_d0_%s_ps, ser5_setup_d1_%s_ps)'" % (e, e, e))
    A(".meas tran ser5_setup_ps param='max(ser5_setup_rise_ps, ser5_setup_fall_ps)'")
    groups = ["ser5_setup_d%d_%s_ps" % (dv, e) for dv in (0, 1) for e in ("rise", "fall")]
    A(".meas tran ser5_setup_step_ps param='%s'" % which(groups, gaps, "ser5_setup_ps"))
    A(".meas tran ser5_margin_ps param='ser5_edges_ok ? 666.7 - ser5_tcq_ps - ser5_setup_ps : -666.7'")

    A("* ld set-up")
    passed, failed = sweep(A, "ser5_l", ld_copies, "ldc", "lq", "ckc")
    gaps = [worst_setup(A, "ser5_l", passed, failed, ("", e), "ser5_ld_setup_%s_ps" % e)
            for e in ("rise", "fall")]
    A(".meas tran ser5_ld_setup_ps param='max(ser5_ld_setup_rise_ps, ser5_ld_setup_fall_ps)'")
    A(".meas tran ser5_ld_setup_step_ps param='%s'"
      % which(["ser5_ld_setup_rise_ps", "ser5_ld_setup_fall_ps"], gaps, "ser5_ld_setup_ps"))

    A("* ld path: ld rises after the ck edge of source edge 11 (taken at 12), falls after 12")
    for e, k, n in (("r", 11, "rise=2"), ("f", 12, "fall=2")):
        qn = "fall=2" if e == "r" else "rise=2"      # div5's ld flop holds !ld
        A(".meas tran ser5_tql%s when v(xdiv.qlb)='0.5*vdd' %s" % (e, qn))
        A(".meas tran ser5_tld%s when v(ld)='0.5*vdd' %s" % (e, n))
    A(".meas tran ser5_ld_cq_ps param='max(ser5_tldr - ser5_ck11, ser5_tldf - ser5_ck12)*1e12'")
    A(".meas tran ser5_ldx_flop_ps param='max(ser5_tqlr - ser5_ck11, ser5_tqlf - ser5_ck12)*1e12'")
    A(".meas tran ser5_ldx_buf_ps param='max(ser5_tldr - ser5_tqlr, ser5_tldf - ser5_tqlf)*1e12'")
    A(".meas tran ser5_ld_margin_ps param='ser5_edges_ok ? min(ser5_ck12 - ser5_tldr, ser5_ck13 - ser5_tldf)*1e12 - ser5_ld_setup_ps : -666.7'")

    A("* 20-80 % edges of ld (second pulse) and of a copy's ld (the steps with ample set-up)")
    A(".meas tran ser5_ld_er trig v(ld) val='0.2*vdd' rise=2 targ v(ld) val='0.8*vdd' rise=2")
    A(".meas tran ser5_ld_ef trig v(ld) val='0.8*vdd' fall=2 targ v(ld) val='0.2*vdd' fall=2")
    A(".meas tran ser5_ld_edge_ps param='max(ser5_ld_er, ser5_ld_ef)*1e12'")
    N = STEPS
    for e, lo, hi in (("r", "0.2", "0.8"), ("f", "0.8", "0.2")):
        n = max(i for i in range(N) if (i + 1) & 1 == (e == "r"))   # copy 0 starts low
        d = "rise" if e == "r" else "fall"
        cnt = n // 2 + 1
        A(".meas tran ser5_ldc_e%s trig v(ldc0) val='%s*vdd' %s=%d td=%.1fp targ v(ldc0) val='%s*vdd' %s=%d td=%.1fp"
          % (e, lo, d, cnt, QUIET_COPIES, hi, d, cnt, QUIET_COPIES))
    A(".meas tran ser5_ldc_edge_ps param='max(ser5_ldc_er, ser5_ldc_ef)*1e12'")
    A(".end")
    return L, tstop


if __name__ == "__main__":
    lines, tstop = build()
    write_deck(lines, "gen_ser5.py", "ser5.sp")
    print(len(lines), tstop)
