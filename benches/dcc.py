#!/usr/bin/env python3
"""dcc bench: the lane's clock at 40 and 60 % duty into clkbuf and dcc with the whole clock load,
dcc_en rising once the bias has settled; the residual duty, the settling, the trim's headroom, the
control's ripple and dcc's supply current. `loop` mode: the opened loop's gain and phase."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import duty  # noqa: E402
from runner import (env, fail, figure, header_lines, print_cpu, run_ngspice,  # noqa: E402
                    run_parallel)
from spice_raw import read_raw  # noqa: E402

T_CK_S = 2.0 / 3e9
F_CK_HZ = 1.0 / T_CK_S
EDGE_S = 100e-12                # the lane's clock source, 0.7 to 1.1 V through 50 ohm
# clkbuf's input bias has settled by then: at ss, -40 C, 1.14 V with mismatch the clock began as
# late as 6.7 ns, which left no three whole periods at mid trim before an enable at 8 ns
ENABLE_S = 12e-9
# the settle row's limit: the residual is read over the 20 periods that follow it, so that a loop
# read there has settled by the row's own measure, however long it took inside it
SETTLE_WINDOW_S = 200e-9
N_PERIODS = 20                  # the residual is the worst of the last 20 periods
STOP_S = ENABLE_S + SETTLE_WINDOW_S + N_PERIODS * T_CK_S
# clkbuf at mid trim: the whole periods before dcc_en, with the trim held at dcc's midpoint
MID_PERIODS = 3
# clkbuf's stage 2 and trim stage outputs of both chains: their edges at mid trim
STAGE_NODES = {"stage2": ("v(xbuf.bp)", "v(xbuf.bn)"), "trim": ("v(xbuf.tp)", "v(xbuf.tn)")}
EDGE_LEVELS = (0.2, 0.8)        # 20-80 % of the supply
# an edge whose swing falls short of 20 or 80 % of the supply prints this
SHORT_SWING_PS = 1000.0
LIMIT_PCT = 0.5
CI_DUTIES = (0.40, 0.60)
TRAN_STEP_S = 20e-12
# a loop that never settles in the window prints this, over the row's 200 ns
UNSETTLED_NS = 1000.0
# a clock that skips or splits periods among the last 20 prints this duty error
BROKEN_PCT = 50.0

LOAD = """* whole clock load, as the clkbuf bench
XL1DIV ck ckb vdd ck300 ld vdd vss div5
XL1SE vss vdd vss vdd vss vss ck ckb qe vdd vss ser5
XL1SO vdd vss vdd vss vdd vss ck ckb qo vdd vss ser5
XL1RT qe qo ck ckb em om ep op vdd vss rtm
XL1MM em om ck ckb ym ymb vdd vss mux2
XL1MP op ep ck ckb yp ypb vdd vss mux2
CWS1 ck vss 40f    ; wire: 200 um of Metal2/3 clock spine at 0.2 fF/um
CWS1B ckb vss 40f  ; wire: as CWS1
CLM1 ym vss 150f   ; 32 pre-driver inputs and wire
CLM1B ymb vss 150f
CLP1 yp vss 150f
CLP1B ypb vss 150f
C31 ck300 vss 150f
"""


def clock_source(duty_frac):
    """The lane's differential clock at a given duty (its crossings at 0.9 V), through 50 ohm."""
    high = duty_frac * T_CK_S - EDGE_S
    if high <= 0 or duty_frac >= 1:
        raise ValueError(f"duty {duty_frac} can't be made with {EDGE_S * 1e12:.0f} ps edges")
    return (f"VCP sp 0 PULSE(0.7 1.1 100p 100p 100p {high:.6e} {T_CK_S:.6e})\n"
            f"VCN sn 0 PULSE(1.1 0.7 100p 100p 100p {high:.6e} {T_CK_S:.6e})\n"
            "RSP sp ckin_p 50\nRSN sn ckin_n 50\n")


