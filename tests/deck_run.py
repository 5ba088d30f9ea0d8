import re
import shutil
import subprocess


def meas_values(name, text, tmp_path, timeout_s=60):
    """Runs a deck's text in plain ngspice in tmp_path and returns its .meas figures by name. A
    missing ngspice, an error in the log, a deck without .meas or a .meas without a value fails
    the test."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the deck tests cannot run"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / f"{name}.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=timeout_s)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*(error|fatal)\b|failed", log, re.I | re.M), log[-2000:]
    names = [m.group(1).lower() for m in re.finditer(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", text, re.I | re.M)]
    assert names, f"{name} has no .meas"
    values = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if m and m.group(1).lower() in names:
            values[m.group(1).lower()] = float(m.group(2))
    missing = sorted(set(names) - set(values))
    assert not missing, f"{name}: no value for {missing}\n{log[-2000:]}"
    return values
