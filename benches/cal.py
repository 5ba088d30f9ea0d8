#!/usr/bin/env python3
"""Figures of the calibration benches (cal_rep.sp, cal_cmp.sp) and the replica table."""

import math
import re
import sys

COUNTS = range(17)
SETTLED_BAND_MV = 0.5
ZEROED_TOL_V = 50e-6
RESOLVED_SHARE = 0.1

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")


def read_figures(text):
    """{name: value} of the `name = number` lines that ngspice's .meas prints.

    A value that is not a number is kept as NaN, so that a figure read from it raises; a name
    printed twice with two values raises ValueError.
    """
    figures = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if match[3].strip() == "bytes.":
            continue
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if name in figures and not _same(figures[name], value):
            raise ValueError(f"{name} is printed twice, as {figures[name]} and {value}")
        figures[name] = value
    return figures


def _same(a, b):
    return a == b or (math.isnan(a) and math.isnan(b))


def figure(figures, name):
    """One figure as a finite float; raises ValueError when it is missing or not a number."""
    if name not in figures:
        raise ValueError(f"figure {name} is missing")
    value = figures[name]
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not a number")
    return value


def decision(share):
    """cmp as a bit from its level as a share of vdd; a level between 10 % and 90 % raises."""
    if not math.isfinite(share):
        raise ValueError(f"cmp level {share} is not a number")
    if share >= 1 - RESOLVED_SHARE:
        return 1
    if share <= RESOLVED_SHARE:
        return 0
    raise ValueError(f"cmp at {share:.2f} of vdd: the decision is unresolved")


def trip_point_mv(diffs_mv, shares):
    """Trip point of a staircase, midway between the largest difference read 0 and the smallest read 1.

        cmp = 1 iff drop - V(rcal) > trip

    The decisions, in order of difference, must read 0 ... 0 1 ... 1 with at least one of each;
    otherwise (a decision out of order, a swapped sign, a trip outside the staircase, an
    unresolved level or a difference given twice) it raises ValueError.
    """
    if len(diffs_mv) != len(shares):
        raise ValueError(f"{len(diffs_mv)} differences but {len(shares)} decisions")
    steps = sorted(zip(diffs_mv, (decision(s) for s in shares)))
    diffs = [d for d, _ in steps]
    if any(not math.isfinite(d) for d in diffs):
        raise ValueError("a difference is not a number")
    if len(set(diffs)) != len(diffs):
        raise ValueError("a difference appears twice in the staircase")
    bits = [b for _, b in steps]
    if 0 not in bits or 1 not in bits:
        raise ValueError(f"all decisions read {bits[0] if bits else 'nothing'}: the trip is outside the staircase")
    first_one = bits.index(1)
    if any(b == 0 for b in bits[first_one:]):
        raise ValueError("the staircase is not monotonic: a 0 above a 1")
    return (diffs[first_one - 1] + diffs[first_one]) / 2


def settle_time_ns(step_ns, samples_v, tol_v=ZEROED_TOL_V):
    """Time after which every sample stays within tol_v of the last one.

    Sample i is taken (i + 1) * step_ns into the phase; the last is the settled value.
    """
    if not step_ns > 0:
        raise ValueError(f"sample step {step_ns} ns is not positive")
    if len(samples_v) < 2 or any(not math.isfinite(v) for v in samples_v):
        raise ValueError("too few samples, or one is not a number")
    final = samples_v[-1]
    outside = [i for i, v in enumerate(samples_v) if abs(v - final) > tol_v]
    return (outside[-1] + 1) * step_ns if outside else 0.0


def _decisions(figures):
    """[(mode, difference in mV, cmp share, ns settled in phi2)] of every decision the deck printed."""
    found = []
    j = 0
    while f"cal_cmp_dec_{j}" in figures:
        mode = figure(figures, f"cal_cmp_mode_{j}")
        if mode not in (0, 1):
            raise ValueError(f"decision {j}: mode {mode} is neither 0 nor 1")
        found.append((int(mode), figure(figures, f"cal_cmp_diff_mv_{j}"),
                      figure(figures, f"cal_cmp_dec_{j}"), figure(figures, f"cal_cmp_settled_ns_{j}")))
        j += 1
    if not found:
        raise ValueError("no decisions (cal_cmp_dec_0 is missing)")
    return found


