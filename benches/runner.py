"""The benches' plumbing: ngspice runs of one thread, the cores they may take, the corner's
header, the figures they print and the CPU they cost."""

import contextlib
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

# ngspice start-up file: one thread, the kit's compiled device models
KIT_OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {os.path.expandvars(KIT_OSDI)}/{name}.osdi\n"
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))

# decks run side by side, each one ngspice of one thread in a folder of its own: at most one a
# core of the process's set (a sweep may set fewer), and past the first only while a core of
# the machine is idle, since signoff runs as many benches as there are cores and gives each one
PARALLEL_RUNS = None
LOADAVG = "/proc/loadavg"
IDLE_POLL_S = 2.0

def say(text):
    print(f"{os.path.basename(sys.argv[0])}: {text}".replace("=", ":"), file=sys.stderr)


def fail(text):
    say(f"FAILED: {text}")
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"environment variable {name} is not set (run under signoff)")
    return value


def header_lines():
    return [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]


def meas_names(lines):
    names = []
    for line in lines:
        m = re.match(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", line, re.I)
        if m:
            names.append(m.group(1).lower())
    return names


def run_ngspice(run_dir, name, deck_text, raw=False):
    """Runs one deck in run_dir (one thread) and returns its log text; fails on any error."""
    return run_ngspice_cpu(run_dir, name, deck_text, raw)[0]


def run_ngspice_cpu(run_dir, name, deck_text, raw=False):
    """run_ngspice, and the CPU seconds of that ngspice alone (its own rusage, so that runs beside
    it are not counted)."""
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    cmd = ["ngspice", "-b", deck]
    if raw:
        cmd += ["-r", os.path.join(run_dir, f"{name}.raw")]
    log_path = os.path.join(run_dir, f"{name}.log")
    held = getattr(_thread, "held", False)
    with open(log_path, "w") as f:
        with contextlib.nullcontext() if held else _slot_start():
            proc = subprocess.Popen(cmd, cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            if not held:
                _slot_end()
    returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as f:
        log = f.read()
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|\bfailed\b|singular matrix|timestep too small|aborted", l, re.I)
           and not re.search(r"warning", l, re.I)]
    if returncode != 0 or bad:
        fail(f"ngspice on {name} (exit {returncode}): {' | '.join(bad[:5]) or 'see ' + name + '.log'}")
    cpu_s = usage.ru_utime + usage.ru_stime
    add_cpu(cpu_s)
    _thread.cpu_s = thread_cpu_s() + cpu_s
    return log, cpu_s


def add_cpu(cpu_s):
    """Counts an ngspice run's CPU seconds that was started outside run_ngspice."""
    with _slots:
        NGSPICE_CPU_S[0] += cpu_s


def thread_cpu_s():
    """The CPU seconds of the ngspice runs that this thread has made."""
    return getattr(_thread, "cpu_s", 0.0)


# the bench's ngspice runs: their CPU seconds summed, and how many are running; per thread, the
# CPU of its own runs and whether in_slot holds its place
NGSPICE_CPU_S = [0.0]
_slots = threading.Condition()
_running = [0]
_background = [0]
_thread = threading.local()


def cores():
    """The cores of this process's set (signoff's own count)."""
    return len(os.sched_getaffinity(0))


def idle_cores(loadavg_text, n_cores):
    """Cores that no runnable task holds, from /proc/loadavg's text: its fourth field is
    running/total, and the running count includes the task that reads it."""
    fields = loadavg_text.split()
    if len(fields) < 4 or "/" not in fields[3]:
        raise ValueError(f"not a loadavg line: {loadavg_text!r}")
    running = int(fields[3].split("/")[0])
    if running < 1:
        raise ValueError(f"no running task in {loadavg_text!r}")
    return n_cores - (running - 1)


class _Slot:
    def __init__(self, background=False):
        self.background = background

    def __enter__(self):
        with _slots:
            while not (self.background or _running[0] == _background[0] or self._may_start()):
                _slots.wait(IDLE_POLL_S)
            _running[0] += 1
            _background[0] += int(self.background)
        return self

    def __exit__(self, *exc):
        return False

    @staticmethod
    def _may_start():
        cap = PARALLEL_RUNS or cores()
        if _running[0] >= cap:
            return False
        with open(LOADAVG) as f:
            return idle_cores(f.read(), cores()) >= 1


def _slot_start(background=False):
    """Waits for a core: the bench's first ngspice starts at once (signoff gave the bench its
    core), each further one while a core is idle and the cap is not reached. A background run
    starts at once beside them and is not the bench's first: it holds a place, so that the
    bench's further runs wait for an idle core, but the bench's own chain never waits for it."""
    return _Slot(background)


def in_slot(function, *args, background=False):
    """function(*args) holding one of the bench's ngspice places (for a run started elsewhere);
    the ngspice runs that function starts through run_ngspice take that place, one at a time."""
    with _slot_start(background):
        pass
    _thread.held = True
    try:
        return function(*args)
    finally:
        _thread.held = False
        _slot_end(background)


def _slot_end(background=False):
    with _slots:
        _running[0] -= 1
        _background[0] -= int(background)
        _slots.notify_all()


def print_cpu(bench):
    """The bench's CPU: its ngspice runs (each one's own rusage) and the whole, this script and
    every process it waited for (ngspice, Icarus, Yosys)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure(f"{bench}_ngspice_cpu_s", NGSPICE_CPU_S[0])
    figure(f"{bench}_cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


def parse_meas(log, names, deck_name):
    """The value of each named .meas in an ngspice log; a missing or failed one fails."""
    values = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\b", line.strip(), re.I)
        if m and m.group(1).lower() in names:
            values[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n not in values]
    if missing:
        fail(f"{deck_name}: .meas without a value: {', '.join(missing)}")
    for n, v in values.items():
        if not np.isfinite(v):
            fail(f"{deck_name}: {n} is not finite")
    return values


def figure(name, value):
    if not np.isfinite(value):
        fail(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}")


def run_parallel(jobs):
    """Calls each job side by side and returns their results in order; a job that fails
    (SystemExit from fail, or any exception) ends the run once all have finished."""
    if not jobs:
        return []
    with ThreadPoolExecutor(min(PARALLEL_RUNS or cores(), len(jobs))) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [f.result() for f in futures]
