# CPU time of a clock cycle
import os
import re
import sys

PERIOD = 390.625e-9
# the 16 timed cycles and the 620 ns run that places the decision breakpoints
CYCLES = 16 + 620e-9 / PERIOD


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        sys.exit("error: SIGNOFF_DIR is not set")
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    figures = {}
    for name, key in [("transient_s", "Transient analysis time"), ("elapsed_s", "Total elapsed time"),
                      ("iterations", "Transient iterations"), ("accepted", "Accepted timepoints"),
                      ("rejected", "Rejected timepoints")]:
        match = re.search(re.escape(key) + r"[^=]*=\s*([0-9.e+-]+)", log)
        if match is None:
            sys.exit(f"error: no '{key}' in the log")
        figures[name] = float(match.group(1))
    print(f"time points {(figures['accepted'] + figures['rejected']) / CYCLES:.0f} a cycle, "
          f"iterations {figures['iterations'] / CYCLES:.0f} a cycle")
    print(f"cycle_s = {figures['transient_s'] / CYCLES:.4g}")
    print(f"run_s = {figures['elapsed_s']:.4g}")


if __name__ == "__main__":
    main()