def loop_deck(duty_frac, stop_s, enable_s=ENABLE_S, ic=None):
    """clkbuf and dcc, dcc_en from a 1 kohm source, the whole clock load."""
    lines = ["sst-tx dcc deck"] + header_lines() + [
        "* the supply rises over 1 ns, so that the operating point is the all-off one (at full supply",
        "* the loads' latches are bistable); dcc's own supply, as in tx_lane, is there from the start,",
        "* since its midpoint and held trim lines take 25 ns to charge from a rising supply",
        "VDD vdd 0 PWL(0 0 1n {vdd})", "VSS vss 0 0",
        "VDC vddk 0 {vdd}",
        clock_source(duty_frac),
        f"VEN ens 0 PWL(0 0 {enable_s:.4e} 0 {enable_s + 100e-12:.4e} {{vdd}})",
        "REN ens dcc_en 1k   ; tx_logic's output",
        "XBUF ckin_p ckin_n trim_p trim_n ck ckb vdd vss clkbuf",
        "XDCC ck ckb dcc_en trim_p trim_n rail vddk vss dcc",
        "CRAIL rail vss 5f   ; tx_logic's synchroniser input and wire",
        LOAD]
    if ic:
        lines.append(f".ic v(trim_p)={ic[0]:.6f} v(trim_n)={ic[1]:.6f}")
    lines += [".options klu",
              ".save v(ck) v(ckb) v(trim_p) v(trim_n) v(rail) v(dcc_en) i(VDC) "
              + " ".join(n for pair in STAGE_NODES.values() for n in pair),
              f".tran {TRAN_STEP_S:.3e} {stop_s:.6e}", ".end"]
    return "\n".join(lines) + "\n"


def range_deck():
    """dcc with dcc_en high and clkbuf's converters, the detector's inputs 0.2 V apart either way
    round: the amplifier drives the trim to each end of its range."""
    lines = ["sst-tx dcc range deck"] + header_lines() + [
        "VDD vdd 0 {vdd}", "VSS vss 0 0", "VIP ckin_p 0 0.9", "VIN ckin_n 0 0.9",
        "XBUF ckin_p ckin_n trim_p trim_n ckx ckbx vdd vss clkbuf",
        "VD dd 0 0",
        "BCK ck 0 V={vdd}/2+v(dd)/2", "BCKB ckb 0 V={vdd}/2-v(dd)/2",
        "XDCC ck ckb vdd trim_p trim_n rail vdd vss dcc",
        ".dc VD -0.2 0.2 0.4", ".print dc v(trim_p) v(trim_n)", ".end"]
    return "\n".join(lines) + "\n"


def read_range(log):
    """The trim difference's two ends from the range deck's print."""
    rows = []
    for line in log.splitlines():
        p = line.split()
        if len(p) == 4 and p[0].isdigit():
            try:
                rows.append([float(x) for x in p[1:]])
            except ValueError:
                continue
    if len(rows) != 2:
        raise ValueError(f"range print holds {len(rows)} rows, 2 expected")
    ends = sorted(r[1] - r[2] for r in rows)
    return ends[0], ends[1]


def run_range(run_dir):
    log = run_ngspice(os.path.join(run_dir, "range"), "range", range_deck())
    try:
        return read_range(log)
    except ValueError as err:
        fail(f"range: {err}")


