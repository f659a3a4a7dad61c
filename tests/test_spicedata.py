import pytest

from measure.spicedata import analysis_seconds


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
