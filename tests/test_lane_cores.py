import os
import resource
import subprocess
import sys
import threading
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import lane  # noqa: E402
import runner  # noqa: E402


def test_idle_cores_counts_the_reader_out():
    assert runner.idle_cores("0.50 0.40 0.30 1/456 1234", 8) == 8
    assert runner.idle_cores("0.50 0.40 0.30 3/456 1234", 8) == 6
    assert runner.idle_cores("7.9 7.0 6.0 9/456 1234", 8) == 0
    assert runner.idle_cores("2.0 2.0 2.0 4/120 99", 2) == -1


@pytest.mark.parametrize("text", ["", "0.5 0.4 0.3", "0.5 0.4 0.3 x 12", "0.5 0.4 0.3 0/4 12"])
def test_idle_cores_garbled_fails(text):
    with pytest.raises(ValueError):
        runner.idle_cores(text, 8)


def loadavg_file(tmp_path, running):
    path = tmp_path / "loadavg"
    path.write_text(f"1.0 1.0 1.0 {running}/300 4242\n")
    return str(path)


def test_second_run_waits_for_an_idle_core(tmp_path, monkeypatch):
    # a busy machine: the first run starts, the second waits until a core is idle
    busy = loadavg_file(tmp_path, runner.cores() + 1)
    monkeypatch.setattr(runner, "LOADAVG", busy)
    monkeypatch.setattr(runner, "IDLE_POLL_S", 0.05)
    monkeypatch.setattr(runner, "PARALLEL_RUNS", None)
    started = []

    def run(tag):
        with runner._slot_start():
            started.append(tag)
        time.sleep(0.3 if tag == "first" else 0.0)
        runner._slot_end()

    first = threading.Thread(target=run, args=("first",))
    first.start()
    time.sleep(0.1)
    second = threading.Thread(target=run, args=("second",))
    second.start()
    time.sleep(0.15)
    assert started == ["first"]
    first.join()
    second.join(timeout=5)
    assert started == ["first", "second"]


def test_runs_start_together_on_an_idle_machine(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "LOADAVG", loadavg_file(tmp_path, 1))
    monkeypatch.setattr(runner, "PARALLEL_RUNS", 2)
    for _ in range(2):
        runner._slot_start().__enter__()
    assert runner._running[0] == 2
    for _ in range(2):
        runner._slot_end()
    assert runner._running[0] == 0


def test_background_run_leaves_the_first_place_to_the_bench(tmp_path, monkeypatch):
    # a busy machine: a background run starts at once and the bench's own first run starts at
    # once beside it; a further run of the bench waits for an idle core
    busy = loadavg_file(tmp_path, runner.cores() + 1)
    monkeypatch.setattr(runner, "LOADAVG", busy)
    monkeypatch.setattr(runner, "IDLE_POLL_S", 0.05)
    monkeypatch.setattr(runner, "PARALLEL_RUNS", None)
    started = []
    release = threading.Event()

    def background_job():
        started.append("background")
        release.wait(5)

    background = threading.Thread(target=lambda: runner.in_slot(background_job, background=True))
    background.start()
    time.sleep(0.1)
    assert started == ["background"]
    with runner._slot_start():
        started.append("own")
    assert started == ["background", "own"]
    further = threading.Thread(target=lambda: (runner._slot_start().__enter__(),
                                               started.append("further"), runner._slot_end()))
    further.start()
    time.sleep(0.15)
    assert started == ["background", "own"]
    runner._slot_end()
    release.set()
    background.join(timeout=5)
    monkeypatch.setattr(runner, "LOADAVG", loadavg_file(tmp_path, 1))
    further.join(timeout=5)
    assert started == ["background", "own", "further"]
    assert runner._running[0] == 0 and runner._background[0] == 0


def test_missing_loadavg_fails(tmp_path, monkeypatch):
    # cores of its own: on a one-core set the second run would wait for the cap, not read
    monkeypatch.setattr(runner, "cores", lambda: 8)
    monkeypatch.setattr(runner, "PARALLEL_RUNS", None)
    monkeypatch.setattr(runner, "LOADAVG", str(tmp_path / "none"))
    runner._slot_start().__enter__()
    try:
        with pytest.raises(OSError):
            runner._slot_start().__enter__()
    finally:
        runner._slot_end()


