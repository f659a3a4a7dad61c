# Tests of the dac1_route post script on synthetic records
import numpy as np
import pytest

from measure.route import PATTERNS, unit_drive
from tests.postscript import run_post

PERIOD = 390.625e-9
VDD = 1.8
REFERENCE = 8 / 7
VIN = 0.4
UNIT = 250e-15
P1 = (2e-9, 186e-9)
P2 = (198e-9, 381e-9)


def level(bit):
    return VDD * bit


def write_record(folder, patterns=PATTERNS, cycles=None, stop=None, extra_charge=None, swap_units=None,
                 drop=None, garble=False):
    """A route.txt with ideal plates and charges, one cycle a pattern, sampled every 0.5 ns."""
    cycles = len(patterns) if cycles is None else cycles
    stop = cycles * PERIOD + 2e-9 if stop is None else stop
    time = np.arange(0, stop, 0.5e-9)
    phase = np.mod(time, PERIOD)
    index = np.minimum((time // PERIOD).astype(int), len(patterns) - 1)
    columns = {
        "v(vdda)": np.full(time.size, VDD),
        "v(p1)": np.where((phase > P1[0]) & (phase < P1[1]), VDD, 0.0),
        "v(p2)": np.where((phase > P2[0]) & (phase < P2[1]), VDD, 0.0),
        "v(inp)": np.full(time.size, 0.9 + VIN / 2),
        "v(inn)": np.full(time.size, 0.9 - VIN / 2),
        "v(zero)": np.array([level(patterns[i][2]) for i in index]),
        "v(refp)": np.full(time.size, 0.9 + REFERENCE / 2),
        "v(refn)": np.full(time.size, 0.9 - REFERENCE / 2),
        "i(vtopp)": np.zeros(time.size),
        "i(vtopn)": np.zeros(time.size),
    }
    for bit in range(6, -1, -1):
        columns[f"v(t{bit})"] = np.array([level(patterns[i][0][bit]) for i in index])
    for bit in range(11, -1, -1):
        columns[f"v(sel{bit})"] = np.array([level(patterns[i][1][bit]) for i in index])
    plates = np.zeros((8, time.size))
    for cycle in range(cycles):
        thermometer, select, zero = patterns[cycle]
        states = np.array(unit_drive(thermometer, select), dtype=float)
        if swap_units and swap_units[0] == cycle:
            first, second = swap_units[1:]
            states[[first, second]] = states[[second, first]]
        sampled = 0.0 if zero else VIN
        start = cycle * PERIOD
        before = (time >= start) & (time < start + P1[1] + 6e-9)
        plates[:, before] = sampled
        after = (time >= start + P1[1] + 6e-9) & (time < start + PERIOD)
        plates[:, after] = REFERENCE * states[:, None]

        # the phase's charge arrives evenly over the first 100 ns of phase 2
        charge = UNIT * (REFERENCE * states.sum() - 8 * sampled)
        if extra_charge and cycle in extra_charge:
            charge += extra_charge[cycle] * UNIT * REFERENCE
        pulse = (time >= start + P2[0] + 5e-9) & (time < start + P2[0] + 105e-9)
        columns["i(vtopp)"][pulse] = charge / 100e-9
    for unit in range(8):
        columns[f"v(xdac.xunit{unit}.bp)"] = 0.9 + plates[unit] / 2
    for unit in range(8):
        columns[f"v(xdac.xunit{unit}.bn)"] = 0.9 - plates[unit] / 2
    if drop:
        del columns[drop]
    names = list(columns)
    with open(folder / "route.txt", "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row, instant in enumerate(time):
            values = " ".join(f"{columns[name][row]:.9e}" for name in names)
            if garble and row == 900:
                values = values.replace("e", "x", 1)
            handle.write(f"{instant:.9e} {values}\n")


def test_ideal_record_passes(tmp_path):
    print("ideal plates and charges, four patterns")
    write_record(tmp_path)
    code, figures = run_post("dac1_route_post.py", tmp_path)
    assert code == 0
    assert figures["route_cycles"] == 4
    assert figures["route_errors"] == 0
    assert figures["cu_ff"] == pytest.approx(250.0, rel=1e-3)
    assert figures["sum_residual_steps"] < 0.01


def test_swapped_units_count_two_errors(tmp_path):
    print("units 0 and 6 swapped in the first cycle")
    assert unit_drive(*PATTERNS[0][:2])[0] != unit_drive(*PATTERNS[0][:2])[6]
    write_record(tmp_path, swap_units=(0, 0, 6))
    code, figures = run_post("dac1_route_post.py", tmp_path)
    assert code == 0
    assert figures["route_errors"] == 2


@pytest.mark.parametrize("extra", [{0: 0.4, 3: 0.1}, {0: 0.1, 3: 0.4}])
def test_worst_sum_residual_in_either_cycle(tmp_path, extra):
    print(f"charge off by {extra} unit steps, the fitted capacitance takes under 1 %")
    write_record(tmp_path, extra_charge=extra)
    code, figures = run_post("dac1_route_post.py", tmp_path)
    assert code == 0
    assert figures["sum_residual_steps"] == pytest.approx(0.4, abs=0.02)
    assert figures["route_errors"] == 1


def test_fewer_cycles_than_patterns_fail(tmp_path):
    print("three cycles of four")
    write_record(tmp_path, cycles=3)
    code, figures = run_post("dac1_route_post.py", tmp_path)
    assert code != 0
    assert figures["route_cycles"] == 3
    assert "route_errors" not in figures


def test_missing_phase_2_edge_fails(tmp_path):
    print("record ends inside the last phase 2")
    write_record(tmp_path, stop=3 * PERIOD + 300e-9)
    code, _ = run_post("dac1_route_post.py", tmp_path)
    assert code != 0


def test_wrong_pattern_fails(tmp_path):
    print("sel3 flipped in the second pattern")
    patterns = [list(map(list, pattern[:2])) + [pattern[2]] for pattern in PATTERNS]
    patterns[1][1][3] ^= 1
    write_record(tmp_path, patterns=[(tuple(t), tuple(s), z) for t, s, z in patterns])
    code, _ = run_post("dac1_route_post.py", tmp_path)
    assert code != 0


def test_missing_or_garbled_record_fails(tmp_path):
    print("no record, a record without i(vtopn), a garbled row")
    assert run_post("dac1_route_post.py", tmp_path)[0] != 0
    write_record(tmp_path, drop="i(vtopn)")
    assert run_post("dac1_route_post.py", tmp_path)[0] != 0
    write_record(tmp_path, garble=True)
    assert run_post("dac1_route_post.py", tmp_path)[0] != 0
