# Plot of the modulator's code and spectrum
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.bitstream import cycle_instants, levels_from_counts, thermometer_counts  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

PERIOD = 390.625e-9
RESET_CYCLES = 4
COUNT_INSTANT = 300e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    # read the bitstream, one level a cycle after reset
    time, vectors = read_wrdata(args.record)
    cycles = int((time[-1] - COUNT_INSTANT) // PERIOD) + 1 - RESET_CYCLES
    bits = [vectors[f"v(t{i})"] for i in range(6, -1, -1)]
    counts = thermometer_counts(time, bits, cycle_instants(PERIOD, COUNT_INSTANT, RESET_CYCLES, cycles), args.vdd)
    levels = levels_from_counts(counts)
    print(f"{cycles} cycles read from {args.record}")

    # spectrum of the last 256 cycles, Hann window, in dB of full scale
    record = levels[-256:]
    window = np.hanning(record.size)
    spectrum = np.abs(np.fft.rfft(record * window)) / (window.sum() / 2)
    freq = np.fft.rfftfreq(record.size, PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5))
    top.step(np.arange(levels.size), levels, where="post", linewidth=0.8)
    top.set_xlabel("cycle after reset")
    top.set_ylabel("DAC level (V)")
    bottom.semilogx(freq[1:] / 1e3, 20 * np.log10(spectrum[1:] + 1e-9), linewidth=0.8)
    bottom.set_xlabel("frequency (kHz)")
    bottom.set_ylabel("dBFS")
    bottom.set_ylim(-100, 5)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
