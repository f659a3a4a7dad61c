# dac1_trim figures from the weights of unit 5 and of the lone unit
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.spicedata import read_wrdata  # noqa: E402
from measure.trim import trim_order  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"dac1_trim: reading {folder}/order.txt")
    codes, vectors = read_wrdata(os.path.join(folder, "order.txt"))
    for code, weight, lone in zip(codes, vectors["weight"], vectors["lone"]):
        print(f"dac1_trim: code {int(code):3d}, dac1 {weight * 1e15:.6f} fF, lone unit {lone * 1e15:.6f} fF")
    for name, value in trim_order(codes, vectors["weight"], vectors["lone"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
