# Power figures of the whole modulator
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.power import average_power  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

PERIOD = 390.625e-9
FIRST_CYCLE = 8
LAST_CYCLE = 24
SUPPLIES = ["i(vdda)", "i(vddd)", "i(vddl)"]


def supply_powers(path, vdd):
    """Mean power of each supply over the measured cycles, in W."""
    time, vectors = read_wrdata(path)
    powers = {}
    for name in SUPPLIES:
        if name not in vectors:
            sys.exit(f"error: {name} is missing from {path}")
        # a source's current flows into its positive terminal, so the drawn current is its negative
        powers[name] = average_power(time, -vectors[name], vdd, FIRST_CYCLE * PERIOD, LAST_CYCLE * PERIOD)
    return powers


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if folder is None or vdd is None:
        sys.exit("error: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    running = supply_powers(os.path.join(folder, "power_running.txt"), float(vdd))
    stopped = supply_powers(os.path.join(folder, "power_stopped.txt"), float(vdd))
    for name in SUPPLIES:
        print(f"{name}: {1e3 * running[name]:.4f} mW clocked, {1e3 * stopped[name]:.4f} mW stopped")

    total = sum(running.values())
    print(f"total_mw = {1e3 * total:.6g}")
    print(f"analog_mw = {1e3 * running['i(vdda)']:.6g}")
    print(f"digital_mw = {1e3 * (running['i(vddd)'] + running['i(vddl)']):.6g}")
    print(f"logic_mw = {1e3 * (total - sum(stopped.values())):.6g}")


if __name__ == "__main__":
    main()
