"""The count of the detailed router's DRC report in flow/violations.tcl."""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

REPORT = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal2.b
    srcs: net7 net9
    bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2
  violation type: Cut spacing
    srcs: net3
    bbox = ( 4.0, 4.0 ) - ( 4.2, 4.2 ) on Layer Via1
"""


def count(path):
    script = path.parent / "count.tcl"
    script.write_text(f"source {ROOT}/flow/violations.tcl\nputs [drc_violations {{{path}}}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                          timeout=30)  # measured 0.01 s


@pytest.mark.parametrize("text, expected", [(REPORT, 3), ("", 0), (REPORT.split("violation type: Metal2.b")[0], 1)])
def test_drc_report_known_answers(tmp_path, text, expected):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(text)
    done = count(path)
    assert done.returncode == 0, done.stderr
    assert int(done.stdout.strip()) == expected


def test_drc_report_missing_fails(tmp_path):
    done = count(tmp_path / "none.rpt")
    assert done.returncode != 0 and not done.stdout.strip()
