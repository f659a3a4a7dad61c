# Butterfly routing check of dac1
import numpy as np

from model.randomizer import MODE_ON, Randomizer, butterfly, thermometer_lines

LINES = 8
SELECTS = 12

# Thermometer bits t0..t6, selects sel0..sel11 and the zero input of each cycle of dac1_route.
# Every butterfly cell sees two unequal lines once with its select at 0 and once at 1, and every
# select takes its own sequence of levels, so any select stuck at 0 or 1 and any two selects
# swapped change some unit's line. Four is the least that allows it, because twelve selects need
# twelve different sequences that are neither all 0 nor all 1. Every thermometer bit takes both
# levels too.
PATTERNS = [
    ((0, 1, 1, 1, 0, 1, 1), (0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1), 0),
    ((0, 1, 0, 1, 1, 0, 0), (1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 0), 0),
    ((1, 0, 1, 0, 0, 0, 0), (1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0), 0),
    ((0, 1, 0, 1, 0, 1, 1), (1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0), 1),
]


def unit_drive(thermometer, select):
    """Line state of each unit, +1 on p, -1 on n, 0 on the null line, from the model's butterfly.

    thermometer holds t0..t6 and select sel0..sel11, as 0 or 1.
    """
    if len(thermometer) != LINES - 1 or len(select) != SELECTS:
        raise ValueError("need seven thermometer bits and twelve select bits")
    if any(bit not in (0, 1) for bit in list(thermometer) + list(select)):
        raise ValueError("bits must be 0 or 1")
    word = sum(bit << index for index, bit in enumerate(select))
    return butterfly(thermometer_lines(list(thermometer)), word)


def logic_bits(levels, vdd):
    """Logic bits from node voltages; a level between 30 % and 70 % of vdd fails."""
    bits = []
    for level in levels:
        if level > 0.7 * vdd:
            bits.append(1)
        elif level < 0.3 * vdd:
            bits.append(0)
        else:
            raise ValueError(f"logic level {level:.3f} V is neither 0 nor 1")
    return bits


def check_patterns(cycles, patterns=PATTERNS):
    """Fail unless the cycles carry exactly the patterns, in order."""
    if len(cycles) < len(patterns):
        raise ValueError(f"{len(cycles)} cycles measured, {len(patterns)} patterns applied")
    if len(cycles) > len(patterns):
        raise ValueError(f"{len(cycles)} cycles measured, only {len(patterns)} patterns applied")
    for index, (cycle, (thermometer, select, zero)) in enumerate(zip(cycles, patterns)):
        seen = (tuple(cycle["thermometer"]), tuple(cycle["select"]), int(cycle["zero"]))
        if seen != (tuple(thermometer), tuple(select), zero):
            raise ValueError(f"cycle {index + 1} carries {seen}, not its pattern")


def route_check(cycles, tolerance=0.1, sum_tolerance=0.25):
    """Count routing and sum errors over clock cycles.

    Each cycle is a dict with thermometer and select (bits), sampled and
    plates (per unit the difference of its bottom plates, p side less n side,
    at the end of phase 1 and of phase 2, in V), input (the difference that
    the units should sample, V), reference (refp - refn, V) and charge (charge
    into the held top plates in phase 2, topp less topn, C). A unit is an
    error when it sampled another input than the cycle's, or when its plates
    do not show the line that the butterfly gives it; both are judged in
    tolerance of the reference. The charges are fitted with one unit
    capacitance, and a cycle whose charge misses the fit by more than
    sum_tolerance of one unit step is an error too.
    """
    if len(cycles) < 3:
        raise ValueError("the sum check needs at least three cycles")
    errors = 0
    expected_sums = []
    charges = []
    steps = []
    for cycle in cycles:
        states = unit_drive(cycle["thermometer"], cycle["select"])
        plates = np.asarray(cycle["plates"], dtype=float)
        sampled = np.asarray(cycle["sampled"], dtype=float)
        reference = float(cycle["reference"])
        if plates.size != LINES or sampled.size != LINES or not reference > 0:
            raise ValueError("each cycle needs eight plate differences per phase and a positive reference")
        if not (np.all(np.isfinite(plates)) and np.all(np.isfinite(sampled))):
            raise ValueError("plate differences hold nan or inf")
        wrong_line = np.abs(plates / reference - np.asarray(states)) > tolerance
        wrong_input = np.abs(sampled - float(cycle["input"])) / reference > tolerance
        errors += int(np.sum(wrong_line | wrong_input))
        expected_sums.append(reference * sum(states) - float(np.sum(sampled)))
        charges.append(float(cycle["charge"]))
        steps.append(reference)
    expected_sums = np.asarray(expected_sums)
    charges = np.asarray(charges)
    if not np.all(np.isfinite(charges)):
        raise ValueError("charge holds nan or inf")
    if np.sum(expected_sums**2) == 0:
        raise ValueError("the cycles give no charge to fit")

    # one capacitance for all cycles, then each cycle against it
    unit = float(np.sum(charges * expected_sums) / np.sum(expected_sums**2))
    if unit <= 0:
        return {"route_errors": errors + len(cycles), "cu_ff": unit * 1e15, "sum_residual_steps": float("inf")}
    residual = np.abs(charges - unit * expected_sums) / (unit * np.asarray(steps))
    errors += int(np.sum(residual > sum_tolerance))
    return {
        "route_errors": errors,
        "cu_ff": unit * 1e15,
        "sum_residual_steps": float(residual.max()),
    }


def modulator_route_check(thermometers, selects, drives, unit, reference, tolerance=0.25):
    """Selects and one unit's drive of a whole-modulator run against the model.

    Cycle 0 is the first cycle after reset. thermometers and selects hold
    t0..t6 and sel0..sel11 of each cycle as bits, drives the unit's bottom
    plates late in phase 2 (p side less n side, V). The model is the
    randomizer in mode on from reset, and its butterfly routes the run's own
    thermometer bits; a drive more than tolerance of the reference from the
    model's line is an error.
    """
    if not len(thermometers) == len(selects) == len(drives) or not thermometers:
        raise ValueError("thermometer bits, selects and drives differ in number of cycles")
    if not 0 <= unit < LINES or not reference > 0:
        raise ValueError("need a unit from 0 to 7 and a positive reference")
    randomizer = Randomizer()
    select_errors = 0
    drive_errors = 0
    for thermometer, select, drive in zip(thermometers, selects, drives):
        if len(select) != SELECTS or any(bit not in (0, 1) for bit in select):
            raise ValueError("each cycle needs twelve select bits")
        if not np.isfinite(drive):
            raise ValueError("drive holds nan or inf")
        randomizer.clock(MODE_ON)
        word = randomizer.select(MODE_ON)
        select_errors += int(list(select) != [word >> index & 1 for index in range(SELECTS)])
        state = butterfly(thermometer_lines(list(thermometer)), word)[unit]
        drive_errors += int(abs(drive / reference - state) > tolerance)
    return {"select_errors": select_errors, "drive_errors": drive_errors, "select_cycles": len(selects)}
