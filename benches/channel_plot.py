"""Channel loss plot and the channel's measurements."""

from __future__ import annotations

import argparse
import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
CHANNEL_SP = REPO / "benches" / "channel.sp"
PLOT_PNG = REPO / "doc" / "channel_loss.png"

Z_SIDE_OHM = 50.0            # reference impedance of each side (100 ohm differential)
F_HALF_RATE_HZ = 1.5e9       # half the 3 Gb/s bit rate: where the loss is specified
UI_S = 333.3e-12             # one unit interval at 3 Gb/s
SPICEINIT = "set num_threads=1\nset filetype=ascii\n"


class NgspiceOutputError(RuntimeError):
    """ngspice did not run, or its raw output is missing or unreadable."""


def read_ascii_raw(path: Path) -> dict[str, np.ndarray]:
    """Read one plot of an ngspice ASCII raw file: vector name -> values (complex for ac).

    Raises NgspiceOutputError on a missing file, a binary file, a missing header field, a
    point count that disagrees with the header, or a value that is not a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceOutputError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header: dict[str, str] = {}
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        if lines[i].startswith("Binary:"):
            raise NgspiceOutputError(f"{path} is binary; ASCII expected")
        key, sep, value = lines[i].partition(":")
        if sep:
            header[key.strip()] = value.strip()
        i += 1
    try:
        n_vars = int(header["No. Variables"])
        n_points = int(header["No. Points"])
        is_complex = "complex" in header["Flags"]
    except (KeyError, ValueError) as err:
        raise NgspiceOutputError(f"{path}: header field missing or unreadable ({err})") from err
    if i >= len(lines) or n_vars < 2 or n_points < 1:
        raise NgspiceOutputError(f"{path}: no 'Variables:', no variables or no points")
    names = []
    for line in lines[i + 1:i + 1 + n_vars]:
        fields = line.split()
        if len(fields) < 3:
            raise NgspiceOutputError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    j = i + 1 + n_vars
    if j >= len(lines) or not lines[j].startswith("Values:"):
        raise NgspiceOutputError(f"{path}: 'Values:' missing after the variables")
    tokens = " ".join(lines[j + 1:]).split()
    if len(tokens) != n_points * (n_vars + 1):
        raise NgspiceOutputError(
            f"{path}: {len(tokens)} values, header says {n_points} points of {n_vars}")
    table = np.empty((n_points, n_vars), dtype=complex if is_complex else float)
    try:
        for p in range(n_points):
            row = tokens[p * (n_vars + 1):(p + 1) * (n_vars + 1)]
            if int(row[0]) != p:
                raise NgspiceOutputError(f"{path}: point {p} is numbered {row[0]}")
            for k, tok in enumerate(row[1:]):
                if is_complex:
                    re, im = tok.split(",")
                    table[p, k] = complex(float(re), float(im))
                else:
                    table[p, k] = float(tok)
    except ValueError as err:
        raise NgspiceOutputError(f"{path}: unreadable value ({err})") from err
    if is_complex:
        table[:, 0] = table[:, 0].real      # the sweep variable: its imaginary part is unset
    if not np.all(np.isfinite(table)):
        raise NgspiceOutputError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def run_deck(deck_text: str, folder: Path, name: str = "deck") -> dict[str, np.ndarray]:
    """Run one plain deck with ngspice in batch mode in `folder`; return its raw vectors."""
    if shutil.which("ngspice") is None:
        raise NgspiceOutputError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    raw.unlink(missing_ok=True)
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name, "-r", raw.name, "-o", log.name],
                          cwd=folder, capture_output=True, text=True, check=False,
                          timeout=600)  # the longest deck, a channel pulse, measured 6.2 s
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    failed = [line for line in log_text.splitlines()
              if line.strip().lower().startswith("error") or "due to error" in line.lower()]
    if done.returncode != 0 or failed:
        raise NgspiceOutputError(
            f"ngspice failed on {deck} (exit {done.returncode}):\n{log_text[-2000:]}")
    return read_ascii_raw(raw)


def sdd21_deck(channel: str, sweep: str) -> str:
    """A deck for SDD21 of `channel`: 50 ohm source and load each side, no pads."""
    return f"""* {channel}: SDD21 with 50 ohm source and load each side (100 ohm differential)
.include {CHANNEL_SP}
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac -0.5
Rsp sp np {Z_SIDE_OHM:g}
Rsn sn nn {Z_SIDE_OHM:g}
X1 np nn fp fn 0 {channel}
Rlp fp 0 {Z_SIDE_OHM:g}
Rln fn 0 {Z_SIDE_OHM:g}
.save v(fp) v(fn)
.ac {sweep}
.end
"""


def sdd21(channel: str, folder: Path, sweep: str) -> tuple[np.ndarray, np.ndarray]:
    """SDD21 = 2 V(fp, fn) / (Vp - Vn), with Vp - Vn = 1 V in the deck: (f_hz, complex)."""
    vec = run_deck(sdd21_deck(channel, sweep), folder, f"sdd21_{channel}")
    f_hz = vec["frequency"].real
    return f_hz, 2.0 * (vec["v(fp)"] - vec["v(fn)"])


def loss_db_at(f_hz: np.ndarray, s21: np.ndarray, f_at_hz: float) -> float:
    """20 lg |S21| at f_at_hz, read from a sweep that holds that frequency (within 1 ppm)."""
    k = int(np.argmin(np.abs(f_hz - f_at_hz)))
    if abs(f_hz[k] - f_at_hz) > 1e-6 * f_at_hz:
        raise ValueError(f"{f_at_hz:g} Hz is not a point of the sweep")
    return 20.0 * math.log10(abs(s21[k]))


def trapezoid_pulse_v(t_s: np.ndarray, amp_v: float, t0_s: float, width_s: float,
                      edge_s: float) -> np.ndarray:
    """One pulse with linear edges of edge_s (0-100 %), width_s between the 50 % points,
    its rising edge starting at t0_s: the PULSE source of pulse_deck."""
    t_rise = np.clip((t_s - t0_s) / edge_s, 0.0, 1.0)
    t_fall = np.clip((t_s - (t0_s + width_s)) / edge_s, 0.0, 1.0)
    return amp_v * (t_rise - t_fall)


def pulse_deck(channel: str, amp_v: float, t0_s: float, width_s: float, edge_s: float,
               stop_s: float, tmax_s: float) -> str:
    """A deck for the differential pulse of `channel`: +amp/2 and -amp/2 PULSE sources, each
    through 50 ohm, 50 ohm loads, no pads."""
    flat = width_s - edge_s
    half = amp_v / 2
    return f"""* {channel}: single-UI pulse, 50 ohm source and load each side
