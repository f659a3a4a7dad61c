# Tests of the dac1 routing check
import pytest

from measure.route import butterfly, logic_bits, route_check

REFERENCE = 8 / 7
UNIT = 250e-15


def test_pass_through():
    print("sel = 0 keeps line j on unit j")
    assert butterfly([1, 1, 1, 0, 0, 0, 0], [0] * 12) == [1, 1, 1, -1, -1, -1, -1, 0]


def test_first_stage_first_cell():
    print("sel0 swaps lines 0 and 1")
    select = [1] + [0] * 11
    assert butterfly([1, 0, 0, 0, 0, 0, 0], select) == [-1, 1, -1, -1, -1, -1, -1, 0]


def test_cell_numbering_of_the_last_stage():
    print("sel11 swaps lines 3 and 7 in stage 2, sel8 swaps 0 and 4")
    assert butterfly([0, 0, 0, 1, 0, 0, 0], [0] * 11 + [1]) == [-1, -1, -1, 0, -1, -1, -1, 1]
    assert butterfly([1, 0, 0, 0, 0, 0, 0], [0] * 8 + [1, 0, 0, 0]) == [-1, -1, -1, -1, 1, -1, -1, 0]


def test_stage_order():
    print("stage 0 acts before stage 1: sel3 then sel6 takes the null line to unit 4")
    select = [0] * 12
    select[3] = 1
    select[6] = 1
    assert butterfly([0] * 7, select).index(0) == 4


def test_all_swaps_reverse_the_lines():
    print("every cell swapping reverses the index")
    assert butterfly([1, 0, 1, 1, 0, 0, 1], [1] * 12) == [0, 1, -1, -1, 1, 1, -1, 1]


def cycle_for(thermometer, select, vin=0.4, unit=UNIT):
    states = butterfly(thermometer, select)
    expected = REFERENCE * sum(states) - 8 * vin
    return {
        "thermometer": thermometer,
        "select": select,
        "sampled": [vin] * 8,
        "plates": [REFERENCE * state for state in states],
        "reference": REFERENCE,
        "input": vin,
        "charge": unit * expected,
    }


def good_cycles():
    return [
        cycle_for([1, 1, 1, 0, 0, 0, 0], [0] * 12),
        cycle_for([1, 0, 0, 0, 0, 0, 0], [1] + [0] * 11),
        cycle_for([1, 1, 1, 1, 1, 1, 0], [1] * 12),
        cycle_for([1, 0, 1, 0, 1, 0, 1], [0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0]),
        cycle_for([0, 0, 0, 0, 0, 0, 0], [1, 1, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1], vin=0.0),
    ]


def test_good_cycles_pass():
    print("correct plates and charges")
    figures = route_check(good_cycles())
    assert figures["route_errors"] == 0
    assert figures["cu_ff"] == pytest.approx(250.0)
    assert figures["sum_residual_steps"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_units_are_errors():
    print("units 0 and 3 swapped in one cycle")
    cycles = good_cycles()
    plates = cycles[0]["plates"]
    plates[0], plates[3] = plates[3], plates[0]
    assert route_check(cycles)["route_errors"] == 2


def test_unit_that_ignored_zero_is_an_error():
    print("unit 5 sampled the input in a zero cycle")
    cycles = good_cycles()
    cycles[4]["sampled"][5] = 0.4
    cycles[4]["charge"] -= UNIT * 0.4
    assert route_check(cycles)["route_errors"] == 1


def test_wrong_sum_is_an_error():
    print("one cycle moves a unit step too much charge")
    cycles = good_cycles()
    cycles[1]["charge"] += UNIT * REFERENCE
    assert route_check(cycles)["route_errors"] >= 1


def test_flipped_charge_sign_fails_every_cycle():
    print("charge of the wrong sign")
    cycles = good_cycles()
    for cycle in cycles:
        cycle["charge"] = -cycle["charge"]
    assert route_check(cycles)["route_errors"] >= len(cycles)


def test_halved_unit_shows():
    print("unit capacitance halved")
    cycles = [cycle_for(c["thermometer"], c["select"], vin=c["input"], unit=UNIT / 2) for c in good_cycles()]
    assert route_check(cycles)["cu_ff"] == pytest.approx(125.0)


def test_too_few_cycles_fail():
    print("two cycles only")
    with pytest.raises(ValueError):
        route_check(good_cycles()[:2])


def test_garbled_plates_fail():
    print("seven plates")
    cycles = good_cycles()
    cycles[2]["plates"] = cycles[2]["plates"][:7]
    with pytest.raises(ValueError):
        route_check(cycles)


def test_logic_levels():
    print("logic levels from voltages")
    assert logic_bits([0.05, 1.75], 1.8) == [0, 1]
    with pytest.raises(ValueError):
        logic_bits([0.9], 1.8)
