import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "crossings_table.py")

LIMITS = """
[[spec]]
name = "gain"
min = 66
unit = "dB"

[[spec]]
name = "settle"
max = 180
unit = "ns"

[[spec]]
name = "gain_hot"
min = 66
unit = "dB"
at = {temp = [85]}
"""

VALUES = """row,where,value,unit,netlist
gain,hot,65.2,dB,schematic
gain,cold,80.1,dB,schematic
settle,hot,120,ns,schematic
settle,cold,181,ns,schematic
"""


def run(tmp_path, values=VALUES, corners="hot,cold"):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n')
    (tmp_path / "header.md").write_text("# Crossings\n")
    (tmp_path / "values.csv").write_text(values)
    return subprocess.run([sys.executable, SCRIPT, "config.toml", "header.md", corners, "values.csv"],
                          capture_output=True, text=True, cwd=tmp_path)


def test_marks_both_directions(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| gain | at least 66 | dB | 65.2 (outside) | 80.1 |" in result.stdout
    assert "| settle | at most 180 | ns | 120 | 181 (outside) |" in result.stdout
    assert "- gain at hot: 65.2 dB (at least 66)" in result.stdout
    assert "- settle at cold: 181 ns (at most 180)" in result.stdout


def test_corner_not_run(tmp_path):
    result = run(tmp_path, corners="hot,cold,wet")
    assert result.returncode == 0
    assert "| gain | at least 66 | dB | 65.2 (outside) | 80.1 | not run |" in result.stdout


def test_empty_values_fail(tmp_path):
    assert run(tmp_path, values="row,where,value,unit,netlist\n").returncode != 0


def test_garbled_value_fails(tmp_path):
    assert run(tmp_path, values=VALUES.replace("80.1", "eighty")).returncode != 0


def test_unknown_row_fails(tmp_path):
    assert run(tmp_path, values=VALUES + "phase,hot,70,deg,schematic\n").returncode != 0


def test_row_with_own_conditions_left_out(tmp_path):
    result = run(tmp_path, values=VALUES + "gain_hot,hot temp=85,60,dB,schematic\n")
    assert result.returncode == 0, result.stderr
    assert "| gain_hot |" not in result.stdout
    assert "set their own conditions (gain_hot)" in result.stdout
    assert "gain_hot at" not in result.stdout
