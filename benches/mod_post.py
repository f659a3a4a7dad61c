# Whole-modulator figures
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.bitstream import cycle_instants, levels_from_counts, sample_at, stray_edges, thermometer_counts  # noqa: E402
from measure.meancode import mean_code_error  # noqa: E402
from measure.route import logic_bits, modulator_route_check  # noqa: E402
from measure.sinefit import amplitude_error_db, fit_sine  # noqa: E402
from measure.spicedata import analysis_seconds, log_figure, read_wrdata, run_effort  # noqa: E402
from model.loop import IdealLoop  # noqa: E402

PERIOD = 390.625e-9
RESET_CYCLES = 4
INPUT_INSTANT = 188e-9
COUNT_INSTANT = 300e-9
Y1_INSTANT = 378e-9
BITS = [f"v(t{i})" for i in range(6, -1, -1)]
# where a decision may change t[6:0] in a cycle: phi1 rises 2.25 ns in, the latch clock 30 to 50 ns
# after it (row lclk_delay), and the latches drive their lines within 55 ns of it (row t_delay)
DECISION_WINDOW = (30e-9, 60e-9)

DC_SETTLE = 4
DC_AVERAGE = 128
SINE_SETTLE = 4
SINE_CYCLES = 256
SINE_CYCLES_PER_SAMPLE = 20e3 * PERIOD

# mod_sine's record of the selects and unit 6's drive, from the first cycle after reset
SELECT_CYCLES = 24
SELECT_UNIT = 6
SELECT_INSTANT = 300e-9
DRIVE_INSTANT = 370e-9
REFERENCE = 8 / 7


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"error: {name} is not set")
    return value


