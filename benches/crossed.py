#!/usr/bin/env python3
"""The crossed corners of the lane, run once outside CI (make crossed)."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

BASE_CONFIG = "signoff/lane.toml"
OUT = "build/crossed"
CONFIG = f"{OUT}/crossed.toml"

# crossings that the supply and temperature ranges allow, beside the locked three
CROSSED_CORNERS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40,
     "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "fast_hot", "process": "ff", "vdd": 1.14, "temp": 125,
     "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "tt_wcs", "process": "tt", "vdd": 1.2, "temp": 25,
     "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "tt_bcs", "process": "tt", "vdd": 1.2, "temp": 25,
     "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]

# plain decks and the pulse bench run side by side; cal and blocks_rest start up to three
# ngspice runs of their own, so each runs alone
PAIRED_BENCHES = ["clkbuf", "div5", "ser5", "rtm_mux", "predrv", "sst_leg", "cal_rep", "cal_cmp",
                  "pulse"]
# the blocks mode without its leaf decks, which run as benches of their own: calibration, the
# driver at the counts found and the model
REST_MODE = "blocks_rest"
ALONE_BENCHES = ["cal", REST_MODE]
DEFAULT_BENCHES = PAIRED_BENCHES + ALONE_BENCHES
# run on request only (make dcc-sweep), at both ends of temperature and supply as its rows ask
ON_REQUEST = ["dcc"]
PAIRED_RUNS = 2

# figures of the benches that no row judges, kept in the summary
HEADLINE = {
    "clkbuf": ["clkbuf_delay_ps", "clkbuf_skew_ps", "clkbuf_duty_err_pct", "clkbuf_edge_ps",
               "clkbuf_period_ps"],
    "div5": ["div5_cq_ps", "div5_setup_ps", "div5_period_ns"],
    "ser5": ["ser5_tcq_ps", "ser5_order_ok"],
    "rtm_mux": ["rtm_mux_glitch_mv", "rtm_mux_skew_ps", "rtm_mux_edge_ps"],
    "predrv": ["predrv_delay_ps", "predrv_edge_ps", "predrv_post_skew_ps"],
    "sst_leg": ["sst_leg_up_ohm", "sst_leg_dn_ohm", "sst_count_up", "sst_count_dn",
                "sst_leg_rppd_share_pct"],
    "cal_rep": ["cal_rep_vrcal", "cal_rep_ircal_ma", "cal_rep_drop_dn_k11", "cal_rep_drop_up_k11",
                "cal_rep_switch_drop_mv", "cal_rep_idle_ua", "cal_rep_ircal_run_ua"],
    "cal_cmp": ["cal_cmp_trip_mode0_mv", "cal_cmp_trip_mode1_mv", "cal_cmp_offset_mv",
                "cal_cmp_margin_ns"],
    "pulse": ["pulse_model_eye_mv", "pulse_main_n2_mv", "pulse_post_n2_mv"],
    "cal": ["cal_nominal_found_down", "cal_nominal_found_up", "cal_nominal_fail",
            "cal_high_found_down", "cal_high_found_up", "cal_low_found_down", "cal_low_found_up",
            "cal_open_fail", "cal_shorted_fail", "cal_decisions_near", "cal_rep_run_ua"],
    "dcc": ["dcc_residual_pct", "dcc_residual_se_pct", "dcc_settle_ns", "dcc_headroom_pct",
            "dcc_ripple_mv", "dcc_rail", "dcc_supply_ua"],
    REST_MODE: ["cal_trip_mode0_mv", "cal_trip_mode1_mv", "cal_found_down", "cal_found_up",
               "cal_fail", "cal_ku", "cal_kd", "model_best_n_6db", "model_best_n_9db"],
}

FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$",
                         re.I)


PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        sys.stdout.write(f"crossed.py: {text}\n".replace(" = ", ": "))
        sys.stdout.flush()


def load_config(path):
    """Every table of a configuration and the files it includes, lists joined."""
    with open(os.path.join(ROOT, path), "rb") as f:
        table = tomllib.load(f)
    includes = table.pop("include", [])
    merged = {}
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(name).items():
            merged.setdefault(key, []).extend(value if isinstance(value, list) else [value])
    for key, value in table.items():
        merged.setdefault(key, []).extend(value if isinstance(value, list) else [value])
    return merged


def deck_meas(bench):
    path = os.path.join(ROOT, bench["deck"])
    with open(path) as f:
        text = f.read()
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", text, re.I | re.M)}


def standin_name(mode):
    return f"{mode}_crossed"


def extra_tables(base):
    """Benches and rows that the crossed configuration adds to the base one.

    cal and blocks are lane.py modes, which refuse a corner outside lane.CORNERS: each gets a
    stand-in bench (this script's mode, which runs lane.py's own function; blocks without its
    leaf decks) and a copy of its rows. Rows on blocks figures that a plain deck prints are
    copied onto that deck, the rest onto the stand-in, except a figure that the blocks bench
    lists in as_printed and the deck's bench does not (signoff would take it for a missing
    prefix)."""
    benches = {b["name"]: b for b in base.get("bench", [])}
    rows = base.get("spec", [])
    names = {r["name"] for r in rows}
    new_benches, new_rows = [], []

    for mode in ALONE_BENCHES:
        source = "blocks" if mode == REST_MODE else mode
        if source not in benches:
            raise SystemExit(f"crossed.py: {BASE_CONFIG} has no bench {source}")
        bench = dict(benches[source])
        bench["name"] = standin_name(mode)
        bench["command"] = f".venv/bin/python benches/crossed.py mode {mode}"
        new_benches.append(bench)

    def copy_row(row, bench_name, figure):
        name = f"{row['name']}-{bench_name}"
        if name in names:
            raise SystemExit(f"crossed.py: row {name} is in {BASE_CONFIG} already")
        names.add(name)
        copy = dict(row)
        copy["name"] = name
        copy["figure"] = f"{bench_name}.{figure}"
        new_rows.append(copy)

    for row in rows:
        bench_name, _, figure = row["figure"].partition(".")
        if bench_name == "cal":
            copy_row(row, standin_name("cal"), figure)
        if bench_name == "blocks":
            decks = [d for d in PAIRED_BENCHES
                     if "deck" in benches.get(d, {}) and figure in deck_meas(benches[d])]
            for deck in decks:
                if (figure not in benches["blocks"].get("as_printed", [])
                        or figure in benches[deck].get("as_printed", [])):
                    copy_row(row, deck, figure)
            if not decks:
                copy_row(row, standin_name(REST_MODE), figure)
    return new_benches, new_rows


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    raise SystemExit(f"crossed.py: can't write {value!r} as TOML")


def toml_tables(kind, tables):
    lines = []
    for table in tables:
        lines += ["", f"[[{kind}]]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return lines


def write_config():
    base = load_config(BASE_CONFIG)
    taken = {c["name"] for c in base.get("corner", [])}
    for corner in CROSSED_CORNERS:
        if corner["name"] in taken:
            raise SystemExit(f"crossed.py: corner {corner['name']} is in {BASE_CONFIG} already")
    benches, rows = extra_tables(base)
    lines = ["# generated by benches/crossed.py; never committed", f"include = \"{BASE_CONFIG}\""]
    lines += toml_tables("corner", CROSSED_CORNERS)
    lines += toml_tables("bench", benches)
    lines += toml_tables("spec", rows)
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, CONFIG), "w") as f:
        f.write("\n".join(lines) + "\n")
    check = subprocess.run(["signoff", "validate", CONFIG], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        raise SystemExit(f"crossed.py: signoff validate {CONFIG} failed: {check.stdout}{check.stderr}")
    return base


def bench_to_run(bench):
    return standin_name(bench) if bench in ALONE_BENCHES else bench


def run_one(corner, bench):
    """One signoff sim of one bench at one corner; returns its record."""
    name = bench_to_run(bench)
    out = f"{OUT}/{corner}/{bench}"
    log = f"{OUT}/logs/{corner}.{bench}.log"
    os.makedirs(os.path.join(ROOT, OUT, "logs"), exist_ok=True)
    cmd = ["signoff", "sim", CONFIG, name, "--corner", corner, "--samples", "0", "-j", "1",
           "--out", out]
    say(f"start {corner} {bench}: {' '.join(cmd)}")
    start = time.monotonic()
    with open(os.path.join(ROOT, log), "w") as f:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    say(f"done {corner} {bench}: exit {proc.returncode}, wall {wall:.0f} s, cpu {cpu:.0f} s")
    return {"corner": corner, "bench": bench, "ran": name, "exit": proc.returncode,
            "wall_s": wall, "cpu_s": cpu, "log": log, "out": out}


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [c.strip().replace("\\|", "|") for c in cells]


def read_rows(record, rows):
    """signoff's own verdicts of one run: each row of the run's bench with its limit, worst
    figure, every value and status, from spec/table.md and spec/values.csv."""
    spec = os.path.join(ROOT, record["out"], "spec")
    mine = [r for r in rows if r["figure"].partition(".")[0] == record["ran"]]
    by_about = {}
    for r in mine:
        by_about.setdefault(r.get("about", r["name"]), []).append(r["name"])
    values = {}
    try:
        with open(os.path.join(spec, "values.csv")) as f:
            for entry in csv.DictReader(f):
                values.setdefault(entry["row"], []).append(entry["value"])
        with open(os.path.join(spec, "table.md")) as f:
            lines = [l for l in f.read().splitlines() if l.startswith("|")][2:]
    except OSError as err:
        return [{"row": "-", "limit": "", "worst": "", "unit": "", "values": "",
                 "status": f"no table: {err}"}]
    out = []
    for line in lines:
        about, limit, worst, unit, _, _, _, status = table_cells(line)
        for name in by_about.get(about, ["?"]):
            out.append({"row": name, "limit": limit, "worst": worst, "unit": unit,
                        "values": " ".join(values.get(name, [])), "status": status})
    return out


def run_figures(record):
    """Every `name = number` line of the run's logs (ngspice's, the command's, the post's)."""
    folder = os.path.join(ROOT, record["out"], "spec", record["ran"], record["corner"])
    figures = {}
    for log in ("run.log", "command.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path) as f:
            for line in f:
                m = FIGURE_LINE.match(line)
                if m:
                    figures.setdefault(m.group(1).lower(), []).append(m.group(2))
    return figures


def first_failure(record):
    """signoff's first line on the run, which names what went wrong."""
    with open(os.path.join(ROOT, record["log"])) as f:
        for line in f:
            if line.strip():
                return line.strip()[:400]
    return "no output"


