# Tests of the supply rejection arithmetic and its post script
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure.rejection import band_frequencies, band_transfer, rejection_db, step_cycle, worst

RATE = 2.56e6
PERIOD = 1 / RATE
ROOT = Path(__file__).resolve().parent.parent


def integrate(levels, lasting, moving):
    """Output sampled once a cycle of a stage that moves by lasting * level + moving * (change of level)."""
    levels = np.asarray(levels, dtype=float)
    changes = lasting * levels + moving * np.diff(levels, prepend=levels[0])
    return np.cumsum(changes)


def stepped(cycles, start, size):
    levels = np.zeros(cycles)
    levels[start:] = size
    return levels


def test_input_path_is_flat():
    print("input moves the output by half of itself each cycle")
    output = integrate(stepped(12, 5, 0.05), 0.5, 0.0)
    transfer = band_transfer(output, 5, 12, 0.05, RATE, band_frequencies())
    assert transfer == pytest.approx(np.full(transfer.size, 0.5))


def test_lasting_path_gives_its_ratio():
    print("a supply path of 1e-3 against an input path of 0.5")
    frequencies = band_frequencies()
    signal = band_transfer(integrate(stepped(12, 5, 0.05), 0.5, 0.0), 5, 12, 0.05, RATE, frequencies)
    supply = band_transfer(integrate(stepped(12, 5, 0.02), 1e-3, 0.0), 5, 12, 0.02, RATE, frequencies)
    assert rejection_db(signal, supply) == pytest.approx(20 * math.log10(500))


def test_sign_of_the_path_does_not_matter():
    print("a negative supply path rejects as well as a positive one")
    frequencies = band_frequencies()
    signal = band_transfer(integrate(stepped(12, 5, 0.05), 0.5, 0.0), 5, 12, 0.05, RATE, frequencies)
    plus = band_transfer(integrate(stepped(12, 5, 0.02), 1e-3, 0.0), 5, 12, 0.02, RATE, frequencies)
    minus = band_transfer(integrate(stepped(12, 5, -0.02), -1e-3, 0.0), 5, 12, -0.02, RATE, frequencies)
    assert rejection_db(signal, minus) == pytest.approx(rejection_db(signal, plus))


def test_moving_path_grows_with_frequency():
    print("a path that sees only the change of the supply, worst at 20 kHz")
    frequencies = band_frequencies()
    signal = band_transfer(integrate(stepped(12, 5, 0.05), 0.5, 0.0), 5, 12, 0.05, RATE, frequencies)
    supply = band_transfer(integrate(stepped(12, 5, 0.05), 0.0, 0.02), 5, 12, 0.05, RATE, frequencies)
    assert supply[-1] == pytest.approx(0.02 * 2 * math.sin(math.pi * 20e3 / RATE))
    assert supply[0] < supply[-1] / 500
    expected = -20 * math.log10(0.02 * 2 * math.sin(math.pi * 20e3 / RATE) / 0.5)
    assert rejection_db(signal, supply) == pytest.approx(expected)


def test_level_before_the_step_is_removed():
    print("a steady drift before the step is not counted")
    output = integrate(stepped(12, 5, 0.02), 1e-3, 0.0) + 3e-3 * np.arange(12)
    transfer = band_transfer(output, 5, 12, 0.02, RATE, band_frequencies())
    assert transfer == pytest.approx(np.full(transfer.size, 1e-3))


def test_step_cycle_finds_the_ramp():
    print("the ramp reaches 97 % of its size in the cycle it starts")
    levels = np.array([1.8] * 6 + [1.8485] + [1.85] * 4)
    assert step_cycle(levels) == 6


def test_worst_in_both_orders():
    print("the lower rejection wins in either order")
    assert worst({"vdda": 55.0, "vssa": 70.0}) == ("vdda", 55.0)
    assert worst({"vssa": 70.0, "vdda": 55.0}) == ("vdda", 55.0)