def run_cycles(time, total):
    """Cycles after reset that the record covers completely."""
    cycles = int((time[-1] - Y1_INSTANT) // PERIOD) + 1 - RESET_CYCLES
    if cycles < total:
        sys.exit(f"error: the record holds {cycles} cycles after reset, {total} needed")
    return total


def bitstream(time, vectors, vdd, count):
    """DAC level and differential y1 of each cycle after reset."""
    counts = thermometer_counts(time, [vectors[name] for name in BITS],
                                cycle_instants(PERIOD, COUNT_INSTANT, RESET_CYCLES, count), vdd)
    y1_instants = cycle_instants(PERIOD, Y1_INSTANT, RESET_CYCLES, count)
    y1 = sample_at(time, vectors["v(xdut.y1p)"], y1_instants) - sample_at(time, vectors["v(xdut.y1n)"], y1_instants)
    return levels_from_counts(counts), y1


def held_code(time, vectors, vdd, count):
    """Edges of t[6:0] outside the decision window in the cycles after reset, with the first cycles that have them."""
    starts = cycle_instants(PERIOD, 0.0, RESET_CYCLES, count)
    stray = stray_edges(time, [vectors[name] for name in BITS], vdd, starts, DECISION_WINDOW, PERIOD)
    for cycle in np.nonzero(stray)[0][:5]:
        print(f"cycle {cycle} after reset: {stray[cycle]} edges of t outside the decision window")
    return int(stray.sum())


def dc_figures(time, vectors, vdd):
    vin = float(environment("SIGNOFF_VIN_DC"))
    count = run_cycles(time, DC_SETTLE + DC_AVERAGE)
    levels, y1 = bitstream(time, vectors, vdd, count)
    error = mean_code_error(levels, vin, DC_SETTLE, DC_AVERAGE)
    print(f"mean output {levels[DC_SETTLE:].mean():+.5f} V for {vin:+.3f} V in")
    return {
        "code_error_pct": abs(error),
        "cycles": DC_AVERAGE,
        "t_stray_edges": held_code(time, vectors, vdd, count),
        "y1_peak_v": float(np.abs(y1[DC_SETTLE:]).max()),
    }


def sine_figures(time, vectors, vdd):
    count = run_cycles(time, SINE_SETTLE + SINE_CYCLES)
    levels, y1 = bitstream(time, vectors, vdd, count)

    # run the ideal loop on the very input samples that the DAC took
    input_instants = cycle_instants(PERIOD, INPUT_INSTANT, RESET_CYCLES, count)
    vin = sample_at(time, vectors["v(inp)"], input_instants) - sample_at(time, vectors["v(inn)"], input_instants)
    _, model_levels, model_y1 = IdealLoop().run(vin)

    window = slice(SINE_SETTLE, SINE_SETTLE + SINE_CYCLES)
    circuit_amplitude, _, _ = fit_sine(levels[window], SINE_CYCLES_PER_SAMPLE)
    model_amplitude, _, _ = fit_sine(model_levels[window], SINE_CYCLES_PER_SAMPLE)
    circuit_rms = np.sqrt(np.mean(y1[window] ** 2))
    model_rms = np.sqrt(np.mean(model_y1[window] ** 2))
    print(f"amplitude {circuit_amplitude:.5f} V on transistors, {model_amplitude:.5f} V in the ideal loop")
    print(f"y1 rms {circuit_rms:.5f} V on transistors, {model_rms:.5f} V in the ideal loop")
    return {
        "amp_err_db": abs(amplitude_error_db(circuit_amplitude, model_amplitude)),
        "cycles": SINE_CYCLES,
        "t_stray_edges": held_code(time, vectors, vdd, count),
        "y1_rms_err_pct": abs(100 * (circuit_rms / model_rms - 1)),
        "amp_dbfs": 20 * np.log10(circuit_amplitude),
        "y1_rms_v": circuit_rms,
        "model_y1_rms_v": model_rms,
    }


def select_figures(path, vdd):
    """Selects and one unit's drive in a window of cycles against the randomizer and butterfly model."""
    print(f"reading {path}")
    time, vectors = read_wrdata(path)
    instants = cycle_instants(PERIOD, SELECT_INSTANT, RESET_CYCLES, SELECT_CYCLES)

    def bits(name):
        return [logic_bits([level], vdd)[0] for level in sample_at(time, vectors[f"v({name})"], instants)]

    thermometer = np.array([bits(f"t{index}") for index in range(7)]).T
    select = np.array([bits(f"sel{index}") for index in range(12)]).T
    late = cycle_instants(PERIOD, DRIVE_INSTANT, RESET_CYCLES, SELECT_CYCLES)
    unit = f"xdut.xdac1.xunit{SELECT_UNIT}"
    drive = sample_at(time, vectors[f"v({unit}.bp)"], late) - sample_at(time, vectors[f"v({unit}.bn)"], late)
    figures = modulator_route_check(thermometer.tolist(), select.tolist(), drive.tolist(), SELECT_UNIT, REFERENCE)
    print(f"selects wrong in {figures['select_errors']} and unit {SELECT_UNIT}'s drive in "
          f"{figures['drive_errors']} of {figures['select_cycles']} cycles after reset")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc", "sine"])
    parser.add_argument("--record", help="wrdata file (default: modulator.txt in $SIGNOFF_DIR)")
    parser.add_argument("--log", help="ngspice log with rusage (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args()

    path = args.record or os.path.join(environment("SIGNOFF_DIR"), "modulator.txt")
    log = args.log or os.path.join(environment("SIGNOFF_DIR"), "run.log")
    cpu = analysis_seconds(log)
    iterations, mosfets = run_effort(log)
    first_run = log_figure(log, "first_run")
    vdd = float(environment("SIGNOFF_VDD"))
    print(f"reading {path}")
    time, vectors = read_wrdata(path)
    if args.bench == "dc":
        figures = dc_figures(time, vectors, vdd)
    else:
        figures = sine_figures(time, vectors, vdd)
        figures.update(select_figures(os.path.join(os.path.dirname(path), "selects.txt"), vdd))
    figures["cpu_s"] = cpu
    figures["cpu_cycle_s"] = cpu * PERIOD / time[-1]

    # effort that does not depend on the machine, the first run that places the window included
    cycles = (time[-1] + first_run) / PERIOD
    figures["iterations"] = iterations
    figures["iterations_cycle"] = iterations / cycles
    figures["mosfet_evaluations_cycle"] = iterations * mosfets / cycles
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
