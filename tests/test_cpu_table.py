import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import cpu_table  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def tree(tmp_path):
    spec = tmp_path / "signoff" / "lane" / "spec"
    write(spec / "lane" / "tt" / "command.log", "eye_height_mv = 600\nlane_ngspice_cpu_s = 90\nlane_cpu_s = 100.5\n")
    write(spec / "lane" / "tt" / "lane" / "a" / "a.log", "x\nTotal elapsed time (seconds) = 30.5 \n")
    write(spec / "lane" / "tt" / "lane" / "b" / "b.log", "Total elapsed time (seconds) = 60.0\n")
    write(spec / "lane" / "slow" / "command.log", "lane_cpu_s = 7\n")
    write(spec / "lane" / "slow" / "lane" / "a.log", "Total elapsed time (seconds) = 5\n")
    fault = tmp_path / "signoff" / "lane" / "faults" / "bad" / "run" / "spec"
    write(fault / "pulse" / "tt" / "command.log", "pulse_cpu_s = 11\n")
    return tmp_path / "signoff"


def test_rows_sum_each_run_and_read_the_whole_cpu(tmp_path):
    rows = cpu_table.table(str(tree(tmp_path)))
    assert rows == [("lane", "lane", "slow", 1, 5.0, 7.0), ("lane", "lane", "tt", 2, 90.5, 100.5)]


def test_faults_add_their_reruns(tmp_path):
    rows = cpu_table.table(str(tree(tmp_path)), faults=True)
    assert rows[-1] == ("lane fault bad", "pulse", "tt", 0, 0.0, 11.0)


def test_two_whole_figures_fail(tmp_path):
    root = tree(tmp_path)
    write(root / "lane" / "spec" / "lane" / "tt" / "command.log", "lane_cpu_s = 1\nblocks_cpu_s = 2\n")
    with pytest.raises(ValueError):
        cpu_table.table(str(root))


def test_missing_or_empty_tree_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.table(str(tmp_path / "none"))
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError):
        cpu_table.table(str(tmp_path / "empty"))
    assert cpu_table.main([str(tmp_path / "none")]) == 1
    assert cpu_table.main([]) == 2


def elapsed(seconds):
    return f"Note: simulation done\nTotal elapsed time (seconds) = {seconds} \n"


def deep_tree(tmp_path):
    """A bench run with ngspice logs 0 to 3 folders down, 1, 2, 4 and 8 s, beside files that are
    not logs and a nested command.log; a corner without a command.log between two with one; a
    second bench; a fault's rerun."""
    spec = tmp_path / "signoff" / "lane" / "spec"
    run = spec / "dcc" / "tt"
    write(run / "command.log", "dcc_residual_pct = 0.2\nlane_cpu_s = 100\n")
    write(run / "range.log", elapsed(1))
    write(run / "dcc_40" / "dcc_40.log", elapsed(2))
    write(run / "dcc_40" / "start" / "low.log", elapsed(4))
    write(run / "dcc_40" / "start" / "low" / "deep.log", elapsed(8))
    write(run / "dcc_40" / "dcc_40.sp", elapsed(1000))
    write(run / "dcc_40" / "dcc_40.log.txt", elapsed(1000))
    write(run / "inner" / "command.log", "lane_cpu_s = 1000\n" + elapsed(16))
    write(spec / "dcc" / "fast" / "command.log", "lane_cpu_s = 7\n")
    write(spec / "dcc" / "fast" / "dcc_40" / "dcc_40.log", elapsed(512))
    write(spec / "dcc" / "slow" / "dcc_40" / "dcc_40.log", elapsed(32))
    write(spec / "pulse" / "tt" / "command.log", "pulse_cpu_s = 20\n")
    write(spec / "pulse" / "tt" / "a" / "a.log", elapsed(64) + elapsed(128))
    fault = tmp_path / "signoff" / "lane" / "faults" / "swapped" / "run" / "spec" / "dcc" / "tt"
    write(fault / "command.log", "lane_cpu_s = 300\n")
    write(fault / "x" / "x.log", elapsed(256))
    return tmp_path / "signoff"


def test_every_log_at_every_depth_counts_once(tmp_path):
    rows = cpu_table.table(str(deep_tree(tmp_path)))
    assert rows == [("lane", "dcc", "fast", 1, 512.0, 7.0),
                    ("lane", "dcc", "slow", 1, 32.0, None),
                    ("lane", "dcc", "tt", 5, 31.0, 100.0),
                    ("lane", "pulse", "tt", 2, 192.0, 20.0)]


def test_printed_total_sums_each_row_once(tmp_path, capsys):
    root = str(deep_tree(tmp_path))
    assert cpu_table.main([root]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2:] == ["| lane | dcc | fast | 1 | 512 | 7 |",
                         "| lane | dcc | slow | 1 | 32 | - |",
                         "| lane | dcc | tt | 5 | 31 | 100 |",
                         "| lane | pulse | tt | 2 | 192 | 20 |",
                         "| all | | | 9 | 767 | 127 |"]
    assert cpu_table.main([root, "--faults"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["| lane fault swapped | dcc | tt | 1 | 256 | 300 |",
                          "| all | | | 10 | 1023 | 427 |"]
