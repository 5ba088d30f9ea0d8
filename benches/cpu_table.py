"""CPU of every bench run of a signoff build tree, a row per configuration, bench and corner:
the ngspice runs' own 'Total elapsed time' summed (one thread each, so their CPU where each had
its core, more where they shared one) and the scripts' CPU figures (*_cpu_s, from rusage).

    python3 benches/cpu_table.py build/signoff [--faults]
"""

import os
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.]+)", re.M)
CPU_FIGURE = re.compile(r"^([a-z_0-9]+_cpu_s) = ([-+0-9.e]+)$", re.M)
# the script's whole CPU, where it prints one, and the parts printed beside it
WHOLE = ("blocks_cpu_s", "lane_cpu_s", "cal_cpu_s", "word_cpu_s", "pulse_cpu_s", "wired_cpu_s",
         "wiring_cpu_s", "logic_cpu_s", "flow_cpu_s")


def run_rows(spec_dir, label):
    """Rows (label, bench, corner, ngspice runs, their elapsed s, script CPU s or None) of one
    spec folder (build/signoff/NAME/spec or a fault's run/spec)."""
    rows = []
    if not os.path.isdir(spec_dir):
        raise ValueError(f"{spec_dir} is not a folder")
    for bench in sorted(os.listdir(spec_dir)):
        bench_dir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bench_dir):
            continue
        for corner in sorted(os.listdir(bench_dir)):
            run_dir = os.path.join(bench_dir, corner)
            if not os.path.isdir(run_dir):
                continue
            runs, elapsed, cpu = 0, 0.0, None
            for folder, _, files in os.walk(run_dir):
                for name in files:
                    if not name.endswith(".log"):
                        continue
                    with open(os.path.join(folder, name), errors="replace") as f:
                        text = f.read()
                    found = ELAPSED.findall(text)
                    runs += len(found)
                    elapsed += sum(float(x) for x in found)
                    if name == "command.log" and folder == run_dir:
                        figures = dict(CPU_FIGURE.findall(text))
                        whole = [float(figures[k]) for k in WHOLE if k in figures]
                        if len(whole) > 1:
                            raise ValueError(f"{run_dir}: more than one whole-bench CPU figure")
                        cpu = whole[0] if whole else None
            rows.append((label, bench, corner, runs, elapsed, cpu))
    return rows


def table(build_dir, faults=False):
    """Every row of build_dir (build/signoff): each configuration's spec runs, then with faults
    its faults' reruns. Raises ValueError where build_dir holds no configuration."""
    if not os.path.isdir(build_dir):
        raise ValueError(f"{build_dir} is not a folder")
    rows = []
    for config in sorted(os.listdir(build_dir)):
        spec = os.path.join(build_dir, config, "spec")
        if os.path.isdir(spec):
            rows += run_rows(spec, config)
        fault_root = os.path.join(build_dir, config, "faults")
        if faults and os.path.isdir(fault_root):
            for fault in sorted(os.listdir(fault_root)):
                spec = os.path.join(fault_root, fault, "run", "spec")
                if os.path.isdir(spec):
                    rows += run_rows(spec, f"{config} fault {fault}")
    if not rows:
        raise ValueError(f"{build_dir} holds no bench run")
    return rows


def main(argv):
    if len(argv) not in (1, 2) or (len(argv) == 2 and argv[1] != "--faults"):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        rows = table(argv[0], faults=len(argv) == 2)
    except (ValueError, OSError) as err:
        print(f"cpu_table.py: FAILED: {err}", file=sys.stderr)
        return 1
    print("| configuration | bench | corner | ngspice runs | their elapsed s | script CPU s |")
    print("|---|---|---|---|---|---|")
    for label, bench, corner, runs, elapsed, cpu in rows:
        print(f"| {label} | {bench} | {corner} | {runs} | {elapsed:.0f} | "
              f"{'-' if cpu is None else f'{cpu:.0f}'} |")
    total = sum(r[4] for r in rows)
    print(f"| all | | | {sum(r[3] for r in rows)} | {total:.0f} | "
          f"{sum(r[5] for r in rows if r[5] is not None):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
