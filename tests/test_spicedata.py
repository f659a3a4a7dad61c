import pytest

from measure.spicedata import analysis_seconds, run_effort


def test_analysis_seconds_reads_the_rusage_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 97.591 \nTotal analysis time (seconds) = 92.7639\n"
                   "Transient analysis time = 91.2083\n")
    assert analysis_seconds(str(log)) == pytest.approx(92.7639)


def test_a_log_without_rusage_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 97.591 \nTransient analysis time = 91.2083\n")
    with pytest.raises(ValueError):
        analysis_seconds(str(log))
    with pytest.raises(OSError):
        analysis_seconds(str(tmp_path / "absent.log"))


def test_run_effort_reads_iterations_and_mosfets(tmp_path):
    print("iterations from rusage and the MOSFET count from the body resistor echo")
    log = tmp_path / "run.log"
    log.write_text("body resistors off in 1220 MOSFETs\nTransient iterations = 118234\n"
                   "Transient timepoints = 30000\n")
    assert run_effort(str(log)) == (118234, 1220)


def test_run_effort_fails_without_either(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 118234\n")
    with pytest.raises(ValueError):
        run_effort(str(log))
    log.write_text("body resistors off in 1220 MOSFETs\n")
    with pytest.raises(ValueError):
        run_effort(str(log))
