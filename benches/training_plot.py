#!/usr/bin/env python3
"""Generator of doc/training_trace.png: the trial count of each decision of tx_cal's two searches.
"""

import argparse
import os
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import logic  # noqa: E402
from model import calibration  # noqa: E402

OUTPUT = os.path.join(ROOT, "doc", "training_trace.png")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
OFFSET = {"tt": 0.0, "slow": 0.15, "fast": -0.15}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", nargs="*", metavar="CORNER=PATH")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        tables = logic.parse_tables(args.tables)
    except logic.BenchError as err:
        print(f"training_plot.py: FAILED: {err}".replace("=", ":"), file=sys.stderr)
        return 1

    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100, sharey=True)
    sources = []
    with tempfile.TemporaryDirectory() as work:
        for corner, path in tables.items():
            try:
                sources.append(f"{corner}: {calibration.read_replica_table(path)['source']}")
                result = logic.search(path, os.path.join(work, corner), n_post=0)
                _, strobes = logic.trace_pwl(result["trace"], 1.2, 200.0, 40e-12)
            except (logic.BenchError, ValueError, OSError) as err:
                print(f"training_plot.py: FAILED: {corner}: {err}".replace("=", ":"),
                      file=sys.stderr)
                return 1
            found = (result["found_down"], result["found_up"])
            for mode, ax in enumerate(axes):
                counts = [(k, cmp) for _, m, k, cmp in strobes if m == mode]
                if not counts:
                    print(f"training_plot.py: FAILED: {corner}: no decisions of mode {mode}",
                          file=sys.stderr)
                    return 1
                decision = range(1, len(counts) + 1)
                y = [k + OFFSET[corner] for k, _ in counts]
                ax.plot(decision, y, "-", color=COLOURS[corner], lw=1,
                        label=f"{corner}: {found[mode]}")
                for d, (k, cmp) in zip(decision, counts):
                    ax.plot(d, k + OFFSET[corner], "o", color=COLOURS[corner], ms=5,
                            mfc=COLOURS[corner] if cmp else "white")

    for ax, title in zip(axes, ("pull-down search (Kd)", "pull-up search (Ku)")):
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("decision")
        ax.set_xticks(range(1, 6))
        ax.set_xlim(0.5, 5.5)
        ax.grid(alpha=0.3)
        ax.legend(loc="lower right", fontsize=7, title="result", title_fontsize=7)
    axes[0].set_ylabel("trial count (filled: cmp = 1)")
    axes[0].set_ylim(-0.5, 17.5)
    axes[0].set_yticks(range(0, 18, 2))
    fig.suptitle("tx_cal in Icarus on the model's decisions", fontsize=10)
    fig.text(0.01, 0.01, "\n".join(sources), fontsize=6, va="bottom")
    fig.tight_layout(rect=(0, 0.02 + 0.035 * len(sources), 1, 1))
    fig.savefig(args.output)
    print(f"training_plot.py: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
