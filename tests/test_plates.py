import os
import sys

import numpy as np
import pytest

from measure.plates import bit_levels, cycle_edges, level_check, output_timing, wrong_decisions

from postscript import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 100e-9
VDD = 1.8
VREF = 8 / 7
DECIDED = 40e-9


def clock(cycles, delay=40e-9):
    """A latch clock rising delay into each cycle and high for 40 ns."""
    time = np.arange(0, cycles * PERIOD, 0.1e-9)
    phase = time % PERIOD
    return time, np.where((phase >= delay) & (phase < delay + 40e-9), VDD, 0.0)


def bits_for(levels, thresholds):
    return np.array([[level > edge for edge in thresholds] for level in levels])


def test_edges_found_once_a_cycle():
    time, lclk = clock(4)
    edges = cycle_edges(time, lclk, VDD / 2, np.arange(1, 4) * PERIOD, 60e-9)
    assert edges == pytest.approx(np.arange(1, 4) * PERIOD + 40e-9, abs=0.2e-9)


def test_missing_edge_fails():
    time, lclk = clock(4, delay=70e-9)
    with pytest.raises(ValueError):
        cycle_edges(time, lclk, VDD / 2, np.arange(1, 4) * PERIOD, 60e-9)


def test_right_decisions_count_zero():
    thresholds = (np.arange(7) - 3) / 7
    levels = np.concatenate([thresholds - 0.02, thresholds + 0.02, [0.69, -0.69]])
    assert len(wrong_decisions(levels, bits_for(levels, thresholds), VREF)) == 0


def test_late_plates_are_counted():
    # plates 25 mV short of y2 at the outer thresholds, as in an unsettled flash
    thresholds = (np.arange(7) - 3) / 7
    levels = np.array([-3 / 7 - 0.02, 3 / 7 + 0.02, 0.2])
    plates = levels - np.sign(levels) * 0.025
    wrong = wrong_decisions(levels, bits_for(plates, thresholds), VREF)
    assert sorted(map(tuple, wrong)) == [(0, 0), (1, 6)]


def test_thresholds_scale_with_vref():
    # bits right at half the reference have t4 wrong at the full one
    levels = np.array([0.1])
    decided = bits_for(levels, (np.arange(7) - 3) / 14)
    assert len(wrong_decisions(levels, decided, VREF / 2)) == 0
    assert len(wrong_decisions(levels, decided, VREF)) == 1


def test_inverted_bits_are_all_wrong():
    thresholds = (np.arange(7) - 3) / 7
    levels = np.array([0.3, -0.3])
    assert len(wrong_decisions(levels, ~bits_for(levels, thresholds), VREF)) == 14


def test_bad_shapes_fail():
    with pytest.raises(ValueError):
        wrong_decisions([0.1, 0.2], np.zeros((2, 6), dtype=bool), VREF)
    with pytest.raises(ValueError):
        wrong_decisions([0.1], np.zeros((1, 7), dtype=bool), 0.0)


def test_levels_off_target_fail():
    level_check([0.449, -0.41], [0.4486, -0.4086], 8e-3)
    with pytest.raises(ValueError):
        level_check([0.449, -0.42], [0.4486, -0.4086], 8e-3)
    with pytest.raises(ValueError):
        level_check([0.42, -0.4086], [0.4486, -0.4086], 8e-3)
    with pytest.raises(ValueError):
        level_check([np.nan], [0.0], 8e-3)
    with pytest.raises(ValueError):
        level_check([0.0, 0.1], [0.0], 8e-3)


def test_bit_levels():
    assert list(bit_levels([0.0, 1.8, 0.1], 1.8)) == [False, True, False]
    with pytest.raises(ValueError):
        bit_levels([0.9], 1.8)
    with pytest.raises(ValueError):
        bit_levels([np.nan], 1.8)


