#!/usr/bin/env python3
"""tx_logic's self-checking Icarus bench, its comparator the model's decisions."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import calibration  # noqa: E402

BENCH = os.path.join(ROOT, "tests", "tb_tx_logic.sv")
RTL_DIR = os.path.join(ROOT, "rtl")
RTL_MODULES = ["tx_reset_sync", "tx_sync_bit", "tx_sync_bus", "tx_cal", "tx_seq", "tx_slicemap",
               "tx_prbs", "tx_regs", "tx_gearbox", "tx_logic"]
CORNERS = ("tt", "slow", "fast")
TABLES = {corner: os.path.join(ROOT, "tests", "cases", f"replica_{corner}.txt")
          for corner in CORNERS}

# rcal faults on the tt table: open leaves V(rcal) where the 3 mA source's compliance ends
V_RCAL_OPEN_V = 1.2
V_RCAL_SHORTED_V = 0.0
V_RCAL_HIGH_V = 0.36
V_RCAL_LOW_V = 0.24

T_CK300_S = 1.0 / 300e6
DCC_SETTLE_CYCLES = 128
LEGS = 16
CASE_TIMEOUT_S = 300
TRACE_SIGNALS = ("phi1", "phi2", "strobe", "mode", "half", "cal_on")


def say(text):
    print(f"logic.py: {text}".replace("=", ":"), file=sys.stderr)


class BenchError(RuntimeError):
    """The bench could not run: a missing tool or file, a crash, a time-out or no figures."""


def compile_bench(run_dir, rtl_dir=RTL_DIR):
    """iverilog of the bench and the RTL into run_dir; returns the vvp file."""
    sources = [os.path.join(rtl_dir, f"{name}.sv") for name in RTL_MODULES]
    for path in sources + [BENCH]:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    vvp = os.path.join(run_dir, "tb_tx_logic.vvp")
    try:
        res = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", vvp, BENCH] + sources,
                             capture_output=True, text=True, timeout=CASE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BenchError(f"iverilog did not run: {err}") from None
    if res.returncode != 0:
        raise BenchError(f"iverilog exited {res.returncode}:\n{res.stdout}{res.stderr}")
    return vvp


def run_case(vvp, run_dir, name, plusargs):
    """One vvp run; returns the `name = number` figures it printed and its log."""
    log_path = os.path.join(run_dir, f"{name}.log")
    try:
        res = subprocess.run(["vvp", "-n", vvp] + plusargs, cwd=run_dir, capture_output=True,
                             text=True, timeout=CASE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BenchError(f"case {name}: vvp did not run: {err}") from None
    log = res.stdout + res.stderr
    with open(log_path, "w") as f:
        f.write(log)
    if res.returncode != 0 or re.search(r"VVP ERROR|^ERROR|\berror:", log, re.M):
        raise BenchError(f"case {name}: vvp exited {res.returncode} or reported an error; see {log_path}")
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", log, re.M)}
    if "failures" not in figures or "checks" not in figures:
        raise BenchError(f"case {name}: no failures or checks figure; see {log_path}")
    return figures, log


def write_case_decisions(run_dir, name, cmp, source):
    path = os.path.join(run_dir, f"{name}.decisions")
    calibration.write_decisions(path, cmp, source)
    return path


def bench_cases(tables, run_dir):
    """Every case: (name, plusargs, expected model results or None)."""
    read = {corner: calibration.read_replica_table(path) for corner, path in tables.items()}
    decisions = {corner: calibration.table_decisions(read[corner]) for corner in CORNERS}
    tt = read["tt"]
    decisions["rcal_open"] = calibration.table_decisions(tt, V_RCAL_OPEN_V)
    decisions["rcal_shorted"] = calibration.table_decisions(tt, V_RCAL_SHORTED_V)
    decisions["rcal_high"] = calibration.table_decisions(tt, V_RCAL_HIGH_V)
    decisions["rcal_low"] = calibration.table_decisions(tt, V_RCAL_LOW_V)
    # unequal pull-up and pull-down results, in both orders
    decisions["fast_down_slow_up"] = decisions["fast"].copy()
    decisions["fast_down_slow_up"][1] = decisions["slow"][1]
    decisions["slow_down_fast_up"] = decisions["slow"].copy()
    decisions["slow_down_fast_up"][1] = decisions["fast"][1]

    files = {name: write_case_decisions(run_dir, name, cmp, f"benches/logic.py, case {name}")
             for name, cmp in decisions.items()}

    def calibrate(name, source, n_post, extra=()):
        cmp = decisions[source]
        found_down = calibration.search_result(cmp[0])
        found_up = calibration.search_result(cmp[1])
        model = (found_up, found_down) + calibration.calibrated_counts(found_up, found_down)
        return (name, ["+case=calibrate", f"+decisions={files[source]}", f"+n_post={n_post}"]
                + list(extra), model)

    cases = [
        calibrate("cal_tt", "tt", 2),
        calibrate("cal_slow", "slow", 3),
        calibrate("cal_fast", "fast", 6),
        calibrate("rcal_open", "rcal_open", 2),
        calibrate("rcal_shorted", "rcal_shorted", 2),
        calibrate("rcal_high", "rcal_high", 2),
        calibrate("rcal_low", "rcal_low", 2),
        calibrate("fast_down_slow_up", "fast_down_slow_up", 4),
        calibrate("slow_down_fast_up", "slow_down_fast_up", 4),
    ]
    cal_cases = len(cases)
    cases += [
        calibrate("cal_tt_hclk_25mhz", "tt", 2, ["+hclk_ns=40"]),
        calibrate("cal_tt_hclk_100mhz", "tt", 2, ["+hclk_ns=10"]),
        ("override", ["+case=calibrate", f"+decisions={files['tt']}", "+n_post=3",
                      "+override_up=12", "+override_down=10"], None),
        ("override_after_n", ["+case=override_after_n", f"+decisions={files['tt']}"], None),
        ("fail_then_n7", ["+case=fail_then_n7", f"+decisions={files['rcal_shorted']}"], None),
        ("stuck_down", ["+case=stuck", "+stuck=down", f"+decisions={files['slow']}"], None),
        ("stuck_up", ["+case=stuck", "+stuck=up", f"+decisions={files['slow']}"], None),
        ("stuck_deemph", ["+case=stuck", "+stuck=deemph", f"+decisions={files['slow']}"], None),
        ("no_clock", ["+case=no_clock"], None),
        ("no_clock_hclk_25mhz", ["+case=no_clock", "+hclk_ns=40"], None),
        ("no_clock_hclk_100mhz", ["+case=no_clock", "+hclk_ns=10"], None),
        ("prbs7", ["+case=prbs", "+prbs=7"], None),
        ("prbs15", ["+case=prbs", "+prbs=15"], None),
        ("prbs31", ["+case=prbs", "+prbs=31"], None),
        ("reset", ["+case=reset"], None),
    ]

    # dcc: the rail flag rises half a ck300 period after the edge rail_lead cycles before the
    # read, so it passes the synchroniser in time at 3 and too late at 2
    tt_railed = ["+case=calibrate", f"+decisions={files['tt']}", "+n_post=2", "+dcc"]
    override = ["+override_up=12", "+override_down=10"]
    cases += [
        calibrate("dcc_tt", "tt", 2, ["+dcc"]),
        calibrate("dcc_off_rail_high", "tt", 2, ["+rail_high"]),
        ("dcc_railed", tt_railed + ["+rail_high"], None),
        ("dcc_rail_in_time", tt_railed + ["+rail_lead=3"], None),
        calibrate("dcc_rail_too_late", "tt", 2, ["+dcc", "+rail_lead=2"]),
        ("dcc_override", ["+case=calibrate", "+n_post=3", "+dcc"] + override, None),
        ("dcc_override_railed", ["+case=calibrate", "+n_post=3", "+dcc", "+rail_high"] + override,
         None),
        ("dcc_written", ["+case=dcc_written", f"+decisions={files['tt']}"], None),
    ]
    return cases, cal_cases


def model_mismatches(name, figures, model):
    """The bench's search results against the model's, counted as failures."""
    found_up, found_down, _, _, fail = model
    got = tuple(None if figures.get(key) is None else int(figures[key])
                for key in ("found_up", "found_down", "cal_fail"))
    want = (found_up, found_down, int(fail))
    if got != want:
        say(f"case {name}: the bench read found up, down and cal_fail {got}, the model {want}")
        return 1
    return 0


def dcc_delay_mismatches(starts):
    """The searches' start against cal_tt's: the same with dcc off, later by exactly the dcc
    wait with it on; counted as failures."""
    delays = {"dcc_off_rail_high": 0.0, "dcc_tt": DCC_SETTLE_CYCLES * T_CK300_S * 1e9,
              "dcc_rail_too_late": DCC_SETTLE_CYCLES * T_CK300_S * 1e9}
    if "cal_tt" not in starts:
        raise BenchError("case cal_tt printed no cal_start_ns")
    failures = 0
    for name, delay_ns in delays.items():
        if name not in starts:
            raise BenchError(f"case {name} printed no cal_start_ns")
        if abs(starts[name] - starts["cal_tt"] - delay_ns) > 0.01:
            say(f"case {name}: the searches started {starts[name] - starts['cal_tt']:.3f} ns after "
                f"cal_tt's, want {delay_ns:.3f}")
            failures += 1
    return failures


def run_bench(tables, run_dir, rtl_dir=RTL_DIR):
    """All cases; returns the totals as figures."""
    for corner, path in tables.items():
        if not os.path.isfile(path):
            raise BenchError(f"replica table for {corner} not found: {path}")
    vvp = compile_bench(run_dir, rtl_dir)
    cases, cal_cases = bench_cases(tables, run_dir)
    totals = {"failures": 0, "checks": 0, "strobes": 0, "prbs_bits_checked": 0}
    unknown_outputs = None
    cal_time_ns = []
    dcc_settle_ns = []
    cal_start_ns = {}
    for name, plusargs, model in cases:
        figures, _ = run_case(vvp, run_dir, name, plusargs)
        failures = int(figures["failures"])
        if model is not None:
            failures += model_mismatches(name, figures, model)
            if "cal_time_ns" in figures:
                cal_time_ns.append(figures["cal_time_ns"])
        if "dcc_settle_ns" in figures:
            dcc_settle_ns.append(figures["dcc_settle_ns"])
        if "cal_start_ns" in figures:
            cal_start_ns[name] = figures["cal_start_ns"]
        if name == "reset":
            if "unknown_outputs" not in figures:
                raise BenchError("the reset case printed no unknown_outputs")
            unknown_outputs = int(figures["unknown_outputs"])
        totals["failures"] += failures
        totals["checks"] += int(figures["checks"])
        totals["strobes"] += int(figures.get("decisions", 0))
        totals["prbs_bits_checked"] += int(figures.get("prbs_bits_checked", 0))
        found = (f", found up {figures['found_up']:.0f} down {figures['found_down']:.0f}"
                 f" cal_fail {figures['cal_fail']:.0f}" if model is not None else "")
        say(f"case {name}: {failures} failures in {int(figures['checks'])} checks{found}")
    totals["failures"] += dcc_delay_mismatches(cal_start_ns)
    totals["cal_cases"] = cal_cases
    totals["unknown_outputs"] = unknown_outputs
    totals["cases"] = len(cases)
    totals["cal_time_max_ns"] = max(cal_time_ns, default=0.0)
    totals["dcc_settle_max_ns"] = max(dcc_settle_ns, default=0.0)
    return totals


def parse_tables(items):
    tables = dict(TABLES)
    for item in items or []:
        corner, sep, path = item.partition("=")
        if not sep or corner not in CORNERS:
            raise BenchError(f"--tables takes CORNER=PATH with CORNER one of {CORNERS}: '{item}'")
        tables[corner] = os.path.abspath(path)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="tx_logic's self-checking bench")
    parser.add_argument("--tables", nargs="*", metavar="CORNER=PATH",
                        help="replica tables (default tests/cases/replica_CORNER.txt)")
    parser.add_argument("--rtl", default=RTL_DIR, help="folder of the RTL (default rtl/)")
    parser.add_argument("--run-dir", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    run_dir = os.path.abspath(run_dir)
    start = time.monotonic()
    try:
        tables = parse_tables(args.tables)
        if run_dir == os.path.join(ROOT, "build", "logic"):
            shutil.rmtree(run_dir, ignore_errors=True)
        os.makedirs(run_dir, exist_ok=True)
        totals = run_bench(tables, run_dir, os.path.abspath(args.rtl))
    except (BenchError, ValueError, OSError) as err:
        say(f"FAILED: {err}")
        return 1
    for name in ("failures", "cal_cases", "unknown_outputs", "cases", "checks", "strobes",
                 "prbs_bits_checked"):
        print(f"{name} = {totals[name]}")
    print(f"cal_time_max_ns = {totals['cal_time_max_ns']:.1f}")
    print(f"dcc_settle_max_ns = {totals['dcc_settle_max_ns']:.1f}")
    print(f"bench_time_s = {time.monotonic() - start:.1f}")
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"logic_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


# for the lane's bench script

def search(table_path, run_dir, n_post, override=None):
    """tx_seq, tx_cal and tx_slicemap in Icarus on a replica table's decisions.

    override = (Ku, Kd) skips the searches. Returns a dict: found_up, found_down (search results,
    0..17), ku, kd and n_post (legs applied), cal_fail, n_clamped, en_up, en_dn, sel (lists of 16
    ints, leg 0 first), status (the status register) and trace (the calibration interface's
    trace, for trace_pwl). Raises BenchError if the bench can't run or any of its checks fails.
    """
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    table = calibration.read_replica_table(table_path)
    decisions = write_case_decisions(run_dir, "search", calibration.table_decisions(table),
                                     f"benches/logic.py from {table_path}")
    vvp = compile_bench(run_dir)
    trace = os.path.join(run_dir, "search.trace")
    result = os.path.join(run_dir, "search.result")
    plusargs = ["+case=calibrate", f"+decisions={decisions}", f"+n_post={int(n_post)}",
                f"+trace={trace}", f"+result={result}"]
    if override is not None:
        plusargs += [f"+override_up={int(override[0])}", f"+override_down={int(override[1])}"]
    figures, _ = run_case(vvp, run_dir, "search", plusargs)
    if figures["failures"] != 0:
        raise BenchError(f"search on {table_path}: {figures['failures']:.0f} failed checks; "
                         f"see {run_dir}/search.log")

    values = {}
    with open(result) as f:
        for line in f:
            words = line.split()
            if len(words) != 2:
                raise BenchError(f"{result}: unreadable line '{line.strip()}'")
            values[words[0]] = words[1]
    try:
        legs = {name: [(int(values[name], 16) >> i) & 1 for i in range(LEGS)]
                for name in ("en_up", "en_dn", "sel")}
        status = int(values["status"])
        found_up = int(values["found_up"])
        found_down = int(values["found_down"])
    except (KeyError, ValueError) as err:
        raise BenchError(f"{result}: {err}") from None
    return {
        "found_up": found_up,
        "found_down": found_down,
        "ku": sum(legs["en_up"]),
        "kd": sum(legs["en_dn"]),
        "cal_fail": bool(status & 0x02),
        "n_post": sum(legs["sel"]),
        "n_clamped": bool(status & 0x04),
        "en_up": legs["en_up"],
        "en_dn": legs["en_dn"],
        "sel": legs["sel"],
        "status": status,
        "trace": trace,
    }


def read_trace(trace_path):
    """Level lines (time_s, dict of node levels) and decision lines (time_s, mode, count, cmp)."""
    levels, decisions = [], []
    with open(trace_path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            where = f"{trace_path}:{number}"
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] == "level" and len(words) == 10:
                    bits = [int(w) for w in words[2:8]]
                    if any(b not in (0, 1) for b in bits) or any(len(w) != 4 for w in words[8:]):
                        raise ValueError("levels must be 0 or 1 and legs four hex digits")
                    eu, ed = int(words[8], 16), int(words[9], 16)
                    node = dict(zip(TRACE_SIGNALS, bits))
                    node.update({f"eu{i}": (eu >> i) & 1 for i in range(LEGS)})
                    node.update({f"ed{i}": (ed >> i) & 1 for i in range(LEGS)})
                    levels.append((int(words[1]) * 1e-12, node))
                elif words[0] == "decision" and len(words) == 5:
                    t_ps, mode, count, cmp = (int(w) for w in words[1:])
                    if mode not in (0, 1) or not 0 <= count <= LEGS or cmp not in (0, 1):
                        raise ValueError("mode, count or cmp out of range")
                    decisions.append((t_ps * 1e-12, mode, count, cmp))
                else:
                    raise ValueError("not a level or decision line")
            except ValueError as err:
                raise ValueError(f"{where}: {err}: '{line.strip()}'") from None
    if not levels:
        raise ValueError(f"{trace_path}: no level lines")
    if any(b[0] < a[0] for a, b in zip(levels, levels[1:])):
        raise ValueError(f"{trace_path}: level lines out of time order")
    return levels, decisions


def trace_pwl(trace_path, vdd, source_ohm, edge_s):
    """SPICE sources for the calibration interface of a trace, and its strobes.

    Time 0 is one ck300 period before cal_on rises (the trace's start if it never does). Each
    node gets `V<node> <node>_src 0 pwl(...)`, edges of edge_s starting at the ck300 edge, and
    `R<node> <node>_src <node> source_ohm`. Strobes are (time of strobe's rising edge in s, mode,
    trial count, the model's cmp), checked against the levels of the trace.
    """
    levels, decisions = read_trace(trace_path)
    rises = [t for (t, node), (_, before) in zip(levels[1:], levels) if node["cal_on"]
             and not before["cal_on"]]
    origin = rises[0] - T_CK300_S if rises else levels[0][0]
    if not 0 < edge_s < T_CK300_S / 2:
        raise ValueError(f"edge_s {edge_s} must lie between 0 and half a ck300 period")

    def level_at(t):
        current = None
        for t_level, node in levels:
            if t_level > t + 1e-13:
                break
            current = node
        if current is None:
            raise ValueError(f"{trace_path}: no level at {t * 1e9:.3f} ns")
        return current

    nodes = list(TRACE_SIGNALS) + [f"eu{i}" for i in range(LEGS)] + [f"ed{i}" for i in range(LEGS)]
    start = level_at(origin)
    lines = []
    for node in nodes:
        value = start[node]
        points = [(0.0, value)]
        for t, levels_now in levels:
            if t <= origin + 1e-13 or levels_now[node] == value:
                continue
            points += [(t - origin, value), (t - origin + edge_s, levels_now[node])]
            value = levels_now[node]
        text = " ".join(f"{t * 1e12:.1f}p {v * vdd:g}" for t, v in points)
        lines.append(f"V{node} {node}_src 0 pwl({text})")
        lines.append(f"R{node} {node}_src {node} {source_ohm:g}")

    strobes = []
    for t, mode, count, cmp in decisions:
        if t < origin:
            continue
        node = level_at(t)
        legs = [node[f"{'eu' if mode else 'ed'}{i}"] for i in range(LEGS)]
        if not node["strobe"] or node["mode"] != mode or legs != [int(i < count) for i in range(LEGS)]:
            raise ValueError(f"{trace_path}: decision at {t * 1e9:.3f} ns does not match the levels")
        strobes.append((t - origin, mode, count, cmp))
    return lines, strobes


if __name__ == "__main__":
    sys.exit(main())
