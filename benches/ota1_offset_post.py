# ota1 offset figures
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spicedata import read_wrdata  # noqa: E402

HOLD_LIMIT_MV = 1.0


def operating_point(path):
    """Offset and held y1 in mV from the bench's single operating point."""
    print(f"reading {path}")
    _, vectors = read_wrdata(path)
    values = {}
    for name in ("offset", "y1_held"):
        if name not in vectors or vectors[name].size != 1:
            raise ValueError(f"{path}: no single value of {name}")
        value = float(vectors[name][0])
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value}")
        values[name] = value
    return values["offset"], values["y1_held"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        offset, y1_held = operating_point(os.path.join(folder, "ota1_offset.dat"))
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")

    # the servo must have held y1, or the offset is not ota1's alone
    print(f"servo holds y1 at {y1_held * 1e3:.3f} uV with {offset:+.4f} mV at ota1's inputs")
    if abs(y1_held) > HOLD_LIMIT_MV:
        sys.exit(f"error: y1 is {y1_held:.3f} mV, over the {HOLD_LIMIT_MV} mV that the servo must hold")

    print(f"offset_mv = {offset:.6g}")
    print(f"abs_offset_mv = {abs(offset):.6g}")
    print(f"y1_held_mv = {y1_held:.6g}")


if __name__ == "__main__":
    main()