def run_figures(raw_path, vdd, trim_range=None):
    """Figures of one duty's run from its raw file."""
    d = read_raw(raw_path)
    for name in ("time", "v(ck)", "v(ckb)", "v(trim_p)", "v(trim_n)", "v(rail)", "v(dcc_en)",
                 "i(vdc)") + tuple(n for pair in STAGE_NODES.values() for n in pair):
        if name not in d:
            raise ValueError(f"{raw_path}: no vector {name}")
    t = d["time"]
    en_t, en_rise = duty.crossings(t, d["v(dcc_en)"] - vdd / 2)
    if not en_rise.any():
        raise ValueError("dcc_en never rises")
    t_en = en_t[en_rise][0]
    t1 = t[-1]
    t0 = t1 - N_PERIODS * T_CK_S
    tail = (t >= t0) & (t <= t1)
    x = {"diff": d["v(ck)"] - d["v(ckb)"], "ck": d["v(ck)"] - vdd / 2, "ckb": d["v(ckb)"] - vdd / 2}
    # settling may pass through lost or split periods; the last 20 must be whole ones
    periods = {k: duty.period_duties(t[t >= t_en], v[t >= t_en], check=False) for k, v in x.items()}
    res = {}
    for k, p in periods.items():
        if duty.regular(p, T_CK_S, N_PERIODS) and p[-N_PERIODS][0] >= t0 - T_CK_S:
            res[k] = duty.residual_pct(p, N_PERIODS)
        else:
            # a clock stopped high or low reads 0 or 100 % over the last 20 periods' time; one
            # that still runs but skips or splits periods there is no clock: it counts as 50 %
            res[k] = abs(duty.high_fraction_pct(t, x[k], t0, t1) - 50.0)
            if res[k] < 45.0:
                res[k] = BROKEN_PCT
    control = d["v(trim_p)"] - d["v(trim_n)"]
    settle = None
    if duty.regular(periods["diff"], T_CK_S, N_PERIODS):
        settle = duty.settle_s(periods["diff"], t_en, LIMIT_PCT, N_PERIODS)
    heads = [float("nan")] if trim_range is None else [
        duty.headroom_pct(v, *trim_range) for v in control[tail]]
    mid = mid_trim(t, x["diff"], t_en)
    edges = {k: stage_edge_ps(t, [d[n] for n in nodes], vdd, t_en) for k, nodes in STAGE_NODES.items()}
    swings = {k: stage_swing_pct(t, [d[n] for n in nodes], vdd, t_en) for k, nodes in STAGE_NODES.items()}
    supply_ua = -1e6 * float(np.mean(d["i(vdc)"][tail]))
    return {
        "residual_pct": res["diff"],
        "residual_ck_pct": res["ck"],
        "residual_ckb_pct": res["ckb"],
        "settle_ns": UNSETTLED_NS if settle is None else settle * 1e9,
        "headroom_pct": min(heads),
        "trim_mv": 1e3 * float(np.mean(control[tail])),
        "ripple_mv": 1e3 * duty.tone_amplitude(t, control, F_CK_HZ, t0, t1),
        "ripple_pp_mv": 1e3 * float(np.ptp(control[tail])),
        "rail": float(np.max(d["v(rail)"][tail]) > vdd / 2),
        "rail_fall_ns": rail_fall_ns(t, d["v(rail)"] - vdd / 2, t_en),
        "supply_ua": supply_ua,
        "power_uw": supply_ua * vdd,
        "mid_duty_pct": mid,
        "stage2_edge_ps": edges["stage2"],
        "trim_edge_ps": edges["trim"],
        "stage2_swing_pct": swings["stage2"],
        "trim_swing_pct": swings["trim"],
        "overshoot_pct": overshoot_pct(periods["diff"], t_en, mid),
        # the last period's mean, without the clock's ripple
        "trims": tuple(float(np.mean(d[n][t >= t1 - T_CK_S])) for n in ("v(trim_p)", "v(trim_n)")),
    }


def mid_trim(t, x, t_en):
    """The mean duty of the last MID_PERIODS whole periods before dcc_en: clkbuf at mid trim."""
    p = [r for r in duty.period_duties(t[t <= t_en], x[t <= t_en], check=False) if r[1] <= t_en]
    if len(p) < MID_PERIODS or not duty.regular(p, T_CK_S, MID_PERIODS):
        raise ValueError(f"no {MID_PERIODS} whole periods before dcc_en")
    return float(np.mean([dd for _, _, dd in p[-MID_PERIODS:]]))