@pytest.mark.parametrize("call", [
    lambda: step_cycle([1.8] * 10),
    lambda: step_cycle([1.8, float("nan"), 1.85]),
    lambda: band_transfer(np.zeros(12), 1, 12, 0.05, RATE, band_frequencies()),
    lambda: band_transfer(np.zeros(12), 5, 12, 0.0, RATE, band_frequencies()),
    lambda: band_transfer([0.0] * 5 + [float("nan")] * 7, 5, 12, 0.05, RATE, band_frequencies()),
    lambda: rejection_db(np.zeros(3), np.ones(3)),
    lambda: rejection_db(np.ones(3), np.zeros(3)),
    lambda: rejection_db(np.ones(3), np.ones(2)),
    lambda: worst({}),
    lambda: worst({"vdda": float("nan"), "vssa": 70.0}),
])
def test_bad_input_fails(call):
    print("missing or garbled input")
    with pytest.raises(ValueError):
        call()


def load_post():
    spec = importlib.util.spec_from_file_location("supply_rejection_post", ROOT / "benches" / "supply_rejection_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_record(folder, lasting, moving, drop=None):
    """A rejection.txt of 21 cycles with steps on vdda, vddd, vssa and the input, 4 cycles apart."""
    steps = {"vdda": 6, "vddd": 10, "vssa": 14, "input": 18}
    time = np.arange(0, 21 * PERIOD, 1e-9)
    cycle = np.floor(time / PERIOD)
    inside = time - cycle * PERIOD
    p2 = np.where((inside > 197.5e-9) & (inside < 381.8e-9), 1.8, 0.0)

    def ramp(name, size):
        start = steps[name] * PERIOD
        return size * np.clip((time - start) / PERIOD, 0, 1)

    waves = {
        "vdda": 1.8 + ramp("vdda", 0.05),
        "vddd": 1.8 + ramp("vddd", 0.05),
        "vssa": ramp("vssa", 0.05),
        "input": 1 / 7 + ramp("input", 0.05),
    }

    # the output changes once a cycle, at the middle of phase 2, by the model's paths
    samples = np.arange(21) * PERIOD + 290e-9
    output = np.zeros(21)
    for name, wave in waves.items():
        level = np.interp(samples, time, wave - wave[0])
        output += integrate(level, 0.5 if name == "input" else lasting[name], 0.0 if name == "input" else moving[name])
    y1 = output[np.clip(np.searchsorted(samples, time) - 1, 0, None)]
    y1[time < samples[0]] = 0.0

    columns = {
        "v(y1p)": 0.9 + y1 / 2,
        "v(y1n)": 0.9 - y1 / 2,
        "v(p2)": p2,
        "v(vdda)": waves["vdda"],
        "v(vddd)": waves["vddd"],
        "v(vssa)": waves["vssa"],
        "v(inp)": 0.9 + waves["input"] / 2,
        "v(inn)": 0.9 - waves["input"] / 2,
    }
    if drop:
        del columns[drop]
    names = ["time"] + list(columns)
    data = np.column_stack([time] + list(columns.values()))
    path = folder / "rejection.txt"
    np.savetxt(path, data, header=" ".join(names), comments="")
    return path


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    load_post().main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_post_script_known_paths(tmp_path, monkeypatch, capsys):
    print("post script on a record with known supply paths")
    lasting = {"vdda": 1e-4, "vddd": 0.0, "vssa": -5e-4}
    moving = {"vdda": 0.0, "vddd": 0.005, "vssa": 0.0}
    write_record(tmp_path, lasting, moving)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["input_gain"] == pytest.approx(0.5, rel=1e-3)
    assert figures["vdda_db"] == pytest.approx(20 * math.log10(0.5 / 1e-4), abs=0.05)
    assert figures["vssa_db"] == pytest.approx(20 * math.log10(0.5 / 5e-4), abs=0.05)
    edge = 0.005 * 2 * math.sin(math.pi * 20e3 / RATE)
    assert figures["vddd_db"] == pytest.approx(20 * math.log10(0.5 / edge), abs=0.05)
    assert figures["rejection_db"] == pytest.approx(figures["vssa_db"])


def test_post_script_missing_wave_fails(tmp_path, monkeypatch, capsys):
    print("post script without vssa")
    write_record(tmp_path, {"vdda": 0.0, "vddd": 0.0, "vssa": 0.0}, {"vdda": 0.0, "vddd": 0.0, "vssa": 0.0}, drop="v(vssa)")
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_script_missing_record_fails(tmp_path, monkeypatch, capsys):
    print("post script without its record")
    with pytest.raises(OSError):
        run_post(tmp_path, monkeypatch, capsys)
