# CPU time of a clock cycle
import os
import re
import sys

PERIOD = 390.625e-9
TIMED_CYCLES = 16


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        sys.exit("error: SIGNOFF_DIR is not set")
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    figures = {}
    for name, key in [("transient_s", "Transient analysis time"), ("elapsed_s", "Total elapsed time"),
                      ("iterations", "Transient iterations"), ("accepted", "Accepted timepoints"),
                      ("rejected", "Rejected timepoints"), ("first_run", "first_run")]:
        match = re.search(re.escape(key) + r"[^=]*=\s*([0-9.e+-]+)", log)
        if match is None:
            sys.exit(f"error: no '{key}' in the log")
        figures[name] = float(match.group(1))
    # the timed cycles and the first run that places the decision breakpoints
    cycles = TIMED_CYCLES + figures["first_run"] / PERIOD
    print(f"time points {(figures['accepted'] + figures['rejected']) / cycles:.0f} a cycle, "
          f"iterations {figures['iterations'] / cycles:.0f} a cycle")
    print(f"cycle_s = {figures['transient_s'] / cycles:.4g}")
    print(f"run_s = {figures['elapsed_s']:.4g}")


if __name__ == "__main__":
    main()