def missed(status):
    return not status.startswith("met")


def tree_state():
    """The commit and the circuit, bench and configuration files that differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.rstrip("\n")
    changed = git("status", "--porcelain", "--", "spice", "benches", "signoff", "model", "rtl")
    files = " ".join(line[3:] for line in changed.splitlines())
    return f"commit {git('rev-parse', '--short', 'HEAD') or 'unknown'}" + (
        f", with these files changed or new: {files}" if files else "")


def input_hashes():
    import hashlib
    hashes = {}
    for folder in ("spice", "benches", "signoff", "model"):
        for base, _, files in os.walk(os.path.join(ROOT, folder)):
            for name in files:
                if name.endswith((".sp", ".py", ".toml")):
                    path = os.path.join(base, name)
                    with open(path, "rb") as f:
                        hashes[os.path.relpath(path, ROOT)] = hashlib.sha1(f.read()).hexdigest()
    return hashes


def write_summary(records, rows, wall_s, cpu_s, state, summary_name):
    judged = []
    lines = ["# Crossed corners of sst-tx", "",
             f"Configuration {CONFIG} (includes {BASE_CONFIG}); "
             f"whole run: wall {wall_s:.0f} s, CPU {cpu_s:.0f} s.", "",
             f"Tree: {state}.", "",
             "| Corner | Bench | Ran | Exit | Wall s | CPU s | Log |", "|---|---|---|---|---|---|---|"]
    for r in records:
        lines.append(f"| {r['corner']} | {r['bench']} | {r['ran']} | {r['exit']} | {r['wall_s']:.0f} "
                     f"| {r['cpu_s']:.0f} | {r['log']} |")
    lines += ["", "## Rows", "", "| Corner | Bench | Row | Limit | Worst | Unit | Values | Status |",
              "|---|---|---|---|---|---|---|---|"]
    for r in records:
        for row in read_rows(r, rows):
            judged.append({"corner": r["corner"], "bench": r["bench"], **row})
            lines.append(f"| {r['corner']} | {r['bench']} | {row['row']} | {row['limit']} | "
                         f"{row['worst']} | {row['unit']} | {row['values']} | {row['status']} |")
    lines += ["", "## Other figures", "", "| Corner | Bench | Figure | Values |", "|---|---|---|---|"]
    for r in records:
        figures = run_figures(r)
        for name in HEADLINE.get(r["bench"], []):
            lines.append(f"| {r['corner']} | {r['bench']} | {name} | "
                         f"{' '.join(figures.get(name, ['missing']))} |")
    failures = [r for r in records if r["exit"] != 0]
    lines += ["", "## Failures", ""]
    for r in failures:
        lines.append(f"- {r['corner']} {r['bench']}: exit {r['exit']}: {first_failure(r)} ({r['log']})")
    for j in judged:
        if missed(j["status"]) and "stretch" not in j["status"]:
            lines.append(f"- {j['corner']} {j['bench']} {j['row']}: {j['status']}, worst {j['worst']} "
                         f"{j['unit']} against {j['limit']}")
    if lines[-1] == "":
        lines.append("None.")
    with open(os.path.join(ROOT, OUT, f"{summary_name}.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    with open(os.path.join(ROOT, OUT, f"{summary_name}.csv"), "w", newline="") as f:
        writer = csv.DictWriter(f, ["corner", "bench", "row", "limit", "worst", "unit", "values", "status"])
        writer.writeheader()
        writer.writerows(judged)
    bad_rows = [j for j in judged if missed(j["status"]) and "stretch" not in j["status"]]
    return failures, bad_rows


def run_all(corners, benches, name, paired_runs=PAIRED_RUNS):
    base = write_config()
    rows = base.get("spec", []) + extra_tables(base)[1]
    say(f"configuration {CONFIG} written and validated")
    jobs = [(c, b) for c in corners for b in benches if b in PAIRED_BENCHES]
    alone = [(c, b) for b in benches if b in ALONE_BENCHES + ON_REQUEST for c in corners]
    state = tree_state()
    before = input_hashes()
    start = time.monotonic()
    cpu0 = os.times()
    with ThreadPoolExecutor(paired_runs) as pool:
        records = list(pool.map(lambda job: run_one(*job), jobs))
    for c, b in alone:
        records.append(run_one(c, b))
    wall = time.monotonic() - start
    cpu1 = os.times()
    cpu = (cpu1.children_user - cpu0.children_user) + (cpu1.children_system - cpu0.children_system)
    after = input_hashes()
    moved = sorted(p for p in set(before) | set(after) if before.get(p) != after.get(p))
    if moved:
        state += f"; changed during the run: {' '.join(moved)}"
    failures, bad_rows = write_summary(records, rows, wall, cpu, state, name)
    say(f"{len(records)} runs, wall {wall:.0f} s, cpu {cpu:.0f} s; summary in {OUT}/{name}.md")
    for r in failures:
        say(f"FAILED run: {r['corner']} {r['bench']} (exit {r['exit']}, {r['log']})")
    for j in bad_rows:
        say(f"row not met: {j['corner']} {j['bench']} {j['row']}, {j['status']}")
    return 1 if failures or bad_rows else 0


def run_mode(mode):
    """lane.py's cal mode, or its blocks mode without the leaf decks, at any corner that signoff
    names (lane.py itself takes only the locked ones)."""
    import lane
    corner = lane.env("SIGNOFF_CORNER")
    if mode == "cal":
        lane.run_cal(os.path.join(lane.env("SIGNOFF_DIR"), "cal"), corner)
        return
    lane.LEAF_DECKS = []
    lane.run_blocks(os.path.join(lane.env("SIGNOFF_DIR"), "blocks"), corner)


def main():
    parser = argparse.ArgumentParser(description="the crossed corners of the lane")
    sub = parser.add_subparsers(dest="what")
    run = sub.add_parser("run", help="every bench at every crossed corner (the default)")
    run.add_argument("--corner", default=",".join(c["name"] for c in CROSSED_CORNERS))
    run.add_argument("--bench", default=",".join(DEFAULT_BENCHES))
    run.add_argument("--summary", default="summary", help="name of the summary files in build/crossed")
    run.add_argument("--jobs", type=int, default=PAIRED_RUNS, help="plain decks run side by side")
    mode = sub.add_parser("mode", help="lane.py's cal mode or the rest of its blocks mode")
    mode.add_argument("mode", choices=ALONE_BENCHES)
    args = parser.parse_args(sys.argv[1:] or ["run"])
    if args.what == "mode":
        run_mode(args.mode)
        return 0
    corners = args.corner.split(",")
    benches = args.bench.split(",")
    known = {c["name"] for c in CROSSED_CORNERS}
    for c in corners:
        if c not in known:
            raise SystemExit(f"crossed.py: {c} is not a crossed corner")
    for b in benches:
        if b not in PAIRED_BENCHES + ALONE_BENCHES + ON_REQUEST:
            raise SystemExit(f"crossed.py: {b} is not one of the crossed benches")
    if args.jobs < 1:
        raise SystemExit("crossed.py: --jobs must be at least 1")
    return run_all(corners, benches, args.summary, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
