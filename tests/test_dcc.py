import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import dcc  # noqa: E402


def integrator_with_pole(f, k, fp):
    """A finite-gain integrator, 1000 at low frequency and crossing over near k, times one pole
    at fp: 90 - atan(fc/fp) degrees left at the crossover."""
    s = 1j * np.asarray(f)
    return 1000.0 / (1 + 1000.0 * s / k) / (1 + s / fp)


def test_loop_margin_known_answer():
    f = np.logspace(3, 10, 2000)
    fc, pm = dcc.loop_margin(f, integrator_with_pole(f, 1e7, 1e9))
    assert fc == pytest.approx(1e7, rel=0.01)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(1e7 / 1e9)), abs=0.2)
    # a second pole at the crossover takes 45 degrees more: a factor of 2 in it would show
    fc2, pm2 = dcc.loop_margin(f, integrator_with_pole(f, 1e7, 1e9) / (1 + 1j * f / 1e7))
    # crossing where x^2 (1 + x^2) = 1, x = f/10 MHz
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert fc2 == pytest.approx(1e7 * x, rel=0.01)
    assert pm2 == pytest.approx(90 - np.degrees(np.arctan(x) + np.arctan(x * 1e7 / 1e9)), abs=0.3)


def test_loop_margin_refuses_positive_feedback_and_no_crossing():
    f = np.logspace(3, 10, 500)
    with pytest.raises(ValueError):
        dcc.loop_margin(f, -integrator_with_pole(f, 1e7, 1e9))
    with pytest.raises(ValueError):
        dcc.loop_margin(f, np.full(f.size, 10.0 + 0j))


PRINT = """Index   frequency       real(v(trim_p)- imag(v(trim_p)-
--------------------------------------------------------------------------------
{a}
Index   frequency       real(v(xbuf.yp) imag(v(xbuf.yp)
--------------------------------------------------------------------------------
{b}
"""


def ac_log(n=60):
    f = np.logspace(3, 9, n)
    a = "\n".join(f"{i}\t{x:.6e}\t{10.0 + i:.6e}\t{-1.0 - i:.6e}\t" for i, x in enumerate(f))
    b = "\n".join(f"{i}\t{x:.6e}\t{0.5:.6e}\t{-0.25:.6e}\t" for i, x in enumerate(f))
    return PRINT.format(a=a, b=b), f


def test_read_ac_pages():
    log, f = ac_log()
    ff, h, c = dcc.read_ac(log)
    assert np.allclose(ff, f, rtol=1e-6)
    assert h[3] == pytest.approx(13.0 - 4.0j)
    assert c[0] == pytest.approx(0.5 - 0.25j)


def test_read_ac_garbled_fails():
    log, _ = ac_log()
    with pytest.raises(ValueError):
        dcc.read_ac(log.replace("\n5\t", "\n7\t", 1))     # out of order
    with pytest.raises(ValueError):
        dcc.read_ac(ac_log(10)[0])                         # too short
    with pytest.raises(ValueError):
        dcc.read_ac("")


def test_read_range_both_orders():
    one = "0\t-2.000000e-01\t3.000000e-01\t9.000000e-01\n1\t2.000000e-01\t9.500000e-01\t2.000000e-01\n"
    lo, hi = dcc.read_range(one)
    assert lo == pytest.approx(-0.6) and hi == pytest.approx(0.75)
    two = "0\t-2.000000e-01\t9.500000e-01\t2.000000e-01\n1\t2.000000e-01\t3.000000e-01\t9.000000e-01\n"
    assert dcc.read_range(two) == (lo, hi)
    with pytest.raises(ValueError):
        dcc.read_range("0\t-2.0e-01\t3.0e-01\t9.0e-01\n")


def test_duties_from_env(monkeypatch):
    monkeypatch.delenv("DCC_DUTIES", raising=False)
    assert dcc.duties_from_env() == [0.40, 0.60]
    monkeypatch.setenv("DCC_DUTIES", "0.45 0.5 0.55")
    assert dcc.duties_from_env() == [0.45, 0.5, 0.55]
    for bad in ("0.45 x", "45 55", "0.2"):
        monkeypatch.setenv("DCC_DUTIES", bad)
        with pytest.raises(SystemExit):
            dcc.duties_from_env()


def test_clock_source_duty():
    text = dcc.clock_source(0.4)
    # high for 40 % of 666.67 ps at the 0.9 V crossings: 166.67 ps flat between 100 ps edges
    assert "PULSE(0.7 1.1 100p 100p 100p 1.666667e-10 6.666667e-10)" in text
    with pytest.raises(ValueError):
        dcc.clock_source(0.1)