def climb(monkeypatch, heights, ku=11, kd=11, channels=("chan6db",)):
    asked = []

    def fake_pulses(run_dir, ku_, kd_, n_values, channel):
        asked.append((channel, tuple(n_values)))
        return "grid", {n: n for n in n_values}, {n: 0.0 for n in n_values}

    monkeypatch.setattr(lane, "pulse_responses", fake_pulses)
    monkeypatch.setattr(lane.model_eye, "prbs7_eye", lambda t, p, z, ui: (heights[p], 0.9))
    return lane.climb_best_n("unused", ku, kd, channels), asked


def test_climb_stops_where_the_eye_falls(monkeypatch):
    result, asked = climb(monkeypatch, [0.619, 0.635, 0.515, 0.392, 0.249, 0.093])
    assert sorted(n for _, (n,) in asked) == [0, 1, 2]
    assert result["chan6db"][4] == 1
    assert sorted(result["chan6db"][3]) == [0, 1, 2]


def test_climb_goes_on_while_the_eye_rises(monkeypatch):
    result, asked = climb(monkeypatch, [0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    assert sorted(n for _, (n,) in asked) == [0, 1, 2, 3, 4, 5]
    assert result["chan6db"][4] == 5


def test_climb_peak_at_the_first_round_end_and_after_it(monkeypatch):
    result, _ = climb(monkeypatch, [0.411, 0.438, 0.455, 0.380, 0.282, 0.179])
    assert result["chan6db"][4] == 2 and sorted(result["chan6db"][3]) == [0, 1, 2, 3]
    result, _ = climb(monkeypatch, [0.455, 0.380, 0.282, 0.179, 0.1, 0.05])
    assert result["chan6db"][4] == 0 and sorted(result["chan6db"][3]) == [0, 1, 2]


def test_climb_tie_keeps_the_smaller_n(monkeypatch):
    result, asked = climb(monkeypatch, [0.5, 0.5, 0.5, 0.5, 0.5, 0.5])
    assert result["chan6db"][4] == 0
    assert len(asked) == 3


def test_climb_each_channel_its_own_way(monkeypatch):
    heights = [0.1, 0.2, 0.3, 0.25, 0.2, 0.1]
    result, asked = climb(monkeypatch, heights, channels=("chan6db", "chan9db"))
    assert result["chan6db"][4] == 2 and result["chan9db"][4] == 2
    assert len(asked) == 8


def test_climb_stops_at_the_largest_n(monkeypatch):
    result, asked = climb(monkeypatch, [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8], ku=9, kd=11)
    assert sorted(n for _, (n,) in asked) == [0, 1, 2, 3, 4]
    assert result["chan6db"][4] == 4


class FakeProcess:
    pid = 424242


class Usage:
    ru_utime = 1.5
    ru_stime = 0.25


def fake_ngspice(monkeypatch, started, run_s=0.3):
    """run_ngspice without ngspice: Popen records the deck and the places taken, wait4 takes
    run_s (the chain's deck five times it) and 1.75 CPU s."""
    def popen(cmd, **kwargs):
        started.append((os.path.basename(cmd[2]), runner._running[0]))
        return FakeProcess()

    def wait4(pid, options):
        time.sleep(5 * run_s if started[-1][0] == "chain.sp" else run_s)
        return pid, 0, Usage()

    monkeypatch.setattr(runner.subprocess, "Popen", popen)
    monkeypatch.setattr(runner.os, "wait4", wait4)


def test_runs_inside_in_slot_take_its_place_not_a_further_one(tmp_path, monkeypatch):
    # a busy machine: the chain's first run holds the bench's place; a background in_slot job
    # whose two decks run through run_ngspice starts them at once, in the place it holds
    monkeypatch.setattr(runner, "LOADAVG", loadavg_file(tmp_path, runner.cores() + 1))
    monkeypatch.setattr(runner, "IDLE_POLL_S", 0.05)
    monkeypatch.setattr(runner, "PARALLEL_RUNS", None)
    started = []
    fake_ngspice(monkeypatch, started, run_s=0.2)
    chain = threading.Thread(target=lambda: runner.run_ngspice(str(tmp_path / "a"), "chain", "x\n"))
    chain.start()
    time.sleep(0.1)

    def two_decks():
        runner.run_ngspice(str(tmp_path / "b"), "first", "x\n")
        runner.run_ngspice(str(tmp_path / "b"), "second", "x\n")
        return "done"

    t0 = time.monotonic()
    assert runner.in_slot(two_decks, background=True) == "done"
    assert time.monotonic() - t0 < 0.9                      # neither waited for the chain's deck
    chain.join(timeout=5)
    # two places while both ran: the chain's and the one in_slot holds
    assert started == [("chain.sp", 1), ("first.sp", 2), ("second.sp", 2)]
    assert runner._running[0] == 0 and runner._background[0] == 0
    assert not getattr(runner._thread, "held", False)


def test_dcc_start_counts_its_own_runs_cpu_only(tmp_path, monkeypatch):
    import dcc
    started = []
    fake_ngspice(monkeypatch, started, run_s=0.05)
    monkeypatch.setattr(runner, "LOADAVG", loadavg_file(tmp_path, 1))

    def settled(run_dir, vdd, duty_frac):
        runner.run_ngspice(run_dir, "dcc_settle", "x\n")
        runner.run_ngspice(run_dir, "dcc_again", "x\n")
        return (0.7175, 0.7198) if duty_frac == 0.5 else (0.70, 0.74)

    monkeypatch.setattr(dcc, "settled_trims", settled)
    runner.run_ngspice(str(tmp_path), "before", "x\n")          # another run of this thread
    total = runner.NGSPICE_CPU_S[0]
    trims, cpu_s = lane.dcc_start(str(tmp_path), 1.2, 0.45)
    assert trims == (0.70, 0.74)
    assert cpu_s == pytest.approx(2 * 1.75)
    assert runner.NGSPICE_CPU_S[0] == pytest.approx(total + 2 * 1.75)


@pytest.mark.parametrize("n_cores, parallel_runs, cap", [(1, None, 1), (2, None, 2), (8, 3, 3)])
def test_run_parallel_takes_a_core_a_job(monkeypatch, n_cores, parallel_runs, cap):
    # six jobs on a set of n_cores: at most one a core, or PARALLEL_RUNS where a sweep sets it
    monkeypatch.setattr(runner, "cores", lambda: n_cores)
    monkeypatch.setattr(runner, "PARALLEL_RUNS", parallel_runs)
    lock = threading.Lock()
    now, peak = [0], [0]

    def job(k):
        with lock:
            now[0] += 1
            peak[0] = max(peak[0], now[0])
        time.sleep(0.1)
        with lock:
            now[0] -= 1
        return k

    assert runner.run_parallel([lambda k=k: job(k) for k in range(6)]) == list(range(6))
    assert peak[0] == cap


def test_ngspice_runs_wait_for_the_cores_of_the_set(tmp_path, monkeypatch):
    # an idle machine and a set of 2 cores: five decks asked for at once run two at a time
    monkeypatch.setattr(runner, "cores", lambda: 2)
    monkeypatch.setattr(runner, "PARALLEL_RUNS", None)
    monkeypatch.setattr(runner, "LOADAVG", loadavg_file(tmp_path, 1))
    monkeypatch.setattr(runner, "IDLE_POLL_S", 0.05)
    started = []
    fake_ngspice(monkeypatch, started, run_s=0.15)
    threads = [threading.Thread(target=runner.run_ngspice,
                                args=(str(tmp_path / f"r{k}"), f"d{k}", "x\n")) for k in range(5)]
    for th in threads:
        th.start()
    for th in threads:
        th.join(timeout=10)
    assert sorted(name for name, _ in started) == [f"d{k}.sp" for k in range(5)]
    assert max(running for _, running in started) == 2
    assert runner._running[0] == 0


BUSY = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.5:\n    pass\n"


def test_print_cpu_counts_the_processes_it_waited_for(monkeypatch):
    # a child that burns 0.5 CPU s: the bench's whole CPU holds it beside the script's own
    printed = {}
    monkeypatch.setattr(runner, "figure", lambda name, value: printed.__setitem__(name, value))
    subprocess.run([sys.executable, "-c", BUSY], check=True)
    runner.print_cpu("bench")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_s = own.ru_utime + own.ru_stime
    children_s = children.ru_utime + children.ru_stime
    assert children_s >= 0.5
    assert printed["bench_cpu_s"] >= own_s - 0.05 + 0.5
    assert printed["bench_cpu_s"] <= own_s + children_s
    assert printed["bench_ngspice_cpu_s"] == runner.NGSPICE_CPU_S[0]
