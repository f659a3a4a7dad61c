import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOG = """Total elapsed time (seconds) = 166.485
Transient iterations = 22871
Accepted timepoints = 4635
Rejected timepoints = 857
Transient analysis time = 161.073
first_run = 6.200000e-07
"""


def run(folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cost_post.py")],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_known_log(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    code, figures = run(tmp_path)
    assert code == 0
    # sixteen timed cycles and the 1.59-cycle run that places the decision breakpoints
    assert abs(figures["cycle_s"] - 161.073 / 17.5872) < 0.01
    (tmp_path / "run.log").write_text(LOG.replace("6.200000e-07", "0"))
    assert abs(run(tmp_path)[1]["cycle_s"] - 161.073 / 16) < 0.01
    assert abs(figures["run_s"] - 166.5) < 0.1


def test_missing_line_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("Transient analysis time = 161.073\n", ""))
    assert run(tmp_path)[0] != 0
    (tmp_path / "run.log").write_text(LOG.replace("first_run = 6.200000e-07\n", ""))
    assert run(tmp_path)[0] != 0
    assert run(tmp_path / "absent")[0] != 0
