"""Writes doc/eye_<corner>.png, the far-end differential eye of a lane run, from its raw file."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
import measure  # noqa: E402
from spice_raw import read_raw  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: python3 benches/eye_plot.py LANE_RAW CORNER", file=sys.stderr)
        sys.exit(2)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    raw, corner = sys.argv[1], sys.argv[2]
    vec = read_raw(raw)
    t = vec["time"]
    v = vec["v(farp)"] - vec["v(farn)"]
    ui = lane.UI_S
    tx = lane.compared_bits()
    t_first = lane.far_end_timing(t, v, lane.first_wclk_rise_s())
    height_v, width_ui, best_phase = measure.inner_eye(t, v, tx, t_first, ui)

    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    grid = np.linspace(0, 2 * ui, 240)
    for k in range(lane.COMPARED_BITS - 1):
        t0 = t_first + k * ui - ui / 2 + best_phase
        ax.plot((grid - ui / 2) * 1e12, np.interp(t0 + grid - ui / 2, t, v) * 1e3,
                color="tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(ui / 2 * 1e12, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time in the UI pair (ps)")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(f"lane at {corner}: {lane.COMPARED_BITS} bits of PRBS7, "
                 f"schematic with sst_out extracted\n"
                 f"inner eye {height_v * 1e3:.0f} mV, {width_ui:.2f} UI", fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", f"eye_{corner}.png")
    fig.savefig(out)
    print(f"eye_plot.py: wrote {out}")


if __name__ == "__main__":
    main()
