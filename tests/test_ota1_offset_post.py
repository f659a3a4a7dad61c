# Tests of the ota1 offset bench's post script
import pytest

from postscript import run_post
from records import garble, write_wrdata


def write_record(folder, offset, y1_held):
    write_wrdata(folder / "ota1_offset.dat", "vdda", [1.8], {"offset": [offset], "y1_held": [y1_held]})


def test_known_offsets(tmp_path):
    for offset in (0.7, -1.25, 0.0):
        print(f"offset {offset} mV with y1 held at 1 uV")
        write_record(tmp_path, offset, 1e-3)
        code, figures = run_post("ota1_offset_post.py", tmp_path)
        assert code == 0
        assert figures["offset_mv"] == pytest.approx(offset, abs=1e-5)
        assert figures["abs_offset_mv"] == pytest.approx(abs(offset), abs=1e-5)
        assert figures["y1_held_mv"] == pytest.approx(1e-3, abs=1e-6)


def test_servo_not_holding_fails(tmp_path):
    for y1_held in (1.5, -20.0):
        print(f"y1 left at {y1_held} mV")
        write_record(tmp_path, 0.5, y1_held)
        code, figures = run_post("ota1_offset_post.py", tmp_path)
        assert code != 0
        assert "offset_mv" not in figures
    print("y1 at 0.9 mV still passes")
    write_record(tmp_path, 0.5, 0.9)
    assert run_post("ota1_offset_post.py", tmp_path)[0] == 0


def test_missing_record_fails(tmp_path):
    print("no record")
    code, figures = run_post("ota1_offset_post.py", tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_record_fails(tmp_path):
    print("a number replaced by a word")
    write_record(tmp_path, 0.5, 1e-3)
    garble(tmp_path / "ota1_offset.dat", line=1)
    code, figures = run_post("ota1_offset_post.py", tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_vector_or_extra_row_fails(tmp_path):
    print("no y1_held vector")
    write_wrdata(tmp_path / "ota1_offset.dat", "vdda", [1.8], {"offset": [0.5]})
    assert run_post("ota1_offset_post.py", tmp_path)[0] != 0
    print("two rows where one operating point is expected")
    write_wrdata(tmp_path / "ota1_offset.dat", "vdda", [1.8, 1.8], {"offset": [0.5, 0.6], "y1_held": [0.0, 0.0]})
    assert run_post("ota1_offset_post.py", tmp_path)[0] != 0
    print("a nan offset")
    write_record(tmp_path, float("nan"), 0.0)
    assert run_post("ota1_offset_post.py", tmp_path)[0] != 0