def stage_edge_ps(t, chains, vdd, t_en):
    """The slowest 20-80 % edge, rising or falling, of the chains' node over the MID_PERIODS
    periods before dcc_en; SHORT_SWING_PS where one falls short of a level."""
    lo, hi = (f * vdd for f in EDGE_LEVELS)
    slowest = 0.0
    for v in chains:
        for e in duty.edge_times(t, v, lo, hi, t_en - MID_PERIODS * T_CK_S, t_en):
            if e is None:
                return SHORT_SWING_PS
            slowest = max(slowest, e * 1e12)
    return slowest


def stage_swing_pct(t, chains, vdd, t_en):
    """The smaller of the chains' node swings over the MID_PERIODS periods before dcc_en, in per
    cent of the supply: what a short-swing edge reached."""
    keep = (t >= t_en - MID_PERIODS * T_CK_S) & (t <= t_en)
    if not keep.any():
        raise ValueError("no points at mid trim")
    return min(100.0 * float(np.ptp(v[keep])) / vdd for v in chains)


def overshoot_pct(periods, t_en, mid_pct):
    """How far past 50 % the duty went after dcc_en, on the side away from clkbuf's mid-trim
    duty (the error the loop starts from); 0 if it never crossed."""
    side = 1.0 if mid_pct >= 50.0 else -1.0
    past = [side * (50.0 - dd) for a, _, dd in periods if a >= t_en and np.isfinite(dd)]
    if not past:
        raise ValueError("no whole period after dcc_en")
    return max(0.0, max(past))


def rail_fall_ns(t, x, t_en):
    """From dcc_en to the rail flag's last fall, where it ends low: 0 if it never rose after
    dcc_en, UNSETTLED_NS if it ends high."""
    if x[-1] > 0:
        return UNSETTLED_NS
    tc, rising = duty.crossings(t[t >= t_en], x[t >= t_en])
    falls = tc[~rising]
    return 1e9 * (falls[-1] - t_en) if falls.size else 0.0


def run_duty(run_dir, duty_frac, vdd, window_s=SETTLE_WINDOW_S, name=None, trim_range=None):
    name = name or f"dcc_{round(duty_frac * 100)}"
    stop_s = ENABLE_S + window_s + N_PERIODS * T_CK_S
    run_ngspice(os.path.join(run_dir, name), name, loop_deck(duty_frac, stop_s), raw=True)
    try:
        return run_figures(os.path.join(run_dir, name, f"{name}.raw"), vdd, trim_range)
    except ValueError as err:
        fail(f"{name}: {err}")


# the lane's own clock is at 50 %: the loop moves the trim by a few mV there, within 20 ns
LANE_WINDOW_S = 20e-9


def settled_trims(run_dir, vdd, duty_frac=0.5):
    """trim_p and trim_n at the end of a short run of clkbuf and dcc on the lane's clock and the
    whole clock load: the lane deck's starting point. Fails where the loop has not settled."""
    # a distorted clock (make lane-duty) takes up to 31 ns at slow: the bench's own window
    window_s = LANE_WINDOW_S if duty_frac == 0.5 else SETTLE_WINDOW_S
    r = run_duty(run_dir, duty_frac, vdd, window_s, "dcc_settle")
    if r["settle_ns"] >= UNSETTLED_NS:
        fail(f"dcc did not settle within {window_s * 1e9:.0f} ns on the lane's clock")
    return r["trims"]


