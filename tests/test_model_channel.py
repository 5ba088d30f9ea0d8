import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import lane  # noqa: E402
import runner  # noqa: E402
from channel_plot import read_ascii_raw  # noqa: E402
from model import channel  # noqa: E402

SWEEP = "lin 50 100meg 5g"
F_HZ = np.arange(1, 51) * 100e6
TOLERANCE_DB = 0.001        # the same circuit twice: only rounding may differ
TARGET_TOLERANCE_DB = 0.05


def ngspice_sdd21(name, folder):
    """SDD21 of one channel from ngspice's .ac, 50 ohm source and load a side, no pads; plain
    ngspice with the kit's start-up file as benches/lane.py writes it."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    deck = f"""{name}: differential S21 through 50 ohm a side
.include {REPO / 'benches' / 'channel.sp'}
vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac -0.5
rsp sp np 50
rsn sn nn 50
x1 np nn fp fn 0 {name}
rlp fp 0 50
rln fn 0 50
.control
set filetype=ascii
ac {SWEEP}
write {name}.raw v(fp) v(fn)
.endc
.end
"""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=60)  # measured 0.06 s
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise RuntimeError(f"ngspice failed on {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    vectors = read_ascii_raw(folder / f"{name}.raw")
    return vectors["frequency"].real, 2.0 * (vectors["v(fp)"] - vectors["v(fn)"])


@pytest.fixture(scope="module", params=["chan6db", "chan9db"])
def both_ways(request, tmp_path_factory):
    name = request.param
    f_hz, s21_spice = ngspice_sdd21(name, tmp_path_factory.mktemp(name))
    assert np.allclose(f_hz, F_HZ, rtol=1e-9)
    return name, s21_spice, channel.sdd21(F_HZ, name)


def test_cascade_matches_ngspice(both_ways):
    name, s21_spice, s21_model = both_ways
    spice_db = 20 * np.log10(np.abs(s21_spice))
    model_db = 20 * np.log10(np.abs(s21_model))
    print(f"{name}: largest |SDD21| difference {np.max(np.abs(spice_db - model_db)):.2e} dB")
    assert np.max(np.abs(spice_db - model_db)) <= TOLERANCE_DB
    assert np.max(np.abs(s21_spice - s21_model)) <= 1e-4


@pytest.mark.parametrize("name, target_db", [("chan6db", -6.0), ("chan9db", -9.0)])
def test_loss_at_1g5(name, target_db):
    loss_db = channel.sdd21_db(np.array([1.5e9]), name)[0]
    print(f"{name}: {loss_db:.3f} dB at 1.5 GHz")
    assert loss_db == pytest.approx(target_db, abs=TARGET_TOLERANCE_DB)


def test_ngspice_loss_at_1g5(both_ways):
    name, s21_spice, _ = both_ways
    k = int(np.argmin(np.abs(F_HZ - 1.5e9)))
    target_db = {"chan6db": -6.0, "chan9db": -9.0}[name]
    assert 20 * np.log10(abs(s21_spice[k])) == pytest.approx(target_db, abs=TARGET_TOLERANCE_DB)


def test_longer_channel_loses_more_at_every_frequency():
    assert np.all(channel.sdd21_db(F_HZ, "chan9db") < channel.sdd21_db(F_HZ, "chan6db"))


def test_section_branches_known_values():
    """At 1 Hz the series branch is Rdc and the shunt C0 with the Debye capacitors; far above
    every corner the skin cells carry their full R and the Debye branches 1/R."""
    z_low = channel.series_impedance_ohm(np.array([1.0]))[0]
    assert z_low.real == pytest.approx(channel.R_DC_OHM, rel=1e-6)
    y_low = channel.shunt_admittance_s(np.array([1.0]))[0]
    c_low = channel.C_SHUNT_F + sum(c for _, c in channel.DEBYE_BRANCHES)
    assert y_low.imag / (2 * np.pi) == pytest.approx(c_low, rel=1e-6)
    z_high = channel.series_impedance_ohm(np.array([1e13]))[0]
    r_high = channel.R_DC_OHM + sum(r for r, _ in channel.SKIN_CELLS)
    assert z_high.real == pytest.approx(r_high, rel=1e-3)
    y_high = channel.shunt_admittance_s(np.array([1e13]))[0]
    assert y_high.real == pytest.approx(sum(1 / r for r, _ in channel.DEBYE_BRANCHES), rel=1e-3)


def test_through_line_at_low_frequency():
    """At 1 MHz the line is short and nearly lossless: |S21| within 0.1 dB of the divider the
    dc resistance makes, 100 / (100 + R), and its phase is small."""
    s21 = channel.sdd21(np.array([1e6]), "chan6db")[0]
    r = 25 * channel.R_DC_OHM
    assert abs(s21) == pytest.approx(100 / (100 + r), abs=0.012)
    assert abs(np.angle(s21)) < 0.01


@pytest.mark.parametrize("f_hz", [[], [0.0, 1e9], [1e9, 5e8], [np.nan], "1e9", [[1e9]]])
def test_bad_frequencies_raise(f_hz):
    with pytest.raises(ValueError):
        channel.sdd21(f_hz, "chan6db")


def test_unknown_channel_raises():
    with pytest.raises(ValueError):
        channel.sdd21(F_HZ, "chan12db")
