# CPU time of a clock cycle
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.spicedata import log_figure, run_effort  # noqa: E402

PERIOD = 390.625e-9
TIMED_CYCLES = 16


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        sys.exit("error: SIGNOFF_DIR is not set")
    log = os.path.join(folder, "run.log")
    try:
        figures = {name: log_figure(log, key) for name, key in [
            ("transient_s", "Transient analysis time"), ("elapsed_s", "Total elapsed time (seconds)"),
            ("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"), ("first_run", "first_run")]}
        iterations, mosfets = run_effort(log)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")

    # the timed cycles and the first run that places the decision breakpoints
    cycles = TIMED_CYCLES + figures["first_run"] / PERIOD
    print(f"time points {(figures['accepted'] + figures['rejected']) / cycles:.0f} a cycle")
    print(f"iterations_cycle = {iterations / cycles:.6g}")
    print(f"mosfet_evaluations_cycle = {iterations * mosfets / cycles:.6g}")
    print(f"cycle_s = {figures['transient_s'] / cycles:.4g}")
    print(f"run_s = {figures['elapsed_s']:.4g}")


if __name__ == "__main__":
    main()