.include {CHANNEL_SP}
Vp sp 0 PULSE(0 {half:g} {t0_s:g} {edge_s:g} {edge_s:g} {flat:g} 1)
Vn sn 0 PULSE(0 {-half:g} {t0_s:g} {edge_s:g} {edge_s:g} {flat:g} 1)
Rsp sp np {Z_SIDE_OHM:g}
Rsn sn nn {Z_SIDE_OHM:g}
X1 np nn fp fn 0 {channel}
Rlp fp 0 {Z_SIDE_OHM:g}
Rln fn 0 {Z_SIDE_OHM:g}
.save v(fp) v(fn)
.tran {tmax_s:g} {stop_s:g} 0 {tmax_s:g}
.end
"""


def pulse_from_s21(h: np.ndarray, v_src: np.ndarray) -> np.ndarray:
    """v_out = IFFT(H * FFT(v_src)): H on the rfft grid k / (n dt), k = 0..n/2, of the n
    uniform samples v_src; the response must have decayed within the window."""
    v_src = np.asarray(v_src, dtype=float)
    if h.shape != (v_src.size // 2 + 1,):
        raise ValueError(f"H has {h.size} points, the rfft of {v_src.size} samples has "
                         f"{v_src.size // 2 + 1}")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(v_src))):
        raise ValueError("H or the source is not finite")
    return np.fft.irfft(h * np.fft.rfft(v_src), n=v_src.size)


def pulse_mismatch(t_s: np.ndarray, v_sim: np.ndarray, v_ref: np.ndarray,
                   window_s: float) -> tuple[float, float]:
    """(peak error, rms error) of v_sim against v_ref, both relative to v_ref's peak:
    |max v_sim - max v_ref| / max v_ref and sqrt(mean((v_sim - v_ref)^2)) / max v_ref,
    the mean over the samples with t < window_s.  Raises on unequal lengths, too few samples
    in the window, a value that is not finite, or a reference with no positive peak."""
    t_s, v_sim, v_ref = (np.asarray(a, dtype=float) for a in (t_s, v_sim, v_ref))
    if not t_s.shape == v_sim.shape == v_ref.shape or t_s.ndim != 1:
        raise ValueError("time, simulated and reference pulses differ in shape")
    if not (np.all(np.isfinite(t_s)) and np.all(np.isfinite(v_sim))
            and np.all(np.isfinite(v_ref))):
        raise ValueError("a pulse sample is not finite")
    inside = t_s < window_s
    if np.count_nonzero(inside) < 16 or t_s[-1] < window_s:
        raise ValueError("the samples do not cover the comparison window")
    peak_ref = float(np.max(v_ref[inside]))
    if peak_ref <= 0.0:
        raise ValueError("the reference pulse has no positive peak")
    peak_sim = float(np.max(v_sim[inside]))
    rms = float(np.sqrt(np.mean((v_sim[inside] - v_ref[inside]) ** 2)))
    return abs(peak_sim - peak_ref) / peak_ref, rms / peak_ref


def main() -> None:
    parser = argparse.ArgumentParser(description="writes doc/channel_loss.png")
    parser.add_argument("--run", default="a local run",
                        help="the run the plot is drawn from, printed in its footer")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweep = "dec 100 10meg 20g"
    with tempfile.TemporaryDirectory(prefix="channel_plot_") as tmp:
        curves = {ch: sdd21(ch, Path(tmp) / ch, sweep) for ch in ("chan6db", "chan9db")}
        marks = {ch: sdd21(ch, Path(tmp) / (ch + "_mark"), "lin 1 1.5g 1.5g")
                 for ch in ("chan6db", "chan9db")}
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for ch, (f_hz, s21) in curves.items():
        loss = loss_db_at(*marks[ch], F_HALF_RATE_HZ)
        ax.semilogx(f_hz / 1e9, 20 * np.log10(np.abs(s21)),
                    label=f"{ch}: {loss:.2f} dB at 1.5 GHz")
        print(f"{ch}_sdd21_1g5_db = {loss:.3f}")
    ax.axvline(F_HALF_RATE_HZ / 1e9, color="k", lw=0.8, ls="--")
    ax.text(F_HALF_RATE_HZ / 1e9 * 1.05, -3.0, "1.5 GHz", fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|SDD21| (dB)")
    ax.set_title("channel loss, pads not included, 100 ohm differential (ngspice .ac)",
                 fontsize=9)
    ax.set_xlim(0.01, 20)
    ax.set_ylim(-40, 0)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.text(0.01, 0.01, "generated by benches/channel_plot.py (make plots) from ngspice .ac "
             f"runs of benches/channel.sp; run: {args.run}", fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    PLOT_PNG.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT_PNG)
    print(f"wrote {PLOT_PNG.relative_to(REPO)}")


if __name__ == "__main__":
    main()
