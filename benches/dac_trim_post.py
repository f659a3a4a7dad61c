# dac_trim figures from the unit weights
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.spicedata import read_wrdata  # noqa: E402
from measure.trim import mim_sigma, trim_figures  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"dac_trim: reading {folder}/trim.txt")
    codes, vectors = read_wrdata(os.path.join(folder, "trim.txt"))
    # the n side at code 0 is its mim capacitor alone, since no plate of its trim is selected
    unit_side = float(vectors["cn"][0])
    sigma_unit = mim_sigma(unit_side, float(vectors["ca"][0]), float(vectors["mm"][0]))
    for name, value in trim_figures(codes, vectors["weight"], sigma_unit).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