def write_bench_record(path, errors, flip=None):
    """A flash_plates record: y2 held at each target, plates off by errors[level] at the latch clock."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    from flash_plates_post import FIRST_DECISION, PERIOD as CYCLE, TARGETS
    cycles = FIRST_DECISION + len(TARGETS) + 1
    time = np.arange(cycles * 1000) * CYCLE / 1000
    cycle = (time // CYCLE).astype(int)
    phase = time - cycle * CYCLE
    level = np.clip(cycle - FIRST_DECISION, 0, len(TARGETS) - 1)
    y2 = np.where(cycle >= FIRST_DECISION, np.asarray(TARGETS)[level], 0.0)
    plates = y2 + np.where(cycle >= FIRST_DECISION, np.asarray(errors)[level], 0.0)
    phi1 = np.where((phase >= 2.5e-9) & (phase < 185e-9), VDD, 0.0)
    lclk = np.where((phase >= 38e-9) & (phase < 160e-9), VDD, 0.0)
    # the outputs change DECIDED after each cycle starts, 2 ns after the latch clock
    decided = ((time - DECIDED) // CYCLE).astype(int)
    code_level = np.clip(decided - FIRST_DECISION, 0, len(TARGETS) - 1)
    code_y2 = np.where(decided >= FIRST_DECISION, np.asarray(TARGETS)[code_level], 0.0)
    thresholds = (np.arange(7) - 3) / 7
    columns = {"y2": y2, "plates": plates, "vref": np.full(time.size, VREF),
               "supply": np.full(time.size, VDD), "v(phi1)": phi1, "v(lclk)": lclk}
    for line, edge in enumerate(thresholds):
        high = code_y2 > edge
        if flip is not None and flip[1] == line:
            high = np.where(code_level == flip[0], ~high, high)
        columns[f"v(q{line})"] = np.where(high, VDD, 0.0)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_post_picks_the_worst_plate_error(tmp_path):
    errors = np.zeros(16)
    errors[1], errors[9] = 0.003, -0.005
    write_bench_record(tmp_path / "flash_plates", errors)
    code, figures = run_post("flash_plates_post.py", tmp_path)
    assert code == 0
    assert figures["plate_err_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["wrong_decisions"] == 0

    # the same errors in the other order
    errors[1], errors[9] = -0.005, 0.003
    write_bench_record(tmp_path / "flash_plates", errors)
    assert run_post("flash_plates_post.py", tmp_path)[1]["plate_err_mv"] == pytest.approx(5.0, abs=0.01)


def test_post_counts_a_flipped_decision(tmp_path):
    write_bench_record(tmp_path / "flash_plates", np.zeros(16), flip=(15, 6))
    code, figures = run_post("flash_plates_post.py", tmp_path)
    assert code == 0
    assert figures["wrong_decisions"] == 1


def test_post_fails_on_missing_or_garbled_record(tmp_path):
    assert run_post("flash_plates_post.py", tmp_path)[0] != 0
    write_bench_record(tmp_path / "flash_plates", np.zeros(16))
    text = (tmp_path / "flash_plates").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "flash_plates").write_text("\n".join(text))
    assert run_post("flash_plates_post.py", tmp_path)[0] != 0


def test_output_timing_known_delays():
    time = np.arange(0, 3 * PERIOD, 0.05e-9)
    phase = time % PERIOD
    # one line changes 30 ns into each cycle, another 34 ns into the second only
    first = np.where((time // PERIOD) % 2 == 0, np.where(phase >= 30e-9, VDD, 0.0), np.where(phase >= 30e-9, 0.0, VDD))
    second = np.where(time >= PERIOD + 34e-9, VDD, 0.0)
    phi1 = np.arange(3) * PERIOD + 2e-9
    lclk = phi1 + 25e-9
    last, early = output_timing(time, [first, second], VDD / 2, phi1, lclk, PERIOD - 3e-9)
    assert last[0] == pytest.approx(28e-9, abs=0.1e-9)
    assert last[1] == pytest.approx(32e-9, abs=0.1e-9)
    assert list(early) == [0, 0, 0]
    # the same lines in the other order
    assert output_timing(time, [second, first], VDD / 2, phi1, lclk, PERIOD - 3e-9)[0] == pytest.approx(last, nan_ok=True)


def test_output_timing_counts_early_edges_and_quiet_cycles():
    time = np.arange(0, 2 * PERIOD, 0.05e-9)
    phase = time % PERIOD
    # a glitch 10 to 12 ns into the first cycle, before its latch clock; nothing in the second
    line = np.where((time < PERIOD) & (phase >= 10e-9) & (phase < 12e-9), VDD, 0.0)
    phi1 = np.arange(2) * PERIOD + 2e-9
    last, early = output_timing(time, [line], VDD / 2, phi1, phi1 + 25e-9, PERIOD - 3e-9)
    assert list(early) == [2, 0]
    assert last[0] == pytest.approx(10e-9, abs=0.1e-9)
    assert np.isnan(last[1])


def test_output_timing_rejects_bad_clocks():
    time = np.arange(0, PERIOD, 0.05e-9)
    line = np.zeros(time.size)
    with pytest.raises(ValueError):
        output_timing(time, [line], VDD / 2, [2e-9], [1e-9], 90e-9)
    with pytest.raises(ValueError):
        output_timing(time, [line], VDD / 2, [2e-9, 50e-9], [30e-9], 90e-9)
    with pytest.raises(ValueError):
        output_timing(time, [], VDD / 2, [2e-9], [30e-9], 90e-9)


def test_post_times_the_code(tmp_path):
    write_bench_record(tmp_path / "flash_plates", np.zeros(16))
    code, figures = run_post("flash_plates_post.py", tmp_path)
    assert code == 0
    assert figures["lclk_delay_ns"] == pytest.approx(35.5, abs=0.3)
    assert figures["t_delay_ns"] == pytest.approx(37.5, abs=0.3)
    assert figures["t_after_lclk_ns"] == pytest.approx(2.0, abs=0.3)
    assert figures["t_early_edges"] == 0
