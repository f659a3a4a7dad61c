# ota2 loop figures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.breakloop import double_injection  # noqa: E402
from measure.loopgain import loop_figures  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402


def return_ratio(folder, mode, phase):
    freq, volt = read_wrdata(folder / f"{mode}volt{phase}")
    freq_i, curr = read_wrdata(folder / f"{mode}curr{phase}")
    if freq.size != freq_i.size or not np.allclose(freq, freq_i):
        raise ValueError(f"{mode} phase {phase}: voltage and current runs have different frequencies")
    return freq, double_injection(volt["vota"], volt["vnet"], curr["iota"], curr["inet"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}

    # loop figures of each phase and mode
    for phase in (1, 2):
        for mode in ("dm", "cm"):
            freq, ratio = return_ratio(folder, mode, phase)
            figures[mode, phase] = loop_figures(freq, ratio)
            result = figures[mode, phase]
            print(f"phase {phase} {mode}: {result['gain_db']:.1f} dB, "
                  f"{result['ugf_hz'] / 1e6:.1f} MHz, {result['pm_deg']:.1f} deg", flush=True)

    # open-loop gain at the lowest frequency
    gains = []
    for phase in (1, 2):
        _, data = read_wrdata(folder / f"gain{phase}")
        gains.append(20 * np.log10(abs(data["vout"][0]) / abs(data["vin"][0])))

    # tail headroom at each phase's operating point
    margins = []
    for phase in (1, 2):
        _, data = read_wrdata(folder / f"tail{phase}")
        margins.append(1e3 * (data["vds"][0] - data["vdsat"][0]))
        print(f"phase {phase}: tail vds {data['vds'][0]:.3f} V, vdsat {data['vdsat'][0]:.3f} V, "
              f"ib {1e6 * data['ib'][0]:.2f} uA", flush=True)

    print(f"pm_phi1_deg = {figures['dm', 1]['pm_deg']:.2f}")
    print(f"pm_phi2_deg = {figures['dm', 2]['pm_deg']:.2f}")
    print(f"pm_deg = {min(figures['dm', 1]['pm_deg'], figures['dm', 2]['pm_deg']):.2f}")
    print(f"cm_pm_deg = {min(figures['cm', 1]['pm_deg'], figures['cm', 2]['pm_deg']):.2f}")
    print(f"ugf_mhz = {figures['dm', 2]['ugf_hz'] / 1e6:.2f}")
    print(f"gain_db = {min(gains):.2f}")
    print(f"tail_margin_mv = {min(margins):.2f}")


if __name__ == "__main__":
    main()
