"""Calibration part of the link model: replica tables, comparator decisions and search results."""

import math

import numpy as np

COUNTS = 17                  # trial counts 0..16
COUNT_NONE = 17              # no count brings the replica's drop down to V(rcal)
COUNT_MIN = 8
COUNT_MAX = 16
COUNT_DEFAULT = 11
MODES = 2                    # 0: pull-down (V(repdn)), 1: pull-up (vdd - V(repup))
REPLICA_CURRENT_A = 6e-3     # 2I through the replica

KEYS = ("v_rcal_v", "trip_mode0_v", "trip_mode1_v")
COLUMNS = ("count", "drop_dn_v", "drop_up_v")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not a finite number")
    return value


def read_replica_table(path):
    """Replica table of one corner or sample.

    Returns a dict: source (the comment line), v_rcal_v, trip_v[mode] and drop_v[mode, count],
    where drop_v[0] = V(repdn) and drop_v[1] = vdd - V(repup), in V, at counts 0..16 with the
    half leg on. A missing, extra or garbled line raises ValueError.
    """
    with open(path) as f:
        lines = [line.rstrip("\n") for line in f]
    while lines and not lines[-1].strip():
        lines.pop()
    expected = 1 + len(KEYS) + 1 + COUNTS
    if len(lines) != expected:
        raise ValueError(f"{path}: {len(lines)} lines, a replica table has {expected}")

    if not lines[0].startswith("#"):
        raise ValueError(f"{path}:1: the first line must say what generated the table ('# ...')")
    table = {"source": lines[0][1:].strip()}

    for i, key in enumerate(KEYS):
        words = lines[1 + i].split()
        where = f"{path}:{2 + i}"
        if len(words) != 2 or words[0] != key:
            raise ValueError(f"{where}: expected '{key} <volts>', read '{lines[1 + i]}'")
        table[key] = _number(words[1], where)

    header = lines[1 + len(KEYS)].split()
    if tuple(header) != COLUMNS:
        raise ValueError(f"{path}:{2 + len(KEYS)}: expected the header '{' '.join(COLUMNS)}'")

    drop_v = np.empty((MODES, COUNTS))
    first_row = 2 + len(KEYS)
    for count in range(COUNTS):
        words = lines[first_row + count].split()
        where = f"{path}:{first_row + count + 1}"
        if len(words) != 3 or words[0] != str(count):
            raise ValueError(f"{where}: expected 'count drop_dn_v drop_up_v' for count {count}, "
                             f"read '{lines[first_row + count]}'")
        drop_v[0, count] = _number(words[1], where)
        drop_v[1, count] = _number(words[2], where)

    table["trip_v"] = np.array([table.pop("trip_mode0_v"), table.pop("trip_mode1_v")])
    table["drop_v"] = drop_v
    return table


def write_replica_table(path, source, v_rcal_v, trip_v, drop_v):
    """Writes a replica table in the format read_replica_table reads (drop_v[mode, count], V)."""
    drop_v = np.asarray(drop_v, dtype=float)
    if drop_v.shape != (MODES, COUNTS):
        raise ValueError(f"drop_v has shape {drop_v.shape}, want {(MODES, COUNTS)}")
    lines = [f"# {source}", f"v_rcal_v {v_rcal_v:.6g}", f"trip_mode0_v {trip_v[0]:.6g}",
             f"trip_mode1_v {trip_v[1]:.6g}", " ".join(COLUMNS)]
    lines += [f"{k} {drop_v[0, k]:.6g} {drop_v[1, k]:.6g}" for k in range(COUNTS)]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def ideal_replica_drop_v(leg_ohm, count, current_a=REPLICA_CURRENT_A):
    """Drop across an ideal replica: V = I * R_leg / (K + 0.5), count K legs and the half leg."""
    return current_a * leg_ohm / (np.asarray(count, dtype=float) + 0.5)


def comparator_decisions(drop_v, v_rcal_v, trip_v):
    """cmp[mode, K] = 1 where drop_v[mode, K] - V(rcal) > trip_v[mode]: the count is too small."""
    drop_v = np.asarray(drop_v, dtype=float)
    trip_v = np.asarray(trip_v, dtype=float)
    if drop_v.shape != (MODES, COUNTS) or trip_v.shape != (MODES,):
        raise ValueError(f"drop_v {drop_v.shape} and trip_v {trip_v.shape}: want "
                         f"{(MODES, COUNTS)} and {(MODES,)}")
    return (drop_v - v_rcal_v > trip_v[:, None]).astype(int)


def table_decisions(table, v_rcal_v=None):
    """Comparator decisions of a replica table, optionally with V(rcal) replaced (rcal faults)."""
    v = table["v_rcal_v"] if v_rcal_v is None else v_rcal_v
    return comparator_decisions(table["drop_v"], v, table["trip_v"])


def search_result(cmp):
    """Result of one search: the smallest count K with cmp[K] = 0, or 17 if there is none."""
    cmp = np.asarray(cmp)
    if cmp.shape != (COUNTS,) or not np.isin(cmp, (0, 1)).all():
        raise ValueError(f"cmp must be {COUNTS} bits, got {cmp!r}")
    zeros = np.flatnonzero(cmp == 0)
    return int(zeros[0]) if zeros.size else COUNT_NONE


def calibrated_counts(found_up, found_down):
    """Counts applied after the searches: (Ku, Kd, cal_fail).

    cal_fail = 1 when either result lies outside 8..16 (17: no count reaches V(rcal)); both
    counts then take the default 11.
    """
    fail = not (COUNT_MIN <= found_up <= COUNT_MAX and COUNT_MIN <= found_down <= COUNT_MAX)
    if fail:
        return COUNT_DEFAULT, COUNT_DEFAULT, True
    return int(found_up), int(found_down), False


def write_decisions(path, cmp, source):
    """Decisions file for $readmemb: line 17 * mode + K holds cmp[mode, K]."""
    cmp = np.asarray(cmp)
    if cmp.shape != (MODES, COUNTS) or not np.isin(cmp, (0, 1)).all():
        raise ValueError(f"cmp must be {MODES} x {COUNTS} bits")
    with open(path, "w") as f:
        f.write(f"// generated by {source}\n")
        for mode in range(MODES):
            for count in range(COUNTS):
                f.write(f"{int(cmp[mode, count])}\n")


def read_decisions(path):
    """Decisions file back to cmp[mode, K]; anything but 34 bits after the comment raises."""
    with open(path) as f:
        lines = [line.strip() for line in f if line.strip()]
    if lines and lines[0].startswith("//"):
        lines = lines[1:]
    if len(lines) != MODES * COUNTS or any(line not in ("0", "1") for line in lines):
        raise ValueError(f"{path}: want {MODES * COUNTS} lines of 0 or 1")
    return np.array([int(line) for line in lines]).reshape(MODES, COUNTS)
