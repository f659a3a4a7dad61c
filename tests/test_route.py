# Tests of the dac1 routing check
import pytest

import itertools

from measure.route import PATTERNS, check_patterns, logic_bits, modulator_route_check, route_check, unit_drive
from model.randomizer import butterfly, thermometer_lines

REFERENCE = 8 / 7
UNIT = 250e-15


def test_pass_through():
    print("sel = 0 keeps line j on unit j")
    assert unit_drive([1, 1, 1, 0, 0, 0, 0], [0] * 12) == [1, 1, 1, -1, -1, -1, -1, 0]


def test_first_stage_first_cell():
    print("sel0 swaps lines 0 and 1")
    select = [1] + [0] * 11
    assert unit_drive([1, 0, 0, 0, 0, 0, 0], select) == [-1, 1, -1, -1, -1, -1, -1, 0]


def test_cell_numbering_of_the_last_stage():
    print("sel11 swaps lines 3 and 7 in stage 2, sel8 swaps 0 and 4")
    assert unit_drive([0, 0, 0, 1, 0, 0, 0], [0] * 11 + [1]) == [-1, -1, -1, 0, -1, -1, -1, 1]
    assert unit_drive([1, 0, 0, 0, 0, 0, 0], [0] * 8 + [1, 0, 0, 0]) == [-1, -1, -1, -1, 1, -1, -1, 0]


def test_stage_order():
    print("stage 0 acts before stage 1: sel3 then sel6 takes the null line to unit 4")
    select = [0] * 12
    select[3] = 1
    select[6] = 1
    assert unit_drive([0] * 7, select).index(0) == 4


def test_all_swaps_reverse_the_lines():
    print("every cell swapping reverses the index")
    assert unit_drive([1, 0, 1, 1, 0, 0, 1], [1] * 12) == [0, 1, -1, -1, 1, 1, -1, 1]


def cycle_for(thermometer, select, vin=0.4, unit=UNIT):
    states = unit_drive(thermometer, select)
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


# patterns of the first landing, which the review showed to miss eight select faults
FIRST_LANDING = [
    ((1, 1, 1, 0, 0, 0, 0), (0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0)),
    ((1, 0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0)),
    ((1, 1, 1, 1, 1, 1, 0), (1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1)),
    ((1, 0, 1, 0, 1, 0, 1), (0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0)),
    ((0, 1, 1, 0, 0, 1, 1), (0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1)),
    ((0, 1, 0, 1, 1, 0, 0), (0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1)),
    ((1, 1, 1, 1, 1, 1, 1), (0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0)),
    ((0, 0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 1, 1, 1, 1, 1, 0, 1, 0)),
]


def select_faults():
    """Each select stuck at 0 and at 1, and each two selects swapped: 24 and 66 faults."""
    faults = [("stuck", index, level) for index in range(12) for level in (0, 1)]
    faults += [("swap", first, second) for first, second in itertools.combinations(range(12), 2)]
    return faults


def faulty(select, fault):
    select = list(select)
    kind, first, second = fault
    if kind == "stuck":
        select[first] = second
    else:
        select[first], select[second] = select[second], select[first]
    return select


def missed(patterns):
    return [fault for fault in select_faults()
            if all(unit_drive(thermometer, faulty(select, fault)) == unit_drive(thermometer, select)
                   for thermometer, select, *_ in patterns)]


def test_fault_list():
    print("24 stuck selects and 66 swapped pairs")
    faults = select_faults()
    assert len(faults) == 90
    assert len(set(faults)) == 90


def test_patterns_catch_every_select_fault():
    print(f"{len(PATTERNS)} patterns against every stuck and swapped select")
    assert missed(PATTERNS) == []


def test_first_landing_patterns_miss_the_reviewed_faults():
    print("the first landing's eight patterns")
    assert missed(FIRST_LANDING) == [
        ("stuck", 1, 0), ("stuck", 4, 0), ("stuck", 5, 0), ("stuck", 10, 0),
        ("swap", 4, 5), ("swap", 4, 6), ("swap", 5, 7), ("swap", 8, 10),
    ]


def test_every_cell_sees_unequal_lines_at_both_select_levels():
    print("lines entering each cell, select at 0 and at 1")
    seen = set()
    for thermometer, select, _ in PATTERNS:
        word = sum(bit << index for index, bit in enumerate(select))
        for stage in range(3):
            # lines after the stages before this one
            lines = butterfly(thermometer_lines(list(thermometer)), word & ((1 << 4 * stage) - 1))
            stride = 1 << stage
            pairs = [(line, line + stride) for line in range(8) if not line & stride]
            for cell, (first, second) in enumerate(pairs):
                if lines[first] != lines[second]:
                    seen.add((4 * stage + cell, select[4 * stage + cell]))
    assert seen == {(index, level) for index in range(12) for level in (0, 1)}


