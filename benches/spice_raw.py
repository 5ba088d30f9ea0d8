"""Read an ngspice binary raw file (one real transient plot) into numpy arrays."""

import numpy as np


def read_raw(path):
    """The vectors of the first plot of an ngspice binary raw file, by name."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as exc:
        raise ValueError(f"raw file {path} can't be read: {exc}") from exc
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ValueError(f"{path}: no 'Binary:' section (not an ngspice binary raw file)")
    header = data[:at].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        n_vars = int(fields["No. Variables"])
        n_points = int(fields["No. Points"])
    except (KeyError, ValueError) as exc:
        raise ValueError(f"{path}: header lacks the variable or point count") from exc
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex plot; only real transient plots are read here")
    if len(names) != n_vars or n_vars < 2 or n_points < 2:
        raise ValueError(f"{path}: header names {len(names)} variables, says {n_vars}, {n_points} points")
    body = data[at + len(marker):]
    need = 8 * n_vars * n_points
    if len(body) < need:
        raise ValueError(f"{path}: body has {len(body)} bytes, {need} needed (truncated run?)")
    values = np.frombuffer(body[:need], dtype="<f8").reshape(n_points, n_vars)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite values in the plot")
    return {name: values[:, k].copy() for k, name in enumerate(names)}
