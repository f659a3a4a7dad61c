import numpy as np

from measure.spicedata import read_wrdata
from postscript import run_post
from records import write_wrdata
from test_plates import write_bench_record


def rewrite(path, change):
    """Read a flash_plates record, let change edit its columns, and write it back."""
    time, columns = read_wrdata(path)
    change(time, columns)
    write_wrdata(path, "time", time, columns)


def test_level_off_target_fails(tmp_path):
    print("y2 held 10 mV off its target from the fifth level on")
    path = tmp_path / "flash_plates"
    write_bench_record(path, np.zeros(16))
    rewrite(path, lambda time, columns: None)
    assert run_post("flash_plates_post.py", tmp_path)[0] == 0

    def shift(time, columns):
        late = time > 8 * 390.625e-9
        columns["y2"] = np.where(late, columns["y2"] + 0.01, columns["y2"])
        columns["plates"] = np.where(late, columns["plates"] + 0.01, columns["plates"])
    rewrite(path, shift)
    assert run_post("flash_plates_post.py", tmp_path)[0] != 0


def test_missing_output_fails(tmp_path):
    print("no record of t3")
    path = tmp_path / "flash_plates"
    write_bench_record(path, np.zeros(16))
    rewrite(path, lambda time, columns: columns.pop("v(q3)"))
    assert run_post("flash_plates_post.py", tmp_path)[0] != 0


def test_output_between_rails_fails(tmp_path):
    print("t5 at half supply once the latches hold")
    path = tmp_path / "flash_plates"
    write_bench_record(path, np.zeros(16))

    def halve(time, columns):
        columns["v(q5)"] = np.full(time.size, 0.9)
    rewrite(path, halve)
    assert run_post("flash_plates_post.py", tmp_path)[0] != 0


def test_missing_latch_clock_fails(tmp_path):
    print("lclk stuck low")
    path = tmp_path / "flash_plates"
    write_bench_record(path, np.zeros(16))

    def stop(time, columns):
        columns["v(lclk)"] = np.zeros(time.size)
    rewrite(path, stop)
    assert run_post("flash_plates_post.py", tmp_path)[0] != 0