def main_residual(run_dir, duties):
    vdd = float(env("SIGNOFF_VDD"))
    trim_range = run_range(run_dir)
    results = run_parallel([lambda f=f: run_duty(run_dir, f, vdd, trim_range=trim_range)
                                 for f in duties])
    figure("dcc_trim_low_mv", 1e3 * trim_range[0])
    figure("dcc_trim_high_mv", 1e3 * trim_range[1])
    for f, r in zip(duties, results):
        tag = round(f * 100)
        for key in ("mid_duty_pct", "residual_pct", "residual_ck_pct", "residual_ckb_pct",
                    "settle_ns", "overshoot_pct", "headroom_pct", "trim_mv", "ripple_mv",
                    "supply_ua", "stage2_edge_ps", "trim_edge_ps", "stage2_swing_pct",
                    "trim_swing_pct"):
            figure(f"dcc_{tag}_{key}", r[key])
    figure("dcc_residual_pct", duty.worst([r["residual_pct"] for r in results]))
    figure("dcc_residual_se_pct", duty.worst([max(r["residual_ck_pct"], r["residual_ckb_pct"])
                                              for r in results]))
    figure("dcc_settle_ns", duty.worst([r["settle_ns"] for r in results]))
    figure("dcc_headroom_pct", -duty.worst([-r["headroom_pct"] for r in results]))
    figure("dcc_ripple_mv", duty.worst([r["ripple_mv"] for r in results]))
    figure("dcc_rail", duty.worst([r["rail"] for r in results]))
    figure("dcc_supply_ua", duty.worst([r["supply_ua"] for r in results]))
    figure("dcc_power_uw", duty.worst([r["power_uw"] for r in results]))
    figure("dcc_overshoot_pct", duty.worst([r["overshoot_pct"] for r in results]))
    figure("dcc_mid_error_pct", duty.worst([abs(r["mid_duty_pct"] - 50.0) for r in results]))
    figure("dcc_stage2_edge_ps", duty.worst([r["stage2_edge_ps"] for r in results]))
    figure("dcc_trim_edge_ps", duty.worst([r["trim_edge_ps"] for r in results]))
    print_cpu("dcc")


# the opened loop: the trim converters' gain from two open-loop runs, the rest from an .ac
KT_STEP_V = 0.02                # trim_p - trim_n either side of the midpoint
KT_STOP_S = 20e-9
KT_PERIODS = 10
KT_FROM_S = 10e-9            # clkbuf's input bias and the clock have settled by then


