# Tests of the phase edge measurement
import numpy as np
import pytest

from measure.edges import all_edges, crossings, phase_timing

VDD = 1.8
PERIOD = 390.625e-9


def pulse(time, rise, width, edge=1e-9, high=VDD):
    """A trapezoid that rises at rise (50 %) and stays high for width, repeating every period."""
    local = np.mod(time - rise + edge / 2, PERIOD)
    wave = np.clip(local / edge, 0, 1) * high
    fall = width
    wave = np.where(local > fall, np.clip(1 - (local - fall) / edge, 0, 1) * high, wave)
    return wave


def waves_for(bottom=3e-9, lclk=40e-9, swap_p2=False, bottom2=None):
    bottom2 = bottom if bottom2 is None else bottom2
    time = np.arange(0, 400e-9, 0.02e-9)
    p1 = pulse(time, 3e-9, 184e-9)
    p2 = pulse(time, 198e-9, 184e-9)
    waves = {
        "phi1": pulse(time, 2.5e-9, 184e-9),
        "phi2": pulse(time, 197.5e-9, 184e-9),
        "p1": p1,
        "p1b": VDD - p1,
        "p1d": pulse(time, 4e-9, 184e-9 + bottom - 1e-9),
        "p2": p2,
        "p2b": VDD - p2,
        "p2d": pulse(time, 199e-9, 184e-9 + bottom2 - 1e-9),
        "lclk": pulse(time, 2.5e-9 + lclk, 184e-9),
    }
    waves["p1db"] = VDD - waves["p1d"]
    waves["p2db"] = VDD - waves["p2d"]
    if swap_p2:
        waves["p2"], waves["p2b"] = waves["p2b"], waves["p2"]
    return time, waves


def test_crossing_interpolates():
    print("ramp through half supply")
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 0.0, 1.8])
    assert crossings(time, wave, 0.9, True) == pytest.approx([1.5])
    assert crossings(time, wave, 0.9, False).size == 0


def test_known_timing():
    print("phases with 3 ns bottom delay and 40 ns latch delay")
    figures = phase_timing(*waves_for(), VDD)
    assert figures["bottom_delay_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["bottom_rise_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["lclk_delay_ns"] == pytest.approx(40.0, abs=0.05)
    assert figures["lclk_high_ns"] == pytest.approx(184.0, abs=0.05)
    assert figures["gap_min_ns"] == pytest.approx(10.0 - 2.0, abs=0.05)
    assert figures["skew_max_ns"] == pytest.approx(0.0, abs=0.05)
    assert figures["edge_max_ns"] == pytest.approx(0.8, abs=0.05)


def test_delays_double():
    print("bottom delay doubled to 6 ns")
    figures = phase_timing(*waves_for(bottom=6e-9), VDD)
    assert figures["bottom_delay_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures["gap_min_ns"] == pytest.approx(5.0, abs=0.05)


def test_unequal_phases_both_orders():
    print("bottom delays of 3 and 4 ns, in both orders")
    for first, second in ((3e-9, 4e-9), (4e-9, 3e-9)):
        figures = phase_timing(*waves_for(bottom=first, bottom2=second), VDD)
        assert figures["bottom_delay_ns"] == pytest.approx(3.0, abs=0.05)
        assert figures["bottom_delay_max_ns"] == pytest.approx(4.0, abs=0.05)


def test_slow_edge_shows():
    print("p2db with 3 ns edges")
    time, waves = waves_for()
    waves["p2db"] = VDD - pulse(time, 199e-9, 186e-9, edge=3e-9)
    assert phase_timing(time, waves, VDD)["edge_max_ns"] == pytest.approx(2.4, abs=0.05)


def test_swapped_complement_fails_or_shows():
    print("p2 and p2b swapped")
    with pytest.raises(ValueError):
        phase_timing(*waves_for(swap_p2=True), VDD)


def test_missing_net_fails():
    print("lclk missing")
    time, waves = waves_for()
    del waves["lclk"]
    with pytest.raises(ValueError):
        phase_timing(time, waves, VDD)


def test_garbled_wave_fails():
    print("nan in p1")
    time, waves = waves_for()
    waves["p1"][100] = np.nan
    with pytest.raises(ValueError):
        phase_timing(time, waves, VDD)


def test_flat_wave_fails():
    print("lclk never rises")
    time, waves = waves_for()
    waves["lclk"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        phase_timing(time, waves, VDD)


def test_all_edges_of_several_lines_in_time_order():
    time = np.arange(0, 100e-9, 0.1e-9)
    first = np.where((time >= 20e-9) & (time < 60e-9), 1.8, 0.0)
    second = np.where(time >= 40e-9, 1.8, 0.0)
    edges = all_edges(time, [first, second], 0.9)
    assert edges == pytest.approx([20e-9, 40e-9, 60e-9], abs=0.1e-9)
    assert all_edges(time, [second, first], 0.9) == pytest.approx(edges)
    with pytest.raises(ValueError):
        all_edges(time, [], 0.9)
