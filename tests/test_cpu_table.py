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
