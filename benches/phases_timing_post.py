# phases_timing figures from the bench waveforms
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.edges import phase_timing  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    print(f"phases_timing: reading {folder}/phases.txt")
    time, vectors = read_wrdata(os.path.join(folder, "phases.txt"))
    waves = {name[2:-1]: values for name, values in vectors.items() if name.startswith("v(")}
    vdd = float(waves.pop("vddd").mean())
    for name, value in phase_timing(time, waves, vdd).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
