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


CYCLE = 390.625e-9


def edited_figures(tmp_path, change):
    """The post script's figures on a fresh record that change has edited; the script must succeed."""
    path = tmp_path / "flash_plates"
    write_bench_record(path, np.zeros(16))
    rewrite(path, change)
    code, figures = run_post("flash_plates_post.py", tmp_path)
    assert code == 0
    return figures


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


def test_early_and_late_output_edges(tmp_path):
    print("t2 pulses high 10 to 14 ns into the eighth decision's cycle, before its latch clock")

    def glitch(time, columns):
        phase = time - (4 + 7) * CYCLE
        columns["v(q2)"] = np.where((phase >= 10e-9) & (phase < 14e-9), 1.8, columns["v(q2)"])
    assert edited_figures(tmp_path, glitch)["t_early_edges"] == 2

    print("t6 changes again 300 ns into the same cycle")

    def late(time, columns):
        phase = time - (4 + 7) * CYCLE
        columns["v(q6)"] = np.where((phase >= 300e-9) & (phase < CYCLE), 1.8 - columns["v(q6)"], columns["v(q6)"])
    assert edited_figures(tmp_path, late)["t_delay_ns"] > 290


def test_record_short_of_the_last_cycle_fails(tmp_path):
    print("the record stops 100 ns into the last decision's cycle")
    path = tmp_path / "flash_plates"
    write_bench_record(path, np.zeros(16))
    time, columns = read_wrdata(path)
    keep = time < (4 + 15) * CYCLE + 100e-9
    write_wrdata(path, "time", time[keep], {name: values[keep] for name, values in columns.items()})
    assert run_post("flash_plates_post.py", tmp_path)[0] != 0


def test_a_decision_before_lclk_reaches_half_supply_is_not_early(tmp_path):
    print("lclk ramps from 37 to 45 ns into each cycle and the latches switch at 40 ns, under half supply")

    def ramp(time, columns):
        phase = np.mod(time, CYCLE)
        rising = np.clip((phase - 37e-9) / 8e-9, 0, 1) * 1.8
        columns["v(lclk)"] = np.where(phase < 160e-9, rising, 0.0)
    figures = edited_figures(tmp_path, ramp)
    assert figures["t_early_edges"] == 0
    assert figures["t_after_lclk_ns"] < 0
