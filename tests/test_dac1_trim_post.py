# Tests of the dac1_trim post script on synthetic records
import pytest

from tests.postscript import run_post

CODES = [0] + [2**bit for bit in range(8)]
LSB = 5.5e-18


def write_record(folder, order=range(8), drop=None, garble=False):
    """An order.txt with dac1's weight, its unit 5 wired bit b to pin order[b], and the lone unit's."""
    names = ["weight", "lone"]
    if drop:
        names.remove(drop)
    lines = [" code " + " ".join(names)]
    for code in CODES:
        inside = sum(LSB * 2**order[bit] for bit in range(8) if code >> bit & 1)
        alone = sum(LSB * 2**bit for bit in range(8) if code >> bit & 1)
        row = {"weight": 3.49e-12 + inside, "lone": 0.498e-12 + alone}
        text = f"{code:.12e} " + " ".join(f"{row[name]:.12e}" for name in names)
        if garble and code == 8:
            text = text.replace("e-12", "e-1z", 1)
        lines.append(text)
    with open(folder / "order.txt", "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_bus_in_order_passes(tmp_path):
    print("trim[47:40] with bit 7 the MSB")
    write_record(tmp_path)
    code, figures = run_post("dac1_trim_post.py", tmp_path)
    assert code == 0
    assert figures["order_errors"] == 0
    assert figures["lsb_step_af"] == pytest.approx(5.5, rel=1e-3)
    assert figures["msb_step_af"] == pytest.approx(704.0, rel=1e-4)


def test_reversed_bus_fails_the_row(tmp_path):
    print("trim[47:40] reversed")
    write_record(tmp_path, order=list(range(7, -1, -1)))
    code, figures = run_post("dac1_trim_post.py", tmp_path)
    assert code == 0
    assert figures["order_errors"] == 8
    assert figures["lsb_step_af"] == pytest.approx(704.0, rel=1e-4)


def test_missing_or_garbled_record_fails(tmp_path):
    print("no record, a record without the lone unit, a garbled row")
    assert run_post("dac1_trim_post.py", tmp_path)[0] != 0
    write_record(tmp_path, drop="lone")
    assert run_post("dac1_trim_post.py", tmp_path)[0] != 0
    write_record(tmp_path, garble=True)
    assert run_post("dac1_trim_post.py", tmp_path)[0] != 0
