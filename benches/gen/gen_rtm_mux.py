"""Writes benches/rtm_mux.sp, the plain ngspice deck of the rtm_mux bench (run: python3 benches/gen/gen_rtm_mux.py).
The deck is generated: edit this script, not the deck."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (UI, S0, src_edge, CLOCK_AND_DIVIDER, SERIALISERS_TO_PREDRIVERS, word_pwl,
                    fold, write_deck)
BITS = "1100000010000011000010100011110010001011"   # 40 bits of PRBS7, 4 words of 10
b = [int(c) for c in BITS]
LOAD_K = [7, 12, 17, 22]   # source rising edges at which the four words are loaded
def half(h): return S0 + h*UI       # source time of half-period boundary h
H0 = 2*(LOAD_K[0]+1)                # dm bit n of the run sits in half period H0 + n
L = []
A = L.append
A("rtm_mux bench: ser5 pair -> rtm -> mux2 main and post, loaded by the real pre-drivers")
A("""* What it runs: the real clkbuf (fed like the lane: two rail-to-rail 1.5 GHz pulses, 100 ps
* 0-100 % edges, through 50 ohm a side) and the real div5 (rstn from a source through 50 ohm)
* clock the real ser5 pair; the serialisers are fed four 10-bit halves of words (40 bits of
* PRBS7: """ + BITS + """, bit 0 first) from PWL sources through
* 50 ohm with 100 ps edges, changing 0.85 ns after each load edge's source time (held about
* 0.6 ns after the ck edge at the block, launched about 2.5 ns before the next one), as from
* the gearbox's standard-cell flops. E carries bits 0,2,4,6,8 of each 10-bit half, O bits
* 1,3,5,7,9. ser5 -> rtm -> mux2 main (a = em, b = om) and mux2 post (a = op, b = ep), wired as
* architecture revision 2, Blocks, ports and budgets (design review R1, R2, R10).
* Loads: each of dm, dmb, dp, dpb drives the inputs of the 32 pre-drivers as spice/tx_driver.sp
* connects them (P side m=dm mb=dmb p=dp pb=dpb; N side m=dmb mb=dm p=dpb pb=dp), each group of
* equal slices as one real predrv instance with a multiplier (13 main slices, sel low, and 3
* post slices, sel high, a side; the multiplier was checked against 16 separate instances in a
* scratch run: the same crossings to 1 ps), plus the 260 um distribution wire of tx_driver
* (52 fF a line). The pre-drivers' outputs are loaded by capacitors equal to one leg's gates
* (40 fF pg, 15 fF ng, predrv's own estimate) times the multiplier: those nets do not act back
* on the mux. ck and ckb carry the lane's 25 fF spine wire; e and o the lane's 4 fF wires; ld
* the lane's 8 fF wire; the divider's ck300 a 100 fF load (its clock tree).
* Timing: the bit of half period h (boundary at the source time 150 ps + h x 333.33 ps) reaches
* dm after the clock buffer and the mux; rtm_mux_dly_ps prints that delay (source boundary to
* the dm crossing). Bit centres are sampled at the source boundary + UI/2 + dsamp, with dsamp
* set from vdd (the only corner value a deck can read) to the delay measured at that corner:
* 540 ps at 1.14 V (slow), 385 ps at 1.2 V (tt), 285 ps at 1.26 V (fast). rtm_mux_centre_err_ps
* and rtm_mux_centre_errf_ps print how far the sampling point sits from the measured centre of
* a rising and a falling bit; both must be under UI/4 (83 ps) for the two _ok figures to be 1.
* Output crossings are searched from 150 ps before the expected crossing.
* Figures (all at the corner run):
*   rtm_mux_order_ok      1 when dm carries bits 0..39 in order (e0 o0 e1 o1 ...) at every centre
*   rtm_mux_dp_delay_ok   1 when dp at each of bits 1..39 equals dm one UI before (39 UI)
*   rtm_mux_glitch_mv     largest excursion of dm or dp towards the other rail within +/-120 ps of
*                         the boundaries where the bit does not change (bound: 100 mV, a twelfth
*                         of the supply, far below the pre-driver's switching threshold)
*   rtm_mux_skew_ps       main/post: worst |t(dm) - t(dp)| at vdd/2 where both change on one edge
*   rtm_mux_yyb_skew_ps   worst |t(dm) - t(dmb)|, |t(dp) - t(dpb)| at vdd/2
*   rtm_mux_edge_ps       worst 20-80 % edge of dm, dmb, dp, dpb, rising and falling
*   rtm_latch_dq_ps       worst delay through an rtm latch (em, om master, om, ep, op), from
*                         the opening ck edge at vdd/2 to the output at vdd/2: in this design
*                         every latch's data arrives while it is closed, so its D-to-Q is
*                         clock-to-Q (the later of data and clock starts it)
*   rtm_margin_ps         tightest window in rtm: for each latch (em, om master, om, ep, op), the
*                         closing ck edge minus its output's crossing after it opened; the same
*                         time is the slack of the mux edge that selects that output (em, op at
*                         ck rising; om, ep at ck falling). A latch whose output has switched
*                         has closed its loop, so this is the time by which its closing edge
*                         could come earlier.
""")
A(CLOCK_AND_DIVIDER)
A(".param dsamp={vdd < 1.17 ? 540p : (vdd > 1.23 ? 285p : 385p)}")
# data sources
CHANGE = [src_edge(k - 5) + 850.0 for k in LOAD_K]   # word w set 0.85 ns after word w-1 loads
A("* data: word w (bits 10w..10w+9) is set 0.85 ns after the source time of the edge that loads")
A("* word w-1 (word 0 from the start); source -> 50 ohm -> ser5 input")
for side, off in (("E", 0), ("O", 1)):
    for i in range(5):
        vals = [b[10*w + 2*i + off] for w in range(4)]
        nm = "%s%d" % (side.lower(), i)
        A("V%s %s_s 0 %s" % (nm.upper(), nm, word_pwl(vals, CHANGE)))
        A("R%s %s_s d%s 50" % (nm.upper(), nm, nm))
A(SERIALISERS_TO_PREDRIVERS)
NB = len(b)
tstop = half(H0 + NB) + 900
A(".tran 5p %.0fp" % tstop)
A("")
A("* --- bit centres: dm carries bit n in half period H0 + n = %d + n" % H0)
for n in range(NB):
    t = half(H0+n) + UI/2
    A(".meas tran rtm_mux_vm%d find v(dm) at='%.1fp+dsamp'" % (n, t))
    A(".meas tran rtm_mux_vp%d find v(dp) at='%.1fp+dsamp'" % (n, t))
# order errors: sum over bits of |(vm > vdd/2) - b|
terms = ["abs((rtm_mux_vm%d > 0.5*vdd ? 1 : 0) - %d)" % (n, b[n]) for n in range(NB)]
groups = [terms[i:i+10] for i in range(0, NB, 10)]
for gi, g in enumerate(groups):
    A(".meas tran rtm_mux_order_err%d param='%s'" % (gi, " + ".join(g)))
# dp delay
termsd = ["abs((rtm_mux_vp%d > 0.5*vdd ? 1 : 0) - (rtm_mux_vm%d > 0.5*vdd ? 1 : 0))" % (n, n-1) for n in range(1, NB)]
groups = [termsd[i:i+10] for i in range(0, len(termsd), 10)]
for gi, g in enumerate(groups):
    A(".meas tran rtm_mux_delay_err%d param='%s'" % (gi, " + ".join(g)))
# centre check
A("* --- delay from the source edge to dm, and the sampling point's distance from a bit centre")
# find a dm rising toggle: boundary h where b[n-1]=0,b[n]=1 -> crossing at half(H0+n)+D
nr = next(n for n in range(4, NB) if b[n-1] == 0 and b[n] == 1)
nf = next(n for n in range(nr+1, NB) if b[n-1] == 1 and b[n] == 0)
A(".meas tran rtm_mux_tdmr when v(dm)='0.5*vdd' rise=1 td='%.1fp+dsamp-150p'" % (half(H0+nr)))
A(".meas tran rtm_mux_tdmf when v(dm)='0.5*vdd' fall=1 td='%.1fp+dsamp-150p'" % (half(H0+nf)))
A(".meas tran rtm_mux_dly_ps param='(rtm_mux_tdmr - %.1fp)*1e12'" % half(H0+nr))
A(".meas tran rtm_mux_centre_err_ps param='abs(%.1fp + dsamp - (rtm_mux_tdmr + %.1fp))*1e12'" % (half(H0+nr)+UI/2, UI/2))
A(".meas tran rtm_mux_centre_errf_ps param='abs(%.1fp + dsamp - (rtm_mux_tdmf + %.1fp))*1e12'" % (half(H0+nf)+UI/2, UI/2))
A(".meas tran rtm_mux_order_ok param='(rtm_mux_order_err0 + rtm_mux_order_err1 + rtm_mux_order_err2 + rtm_mux_order_err3 == 0) && (rtm_mux_centre_err_ps < 83) && (rtm_mux_centre_errf_ps < 83) ? 1 : 0'")
A(".meas tran rtm_mux_dp_delay_ok param='(rtm_mux_delay_err0 + rtm_mux_delay_err1 + rtm_mux_delay_err2 + rtm_mux_delay_err3 == 0) && (rtm_mux_centre_err_ps < 83) ? 1 : 0'")
# glitches
A("* --- glitches: boundaries where the bit does not change")
gl = []
for n in range(NB-1):
    tb = half(H0+n+1)
    if b[n] == b[n+1]:
        nm = "rtm_mux_gm%d" % n
        if b[n] == 1:
            A(".meas tran %s min v(dm) from='%.1fp+dsamp-120p' to='%.1fp+dsamp+120p'" % (nm, tb, tb)); gl.append("(vdd - %s)" % nm)
        else:
            A(".meas tran %s max v(dm) from='%.1fp+dsamp-120p' to='%.1fp+dsamp+120p'" % (nm, tb, tb)); gl.append(nm)
for n in range(1, NB):
    tb = half(H0+n+1)
    if b[n-1] == b[n]:   # dp holds b[n-1] in half period n, b[n] in n+1
        nm = "rtm_mux_gp%d" % n
        if b[n] == 1:
            A(".meas tran %s min v(dp) from='%.1fp+dsamp-120p' to='%.1fp+dsamp+120p'" % (nm, tb, tb)); gl.append("(vdd - %s)" % nm)
        else:
            A(".meas tran %s max v(dp) from='%.1fp+dsamp-120p' to='%.1fp+dsamp+120p'" % (nm, tb, tb)); gl.append(nm)
# max chain
cur = fold(A, "rtm_mux_gx", gl, "max")
A(".meas tran rtm_mux_glitch_mv param='%s*1000'" % cur)
# skews
A("* --- main/post skew where dm and dp change on the same edge (always in opposite directions)")
sk = []
both = [n for n in range(1, NB-1) if b[n-1] != b[n] and b[n] != b[n+1]]
for n in both[:6]:
    tb = half(H0+n+1)
    A(".meas tran rtm_mux_tsm%d when v(dm)='0.5*vdd' cross=1 td='%.1fp+dsamp-150p'" % (n, tb))
    A(".meas tran rtm_mux_tsp%d when v(dp)='0.5*vdd' cross=1 td='%.1fp+dsamp-150p'" % (n, tb))
    sk.append("abs(rtm_mux_tsm%d - rtm_mux_tsp%d)" % (n, n))
cur = fold(A, "rtm_mux_sx", sk, "max")
A(".meas tran rtm_mux_skew_ps param='%s*1e12'" % cur)
A("* --- y/yb skew at dm and dp changes")
yy = []
tm = [n for n in range(NB-1) if b[n] != b[n+1]][2:8]
for n in tm:
    tb = half(H0+n+1)
    for s, sb in (("dm", "dmb"), ("dp", "dpb")):
        if s == "dp":
            tb2 = half(H0+n+2)   # dp repeats the change one UI later
        else:
            tb2 = tb
        A(".meas tran rtm_mux_ty%s%d when v(%s)='0.5*vdd' cross=1 td='%.1fp+dsamp-150p'" % (s, n, s, tb2))
        A(".meas tran rtm_mux_ty%s%d when v(%s)='0.5*vdd' cross=1 td='%.1fp+dsamp-150p'" % (sb, n, sb, tb2))
        yy.append("abs(rtm_mux_ty%s%d - rtm_mux_ty%s%d)" % (s, n, sb, n))
cur = fold(A, "rtm_mux_yx", yy, "max")
A(".meas tran rtm_mux_yyb_skew_ps param='%s*1e12'" % cur)
A("* --- 20-80 % edges, rising and falling, of each output")
ed = []
rises = [n for n in range(NB-1) if b[n] == 0 and b[n+1] == 1]
falls = [n for n in range(NB-1) if b[n] == 1 and b[n+1] == 0]
for s, pol_r in (("dm", True), ("dmb", False), ("dp", True), ("dpb", False)):
    for kind, lst in (("r", rises), ("f", falls)):
        n = lst[2]
        tb = half(H0+n+1) + (UI if s in ("dp", "dpb") else 0)
        rising = (kind == "r") == pol_r
        d = "rise" if rising else "fall"
        lo, hi = ("0.2*vdd", "0.8*vdd") if rising else ("0.8*vdd", "0.2*vdd")
        nm = "rtm_mux_e%s%s" % (s, kind)
        A(".meas tran %s trig v(%s) val='%s' %s=1 td='%.1fp+dsamp-150p' targ v(%s) val='%s' %s=1 td='%.1fp+dsamp-150p'" % (nm, s, lo, d, tb, s, hi, d, tb))
        ed.append(nm)
cur = fold(A, "rtm_mux_ex", ed, "max")
A(".meas tran rtm_mux_edge_ps param='%s*1e12'" % cur)
# latch timing. e carries E bits: e = b[10w+2j] from source edge R_{L_w + j}
A("* --- rtm latches: delay from the opening ck edge, and the window left to the closing edge")
def ebit(k):   # value of e after source rising edge k (load edges LOAD_K)
    for w in range(3, -1, -1):
        if k >= LOAD_K[w]:
            j = k - LOAD_K[w]
            return b[10*w + 2*j] if j < 5 else 0
    return None
def obit(k):
    for w in range(3, -1, -1):
        if k >= LOAD_K[w]:
            j = k - LOAD_K[w]
            return b[10*w + 2*j + 1] if j < 5 else 0
    return None
dq = []; mg = []
cnt = {"em": 0, "ep": 0, "om": 0, "op": 0, "omm": 0}
for k in range(LOAD_K[0], LOAD_K[3] + 4):
    # em changes at F after R_k if ebit(k) != ebit(k-1) -> F_k source = src_edge(k)+UI
    if ebit(k) != ebit(k-1) and ebit(k-1) is not None:
        tF = src_edge(k) + UI; tR = src_edge(k+1)
        if cnt["em"] < 4:
            cnt["em"] += 1
            A(".meas tran rtm_dq_em%d trig v(ck) val='0.5*vdd' fall=1 td=%.1fp targ v(em) val='0.5*vdd' cross=1 td=%.1fp" % (k, tF, tF)); dq.append("rtm_dq_em%d" % k)
            A(".meas tran rtm_w_em%d trig v(em) val='0.5*vdd' cross=1 td=%.1fp targ v(ck) val='0.5*vdd' rise=1 td=%.1fp" % (k, tF, tF)); mg.append("rtm_w_em%d" % k)
        # ep changes at R_{k+1} (opens while ck high), closes at F_{k+1}
        if cnt["ep"] < 4:
            cnt["ep"] += 1
            A(".meas tran rtm_dq_ep%d trig v(ck) val='0.5*vdd' rise=1 td=%.1fp targ v(ep) val='0.5*vdd' cross=1 td=%.1fp" % (k, tR, tR)); dq.append("rtm_dq_ep%d" % k)
            A(".meas tran rtm_w_ep%d trig v(ep) val='0.5*vdd' cross=1 td=%.1fp targ v(ck) val='0.5*vdd' fall=1 td=%.1fp" % (k, tR, tR)); mg.append("rtm_w_ep%d" % k)
    if obit(k) != obit(k-1) and obit(k-1) is not None:
        tF = src_edge(k) + UI; tR = src_edge(k+1); tF2 = src_edge(k+1) + UI
        if cnt["omm"] < 4:
            cnt["omm"] += 1
            # master om_m opens at F_k (o changed at R_k), closes at R_{k+1}
            A(".meas tran rtm_dq_omm%d trig v(ck) val='0.5*vdd' fall=1 td=%.1fp targ v(xrtm.om_m) val='0.5*vdd' cross=1 td=%.1fp" % (k, tF, tF)); dq.append("rtm_dq_omm%d" % k)
            A(".meas tran rtm_w_omm%d trig v(xrtm.om_m) val='0.5*vdd' cross=1 td=%.1fp targ v(ck) val='0.5*vdd' rise=1 td=%.1fp" % (k, tF, tF)); mg.append("rtm_w_omm%d" % k)
            # slave om opens at R_{k+1}, closes at F_{k+1}
            A(".meas tran rtm_dq_om%d trig v(ck) val='0.5*vdd' rise=1 td=%.1fp targ v(om) val='0.5*vdd' cross=1 td=%.1fp" % (k, tR, tR)); dq.append("rtm_dq_om%d" % k)
            A(".meas tran rtm_w_om%d trig v(om) val='0.5*vdd' cross=1 td=%.1fp targ v(ck) val='0.5*vdd' fall=1 td=%.1fp" % (k, tR, tR)); mg.append("rtm_w_om%d" % k)
            # op opens at F_{k+1}, closes at R_{k+2}
            A(".meas tran rtm_dq_op%d trig v(ck) val='0.5*vdd' fall=1 td=%.1fp targ v(op) val='0.5*vdd' cross=1 td=%.1fp" % (k, tF2, tF2)); dq.append("rtm_dq_op%d" % k)
            A(".meas tran rtm_w_op%d trig v(op) val='0.5*vdd' cross=1 td=%.1fp targ v(ck) val='0.5*vdd' rise=1 td=%.1fp" % (k, tF2, tF2)); mg.append("rtm_w_op%d" % k)
cur = fold(A, "rtm_dqx", dq, "max")
A(".meas tran rtm_latch_dq_ps param='%s*1e12'" % cur)
cur = fold(A, "rtm_wx", mg, "min")
A(".meas tran rtm_margin_ps param='%s*1e12'" % cur)
A(".end")
write_deck(L, "gen_rtm_mux.py", "rtm_mux.sp")
print(len(L), "lines; tstop", tstop)