def test_patterns_are_few_and_have_one_zero_cycle():
    print("four patterns, the last with zero")
    assert len(PATTERNS) == 4
    assert [zero for _, _, zero in PATTERNS] == [0, 0, 0, 1]
    assert len({sum(unit_drive(thermometer, select)) for thermometer, select, _ in PATTERNS}) == 4


def measured(patterns):
    return [{"thermometer": list(thermometer), "select": list(select), "zero": zero}
            for thermometer, select, zero in patterns]


def test_check_patterns_accepts_the_applied_patterns():
    print("cycles carry the patterns")
    check_patterns(measured(PATTERNS))


def test_check_patterns_fails_on_a_short_or_long_record():
    print("three and five cycles")
    with pytest.raises(ValueError):
        check_patterns(measured(PATTERNS[:3]))
    with pytest.raises(ValueError):
        check_patterns(measured(PATTERNS + PATTERNS[:1]))


def test_check_patterns_fails_on_a_wrong_select_or_zero():
    print("sel7 flipped in cycle 2, zero missing in cycle 4")
    cycles = measured(PATTERNS)
    cycles[1]["select"][7] ^= 1
    with pytest.raises(ValueError):
        check_patterns(cycles)
    cycles = measured(PATTERNS)
    cycles[3]["zero"] = 0
    with pytest.raises(ValueError):
        check_patterns(cycles)


def test_every_thermometer_bit_takes_both_levels():
    print("t0..t6 at 0 and at 1")
    for bit in range(7):
        assert {thermometer[bit] for thermometer, _, _ in PATTERNS} == {0, 1}


def model_window(cycles=24, seed=None, feedback=None):
    """Selects of the randomizer in mode on from reset, with its seed or constant replaced if given."""
    from model import randomizer as model

    state = model.SEED if seed is None else seed
    constant = model.FEEDBACK if feedback is None else feedback
    words = []
    for _ in range(cycles):
        carry = state >> 23 & 1
        state = (state << 1) & model.MASK
        state ^= constant if carry else 0
        words.append(sum((state >> (2 * k + 1) & 1) << k for k in range(12)))
    return words


def window_for(words, unit=6):
    thermometers = [[1] * (3 + cycle % 3) + [0] * (4 - cycle % 3) for cycle in range(len(words))]
    selects = [[word >> index & 1 for index in range(12)] for word in words]
    drives = [REFERENCE * unit_drive(t, s)[unit] for t, s in zip(thermometers, selects)]
    return thermometers, selects, drives


def test_modulator_route_check_matches_the_model():
    print("24 cycles of the model's own selects")
    figures = modulator_route_check(*window_for(model_window()), 6, REFERENCE)
    assert figures == {"select_errors": 0, "drive_errors": 0, "select_cycles": 24}


def test_modulator_route_check_sees_a_wrong_seed_or_constant():
    print("seed 5A3C97 and constant 1D872A")
    assert modulator_route_check(*window_for(model_window(seed=0x5A3C97)), 6, REFERENCE)["select_errors"] > 0
    assert modulator_route_check(*window_for(model_window(feedback=0x1D872A)), 6, REFERENCE)["select_errors"] > 0


def test_modulator_route_check_sees_a_drive_at_the_null_level():
    print("unit 6 at half the reference in cycle 3")
    thermometers, selects, drives = window_for(model_window())
    drives[3] = 0.5 * REFERENCE if drives[3] <= 0 else -0.5 * REFERENCE
    assert modulator_route_check(thermometers, selects, drives, 6, REFERENCE)["drive_errors"] == 1


def test_modulator_route_check_fails_on_garbled_cycles():
    print("eleven selects, a nan drive, one drive short")
    thermometers, selects, drives = window_for(model_window())
    with pytest.raises(ValueError):
        modulator_route_check(thermometers, [s[:11] for s in selects], drives, 6, REFERENCE)
    with pytest.raises(ValueError):
        modulator_route_check(thermometers, selects, drives[:3] + [float("nan")] + drives[4:], 6, REFERENCE)
    with pytest.raises(ValueError):
        modulator_route_check(thermometers, selects, drives[:-1], 6, REFERENCE)