def comparator_figures(figures):
    """Trip points, offset and margins of cal_cmp from its deck's figures.

    margin_phi2_ns: the least time in phi2 with d within 10 % of a rail, over the decisions at
    least SETTLED_BAND_MV from their mode's trip point (nearer ones may resolve later; either
    answer is then within the offset budget). margin_phi1_ns: phi1 less the time the summing
    node takes to settle within ZEROED_TOL_V after the rail decision, in the worse mode.
    """
    decisions = _decisions(figures)
    result = {}
    phi2_ns = figure(figures, "cal_cmp_phi2_ns")
    phi1_ns = figure(figures, "cal_cmp_phi1_ns")
    step_ns = figure(figures, "cal_cmp_az_step_ns")
    margins_phi2, margins_phi1 = [], []
    for mode in (0, 1):
        own = [d for d in decisions if d[0] == mode]
        if not own:
            raise ValueError(f"no decisions in mode {mode}")
        trip = trip_point_mv([d[1] for d in own], [d[2] for d in own])
        result[f"trip_mode{mode}_mv"] = trip
        far = [d[3] for d in own if abs(d[1] - trip) >= SETTLED_BAND_MV]
        if not far:
            raise ValueError(f"mode {mode}: no decision {SETTLED_BAND_MV} mV from the trip point")
        margins_phi2.append(min(far))
        samples = []
        i = 0
        while f"cal_cmp_az_m{mode}_{i}" in figures:
            samples.append(figure(figures, f"cal_cmp_az_m{mode}_{i}"))
            i += 1
        margins_phi1.append(phi1_ns - settle_time_ns(step_ns, samples))
    if any(m > phi2_ns for m in margins_phi2):
        raise ValueError("a decision is settled for longer than phi2 lasts")
    result["offset_mv"] = max(abs(result["trip_mode0_mv"]), abs(result["trip_mode1_mv"]))
    result["margin_phi1_ns"] = min(margins_phi1)
    result["margin_phi2_ns"] = min(margins_phi2)
    result["margin_ns"] = min(result["margin_phi1_ns"], result["margin_phi2_ns"])
    return result


def replica_table(rep_figures, cmp_figures):
    """The replica table: V(rcal), the trip point of each mode in V, and each count's drops.

        drop_dn = V(repdn), drop_up = vdd - V(repup)    (half leg and bench currents on)
    """
    trips = comparator_figures(cmp_figures)
    rows = [(k, figure(rep_figures, f"cal_rep_drop_dn_k{k}"), figure(rep_figures, f"cal_rep_drop_up_k{k}"))
            for k in COUNTS]
    return {"v_rcal_v": figure(rep_figures, "cal_rep_vrcal"),
            "trip_mode0_v": trips["trip_mode0_mv"] / 1000,
            "trip_mode1_v": trips["trip_mode1_mv"] / 1000,
            "rows": rows}


def table_text(table, source):
    """The table as the text file that the model reads."""
    lines = [f"# {source}",
             f"v_rcal_v {table['v_rcal_v']:.6f}",
             f"trip_mode0_v {table['trip_mode0_v']:.6f}",
             f"trip_mode1_v {table['trip_mode1_v']:.6f}",
             "count drop_dn_v drop_up_v"]
    lines += [f"{k} {dn:.6f} {up:.6f}" for k, dn, up in table["rows"]]
    return "\n".join(lines) + "\n"


def write_table(path, table, source):
    with open(path, "w") as f:
        f.write(table_text(table, source))


def _read(path):
    with open(path) as f:
        return read_figures(f.read())


def main(argv):
    if len(argv) == 3 and argv[1] == "cmp":
        for name, value in comparator_figures(_read(argv[2])).items():
            print(f"cal_cmp_{name} = {value:.4f}")
        return 0
    if len(argv) == 5 and argv[1] == "table":
        table = replica_table(_read(argv[2]), _read(argv[3]))
        write_table(argv[4], table, f"benches/cal.py table {argv[2]} {argv[3]}")
        return 0
    print("usage: cal.py cmp CMP_LOG | cal.py table REP_LOG CMP_LOG OUT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"cal.py: {error}", file=sys.stderr)
        sys.exit(1)
