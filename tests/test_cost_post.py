from postscript import run_post

LOG = """body resistors off in 1222 MOSFETs
Total elapsed time (seconds) = 166.485
Transient iterations = 22871
Accepted timepoints = 4635
Rejected timepoints = 857
Transient analysis time = 161.073
first_run = 6.200000e-07
"""


def test_known_log(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    code, figures = run_post("cost_post.py", tmp_path)
    assert code == 0
    # sixteen timed cycles and the 1.59-cycle run that places the decision breakpoints
    assert abs(figures["cycle_s"] - 161.073 / 17.5872) < 0.01
    (tmp_path / "run.log").write_text(LOG.replace("6.200000e-07", "0"))
    assert abs(run_post("cost_post.py", tmp_path)[1]["cycle_s"] - 161.073 / 16) < 0.01
    assert abs(figures["run_s"] - 166.5) < 0.1
    assert abs(figures["iterations_cycle"] - 22871 / 17.5872) < 0.1
    assert abs(figures["mosfet_evaluations_cycle"] - 22871 * 1222 / 17.5872) < 1e3


def test_missing_line_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("Transient analysis time = 161.073\n", ""))
    assert run_post("cost_post.py", tmp_path)[0] != 0
    (tmp_path / "run.log").write_text(LOG.replace("first_run = 6.200000e-07\n", ""))
    assert run_post("cost_post.py", tmp_path)[0] != 0
    (tmp_path / "run.log").write_text(LOG.replace("body resistors off in 1222 MOSFETs\n", ""))
    assert run_post("cost_post.py", tmp_path)[0] != 0
    assert run_post("cost_post.py", tmp_path / "absent")[0] != 0