def open_deck(dv):
    """clkbuf on the lane's 50 % clock with the whole clock load, its trims forced dv/2 either
    side of dcc's midpoint (dcc_en low, its own trim lines apart)."""
    lines = ["sst-tx dcc open-loop deck"] + header_lines() + [
        "VDD vdd 0 PWL(0 0 1n {vdd})", "VDC vddk 0 {vdd}", "VSS vss 0 0", clock_source(0.5),
        "XBUF ckin_p ckin_n trim_p trim_n ck ckb vdd vss clkbuf",
        "XDCC ck ckb vss tp_dcc tn_dcc rail vddk vss dcc",
        f"BTP trim_p 0 V=v(xdcc.vmid)+{dv / 2:.6f}",
        f"BTN trim_n 0 V=v(xdcc.vmid)-{dv / 2:.6f}",
        LOAD, ".options klu", ".save v(ck) v(ckb)",
        f".tran {TRAN_STEP_S:.3e} {KT_STOP_S:.6e}", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck():
    """dcc with dcc_en high and clkbuf's converters at their operating point; ck and ckb from
    sources at vdd/2 whose difference carries a unit ac signal."""
    lines = ["sst-tx dcc loop ac deck"] + header_lines() + [
        "VDD vdd 0 {vdd}", "VSS vss 0 0",
        "VIP ckin_p 0 0.9", "VIN ckin_n 0 0.9",
        "XBUF ckin_p ckin_n trim_p trim_n ckx ckbx vdd vss clkbuf",
        "VCK ck 0 DC {vdd/2} AC 0.5", "VCKB ckb 0 DC {vdd/2} AC 0.5 180",
        "XDCC ck ckb vdd trim_p trim_n rail vdd vss dcc",
        ".ac dec 40 1k 10g",
        ".print ac vr(trim_p,trim_n) vi(trim_p,trim_n) vr(xbuf.yp,xbuf.yn) vi(xbuf.yp,xbuf.yn)",
        ".end"]
    return "\n".join(lines) + "\n"


def read_ac(log):
    """(f, H, C) from the ac deck's print: H the trim difference per unit of ck - ckb, C the
    converters' NMOS gate difference per the same. ngspice prints the four columns two to a
    page, each page from index 0."""
    pages = []
    for line in log.splitlines():
        p = line.split()
        if len(p) >= 3 and p[0].isdigit():
            try:
                values = [float(x) for x in p[1:]]
            except ValueError:
                continue
            if int(p[0]) == 0:
                pages.append([])
            if not pages or int(p[0]) != len(pages[-1]):
                raise ValueError(f"ac print out of order at: {line.strip()}")
            pages[-1].append(values)
    if not pages or len({len(pg) for pg in pages}) != 1 or len(pages[0]) < 50:
        raise ValueError(f"ac print holds pages of {[len(pg) for pg in pages]} rows")
    f = np.array([r[0] for r in pages[0]])
    cols = np.hstack([np.array([r[1:] for r in pg]) for pg in pages])
    if cols.shape[1] != 4 or any(not np.allclose([r[0] for r in pg], f) for pg in pages):
        raise ValueError(f"ac print holds {cols.shape[1]} columns, 4 expected")
    return f, cols[:, 0] + 1j * cols[:, 1], cols[:, 2] + 1j * cols[:, 3]


def loop_margin(f, loop):
    """Unity-gain frequency and phase margin of a loop gain that is positive at its lowest
    frequency."""
    f = np.asarray(f, float)
    loop = np.asarray(loop, complex)
    if loop.real[0] <= 1 or abs(loop.imag[0]) > 0.5 * loop.real[0]:
        raise ValueError(f"loop gain at {f[0]:.3g} Hz is {loop[0]:.3g}: not positive and above 1")
    mag = np.abs(loop)
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls below 1")
    i = below[0]
    w = np.log(mag[i - 1]) / (np.log(mag[i - 1]) - np.log(mag[i]))
    fc = np.exp(np.log(f[i - 1]) + w * (np.log(f[i]) - np.log(f[i - 1])))
    ph = np.unwrap(np.angle(loop))
    phc = ph[i - 1] + w * (ph[i] - ph[i - 1])
    return float(fc), float(180.0 + np.degrees(phc))


def kt_run(run_dir, dv, vdd, name=None):
    name = name or ("open_p" if dv > 0 else "open_n")
    run_ngspice(os.path.join(run_dir, name), name, open_deck(dv), raw=True)
    d = read_raw(os.path.join(run_dir, name, f"{name}.raw"))
    keep = d["time"] >= KT_FROM_S
    t1 = d["time"][-1]
    high = duty.high_fraction_pct(d["time"], d["v(ck)"] - d["v(ckb)"], t1 - KT_PERIODS * T_CK_S, t1)
    if name.startswith("span") and (high < 1.0 or high > 99.0):
        return high          # the clock stopped: its duty is 0 or 100 %
    p = duty.period_duties(d["time"][keep], (d["v(ck)"] - d["v(ckb)"])[keep])
    if len(p) < KT_PERIODS:
        raise ValueError(f"{name}: {len(p)} periods")
    return float(np.mean([x for _, _, x in p[-KT_PERIODS:]]))


def main_span(run_dir):
    """The duty that the trim reaches at 90 % of its range either way, on the lane's 50 % clock
    (make dcc-span): the trim's span."""
    vdd = float(env("SIGNOFF_VDD"))
    lo, hi = run_range(run_dir)
    jobs = [lambda: kt_run(run_dir, 0.9 * lo, vdd, "span_lo"),
            lambda: kt_run(run_dir, 0.9 * hi, vdd, "span_hi")]
    try:
        d_lo, d_hi = run_parallel(jobs)
    except ValueError as err:
        fail(f"span: {err}")
    figure("dcc_trim_low_mv", 1e3 * lo)
    figure("dcc_trim_high_mv", 1e3 * hi)
    figure("dcc_span_at_low_pct", d_lo)
    figure("dcc_span_at_high_pct", d_hi)
    figure("dcc_span_pct", min(abs(d_lo - 50.0), abs(d_hi - 50.0)))
    print_cpu("dcc_span")


def main_loop(run_dir):
    if os.environ.get("DCC_SPAN", "").strip() == "1":
        return main_span(run_dir)
    vdd = float(env("SIGNOFF_VDD"))
    jobs = [lambda: kt_run(run_dir, KT_STEP_V, vdd), lambda: kt_run(run_dir, -KT_STEP_V, vdd),
            lambda: run_ngspice(os.path.join(run_dir, "ac"), "ac", ac_deck())]
    try:
        d_hi, d_lo, log = run_parallel(jobs)
        f, h, c = read_ac(log)
        kt = (d_hi - d_lo) / 100.0 / (2 * KT_STEP_V)      # duty (fraction) per volt of trim
        # ck's average moves by vdd per unit of duty and ckb's by -vdd: 2 vdd on ck - ckb; the
        # trim reaches the duty through the converters, whose gates lag the trim by c/h
        loop = -2.0 * vdd * kt * h * (c / h) / (c[0] / h[0])
        fc, pm = loop_margin(f, loop)
    except ValueError as err:
        fail(f"loop: {err}")
    figure("dcc_kt_pct_per_v", kt * 100.0)
    figure("dcc_loop_dc_gain", float(abs(loop[0])))
    figure("dcc_crossover_mhz", fc / 1e6)
    figure("dcc_phase_margin_deg", pm)
    print_cpu("dcc_loop")


def main_start(run_dir, duty_frac):
    """From both extremes of the control: trim_p at 0 and trim_n at vdd, and the other way round,
    at dcc_en's rise; each must settle, not latch."""
    vdd = float(env("SIGNOFF_VDD"))
    starts = {"low": (0.0, vdd), "high": (vdd, 0.0)}
    trim_range = run_range(run_dir)

    def one(tag):
        name = f"dcc_start_{tag}"
        text = loop_deck(duty_frac, STOP_S, ic=starts[tag])
        run_ngspice(os.path.join(run_dir, name), name, text, raw=True)
        try:
            return run_figures(os.path.join(run_dir, name, f"{name}.raw"), vdd, trim_range)
        except ValueError as err:
            fail(f"{name}: {err}")
    results = run_parallel([lambda t=t: one(t) for t in starts])
    for tag, r in zip(starts, results):
        for key in ("residual_pct", "settle_ns", "headroom_pct", "rail", "rail_fall_ns"):
            figure(f"dcc_start_{tag}_{key}", r[key])
    print_cpu("dcc_start")


def duties_from_env():
    """CI's duties, or those that DCC_DUTIES lists (make dcc-sweep: signoff passes no options
    to a command bench)."""
    text = os.environ.get("DCC_DUTIES", "").strip()
    if not text:
        return list(CI_DUTIES)
    try:
        values = [float(x) for x in text.split()]
    except ValueError:
        fail(f"DCC_DUTIES={text!r} is not a list of fractions")
    if not values or any(not 0.3 <= v <= 0.7 for v in values):
        fail(f"DCC_DUTIES={text!r}: each duty is a fraction from 0.3 to 0.7")
    return values


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("mode", choices=["residual", "loop"])
    a = p.parse_args(argv)
    run_dir = env("SIGNOFF_DIR")
    if a.mode == "loop":
        main_loop(run_dir)
    elif os.environ.get("DCC_START", "").strip() == "extremes":
        main_start(run_dir, duties_from_env()[0])
    else:
        main_residual(run_dir, duties_from_env())


if __name__ == "__main__":
    main()
