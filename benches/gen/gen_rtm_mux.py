"""Writes benches/rtm_mux.sp, the plain ngspice deck of the rtm_mux bench."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (T, UI, S0, src_edge, rise, fall, edge_checks, CLOCK_AND_DIVIDER,
                    SERIALISERS_TO_PREDRIVERS, word_pwl, fold, write_deck)

BITS = "1100000010000011000010100011110010001011"   # 40 bits of PRBS7, 4 words of 10
b = [int(c) for c in BITS]
NB = len(b)
LOAD_K = [7, 12, 17, 22]   # source rising edges at which the four words are loaded
H0 = 2 * (LOAD_K[0] + 1)   # dm carries bit n in half period H0 + n
NX = NB + 4                # the serialisers reload the last word: bits 40.. repeat bits 30..
# each net's crossings are counted from a time where it holds the serialisers' flushed zeros,
# at least 0.5 ns from any crossing at every corner (clkbuf 180 to 365 ps, mux 150 to 310 ps)
QUIET = {"em": 4550.0, "om_m": 4550.0, "om": 4850.0, "ep": 4850.0, "op": 5200.0,
         "dm": 5150.0, "dmb": 5150.0, "dp": 5500.0, "dpb": 5500.0}
NODE = {"om_m": "xrtm.om_m"}


def bit(n):
    """Bit n of the stream on dm (0 before bit 0, bits 30..39 again after bit 39)."""
    if n < 0:
        return 0
    return b[n] if n < NB else b[30 + (n - NB) % 10]


def half(h):
    """Source time (ps) of half-period boundary h."""
    return S0 + h * UI


def cross(h):
    """ck's vdd/2 crossing that starts half period h: rising for even h, falling for odd."""
    return rise(h // 2) if h % 2 == 0 else fall(h // 2)


def transitions(first, last, value):
    """Half periods h (first..last) at whose start the stream value(h) changes, with the new
    level: value(h) is the level the net carries in half period h."""
    return [(h, value(h)) for h in range(first, last + 1) if value(h) != value(h - 1)]


def build():
    L = []
    A = L.append
    A("rtm_mux bench: ser5 pair -> rtm -> mux2 main and post, loaded by the real pre-drivers")
    A("")
    A(CLOCK_AND_DIVIDER)
    change = [src_edge(k - 5) + 850.0 for k in LOAD_K]   # word w set 0.85 ns after word w-1 loads
    A("* data: word w is set 0.85 ns after the source time of the edge that loads word w-1")
    for side, off in (("E", 0), ("O", 1)):
        for i in range(5):
            vals = [b[10*w + 2*i + off] for w in range(4)]
            nm = "%s%d" % (side.lower(), i)
            A("V%s %s_s 0 %s" % (nm.upper(), nm, word_pwl(vals, change)))
            A("R%s %s_s d%s 50" % (nm.upper(), nm, nm))
    A(SERIALISERS_TO_PREDRIVERS)
    hmax = H0 + NX + 2
    tstop = half(hmax) + 700
    A(".options klu")
    A("* a 10 ps largest step: latch and hand-off within 0.3 ps of 5 ps at each corner; at 20 ps the")
    A("* hand-off moved 1.8 ps at fast (Benches, CPU)")
    A(".tran 5p %.0fp 0 10p" % tstop)
    A("")

    A("* ck: counted crossings, checked against the source edges; div5's reset phase")
    conds = edge_checks(A, "rtm_mux_ck", "ck", [3, 4, 6, 7, hmax // 2])
    A(".meas tran rtm_mux_t300 when v(ck300)='0.5*vdd' rise=1")
    A(".meas tran rtm_mux_tld1 when v(ld)='0.5*vdd' rise=1")
    conds += ["(rtm_mux_t300 > rtm_mux_ck3) && (rtm_mux_t300 < rtm_mux_ck4)",
              "(rtm_mux_tld1 > rtm_mux_ck6) && (rtm_mux_tld1 < rtm_mux_ck7)"]
    for h in range(H0 - 1, hmax + 1):
        A(".meas tran rtm_mux_c%d when v(ck)='0.5*vdd' %s" % (h, cross(h)))

    A("* dm and dp: each change between the crossing that selects it and the next")
    dm_tr = transitions(H0, H0 + NX - 1, lambda h: bit(h - H0))
    dp_tr = transitions(H0 + 1, H0 + NX, lambda h: bit(h - H0 - 1))
    ok = {}
    for net, trs in (("dm", dm_tr), ("dp", dp_tr)):
        terms = []
        for j, (h, lev) in enumerate(trs):
            A(".meas tran rtm_mux_x%s%d when v(%s)='0.5*vdd' cross=%d td=%.1fp" % (net, j, net, j + 1, QUIET[net]))
            terms.append("(rtm_mux_x%s%d > rtm_mux_c%d) && (rtm_mux_x%s%d < rtm_mux_c%d)"
                         % (net, j, h, net, j, h + 1))
        first = trs[0][0]
        A(".meas tran rtm_mux_%s_before find v(%s) when v(ck)='0.5*vdd' %s" % (net, net, cross(first - 1)))
        groups = [terms[i:i + 10] for i in range(0, len(terms), 10)]
        for gi, g in enumerate(groups):
            A(".meas tran rtm_mux_%s_ok%d param='%s ? 1 : 0'" % (net, gi, " && ".join(g)))
        ok[net] = "(rtm_mux_%s_before < 0.5*vdd) && %s" % (
            net, " && ".join("rtm_mux_%s_ok%d" % (net, gi) for gi in range(len(groups))))
    delays = ["rtm_mux_x%s%d - rtm_mux_c%d" % ("dm", j, h) for j, (h, _) in enumerate(dm_tr)]
    cur = fold(A, "rtm_mux_dx", delays, "max")
    A(".meas tran rtm_mux_ck_dm_ps param='%s*1e12'" % cur)

    A("* rtm latches: delay from the opening ck crossing, and the window left to the closing one")
    def ebit(k):   # e after the ck edge of source edge k
        for w in range(3, -1, -1):
            if k >= LOAD_K[w]:
                j = (k - LOAD_K[w]) % 5 if w == 3 else k - LOAD_K[w]
                return b[10*w + 2*j] if j < 5 else 0
        return 0
    def obit(k):
        for w in range(3, -1, -1):
            if k >= LOAD_K[w]:
                j = (k - LOAD_K[w]) % 5 if w == 3 else k - LOAD_K[w]
                return b[10*w + 2*j + 1] if j < 5 else 0
        return 0
    # (net, data after edge k, ck half period in which the latch opens for the data of edge k)
    latches = [("em", ebit, lambda k: 2*k + 1), ("om_m", obit, lambda k: 2*k + 1),
               ("om", obit, lambda k: 2*k + 2), ("ep", ebit, lambda k: 2*k + 2),
               ("op", obit, lambda k: 2*k + 3)]
    dq, win, sane = [], [], []
    for net, val, opens in latches:
        changes = [k for k in range(LOAD_K[0], LOAD_K[3] + 4) if val(k) != val(k - 1)]
        for j, k in enumerate(changes[:4]):
            h = opens(k)
            x = "rtm_x%s%d" % (net, j)
            A(".meas tran %s when v(%s)='0.5*vdd' cross=%d td=%.1fp" % (x, NODE.get(net, net), j + 1, QUIET[net]))
            if h > hmax:
                raise ValueError("latch edge past the run")
            if h not in range(H0 - 1, hmax + 1):
                A(".meas tran rtm_mux_c%d when v(ck)='0.5*vdd' %s" % (h, cross(h)))
            if h + 1 not in range(H0 - 1, hmax + 1):
                A(".meas tran rtm_mux_c%d when v(ck)='0.5*vdd' %s" % (h + 1, cross(h + 1)))
            A(".meas tran rtm_dq_%s%d param='%s - rtm_mux_c%d'" % (net, j, x, h))
            A(".meas tran rtm_w_%s%d param='rtm_mux_c%d - %s'" % (net, j, h + 1, x))
            dq.append("rtm_dq_%s%d" % (net, j))
            win.append("rtm_w_%s%d" % (net, j))
            sane.append("(rtm_dq_%s%d > 0) && (rtm_dq_%s%d < %.1fp)" % (net, j, net, j, T))
    A(".meas tran rtm_mux_edges_ok param='%s ? 1 : 0'" % " && ".join(conds + sane))
    cur = fold(A, "rtm_dqx", dq, "max")
    A(".meas tran rtm_latch_dq_ps param='rtm_mux_edges_ok ? %s*1e12 : 1000'" % cur)
    cur = fold(A, "rtm_wx", win, "min")
    A(".meas tran rtm_margin_ps param='rtm_mux_edges_ok ? %s*1e12 : -1000'" % cur)
    A(".meas tran rtm_mux_order_ok param='rtm_mux_edges_ok && %s ? 1 : 0'" % ok["dm"])
    A(".meas tran rtm_mux_dp_delay_ok param='rtm_mux_order_ok && %s ? 1 : 0'" % ok["dp"])

    # ck's half period h starts 286 to 553 ps after half(h) (clkbuf with its replica-biased trim
    # stage, fast to slow; 320 to 580 with the resistor bias) and lasts 333 ps; the window holds
    # it for 263 to 583 ps and ends before the next one of its level
    A("* glitches: ck's own half period, gated out of a window that holds it at every corner")
    gl = []
    for net, value in (("dm", lambda h: bit(h - H0)), ("dp", lambda h: bit(h - H0 - 1))):
        for h in range(H0 + 1, H0 + NB):
            if not (value(h - 2) == value(h - 1) == value(h)):
                continue
            gate = "v(ck) %s 0.5*vdd" % (">" if h % 2 == 0 else "<")
            nm = "rtm_mux_g%s%d" % (net, h - H0)
            span = "from=%.1fp to=%.1fp" % (half(h) + 250, half(h) + 930)
            if value(h):
                A(".meas tran %s min par('%s ? v(%s) : vdd') %s" % (nm, gate, net, span))
                gl.append("(vdd - %s)" % nm)
            else:
                A(".meas tran %s max par('%s ? v(%s) : 0') %s" % (nm, gate, net, span))
                gl.append(nm)
    cur = fold(A, "rtm_mux_gx", gl, "max")
    A(".meas tran rtm_mux_glitch_mv param='rtm_mux_edges_ok ? %s*1000 : 1000'" % cur)

    A("* main/post skew where dm and dp change on one crossing (always in opposite directions)")
    dm_at = {h: j for j, (h, _) in enumerate(dm_tr)}
    dp_at = {h: j for j, (h, _) in enumerate(dp_tr)}
    both = [h for h in sorted(dm_at) if h in dp_at][:6]
    sk = ["abs(rtm_mux_xdm%d - rtm_mux_xdp%d)" % (dm_at[h], dp_at[h]) for h in both]
    cur = fold(A, "rtm_mux_sx", sk, "max")
    A(".meas tran rtm_mux_skew_ps param='%s*1e12'" % cur)

    A("* y/yb skew at dm and dp changes")
    yy = []
    for net, trs in (("dm", dm_tr), ("dp", dp_tr)):
        for j in range(2, 8):
            A(".meas tran rtm_mux_x%sb%d when v(%sb)='0.5*vdd' cross=%d td=%.1fp" % (net, j, net, j + 1, QUIET[net + "b"]))
            yy.append("abs(rtm_mux_x%s%d - rtm_mux_x%sb%d)" % (net, j, net, j))
    cur = fold(A, "rtm_mux_yx", yy, "max")
    A(".meas tran rtm_mux_yyb_skew_ps param='%s*1e12'" % cur)

    A("* 20-80 % edges, rising and falling, of each output (the third rise and fall of each)")
    ed = []
    for net in ("dm", "dmb", "dp", "dpb"):
        for kind in ("r", "f"):
            d = "rise" if kind == "r" else "fall"
            lo, hi = ("0.2*vdd", "0.8*vdd") if kind == "r" else ("0.8*vdd", "0.2*vdd")
            nm = "rtm_mux_e%s%s" % (net, kind)
            A(".meas tran %s trig v(%s) val='%s' %s=3 td=%.1fp targ v(%s) val='%s' %s=3 td=%.1fp"
              % (nm, net, lo, d, QUIET[net], net, hi, d, QUIET[net]))
            ed.append(nm)
    cur = fold(A, "rtm_mux_ex", ed, "max")
    A(".meas tran rtm_mux_edge_ps param='%s*1e12'" % cur)
    A(".end")
    return L, tstop


if __name__ == "__main__":
    lines, tstop = build()
    write_deck(lines, "gen_rtm_mux.py", "rtm_mux.sp")
    print(len(lines), "lines; tstop", tstop)
