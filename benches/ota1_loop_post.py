# ota1 loop figures from the injection runs
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.breakloop import double_injection  # noqa: E402
from measure.loopgain import held_gain_db, loop_figures  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402


def loop(vectors, name):
    """Return ratio of one loop from its voltage and current runs."""
    current = vectors[f"{name}_i"]
    return double_injection(vectors[f"{name}_amp"], vectors[f"{name}_net"], current, 1 - current)


def margins(path):
    """Tail, input pair and sink margins above saturation in mV, the worst of each kind."""
    print(f"reading {path}")
    _, values = read_wrdata(path)
    groups = {"tail": ["tail"], "pair": ["pair_a", "pair_b"], "sink": ["sink_a", "sink_b"],
              "cmsink": ["cmsink_a", "cmsink_b"]}
    worst = {}
    for group, names in groups.items():
        levels = []
        for name in names:
            if name not in values or values[name].size != 1 or not np.isfinite(values[name][0]):
                raise ValueError(f"{path}: no single finite value of {name}")
            levels.append(float(values[name][0]))
        worst[group] = min(levels)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    headroom = margins(os.path.join(folder, "ota1_margins.dat"))
    path = os.path.join(folder, "ota1_loop.dat")
    print(f"reading {path}")
    freq, vectors = read_wrdata(path)

    # differential and common-mode loops of both phases
    figures = {}
    for name in ("dm1", "dm2", "cm1", "cm2"):
        figures[name] = loop_figures(freq, loop(vectors, name))
        print(f"{name}: crossover {figures[name]['ugf_hz'] / 1e6:.2f} MHz, margin {figures[name]['pm_deg']:.1f} deg")

    # op-amp gain at the lowest frequency, the smaller of the two loads
    gains = [vectors["gain1"][0], vectors["gain2"][0]]
    for gain in gains:
        if not np.isfinite(gain) or gain.real <= 0:
            raise ValueError(f"ota1 gain {gain} is not a positive real number at {freq[0]} Hz")
    gain_db = min(20 * np.log10(abs(gain)) for gain in gains)

    # op-amp gain with y1 held at the peak, phase 2 at +ypeak and phase 1 at -ypeak
    path = os.path.join(folder, "ota1_peak.dat")
    print(f"reading {path}")
    _, peak = read_wrdata(path)
    states = {}
    for name, sign in (("2p", 1), ("1n", -1)):
        states[f"phase {name[0]}"] = (sign, peak[f"y1_{name}"][0], complex(peak[f"re_{name}"][0], peak[f"im_{name}"][0]))
    gain_peak_db = held_gain_db(peak["peak_target"][0], states)

    print(f"tail_margin_mv = {headroom['tail']:.2f}")
    print(f"pair_margin_mv = {headroom['pair']:.2f}")
    print(f"sink_margin_mv = {min(headroom['sink'], headroom['cmsink']):.2f}")
    print(f"fold_sink_margin_mv = {headroom['sink']:.2f}")
    print(f"cm_sink_margin_mv = {headroom['cmsink']:.2f}")
    print(f"gain_db = {gain_db:.2f}")
    print(f"gain_peak_db = {gain_peak_db:.2f}")
    print(f"pm_deg = {min(figures['dm1']['pm_deg'], figures['dm2']['pm_deg']):.2f}")
    print(f"cm_pm_deg = {min(figures['cm1']['pm_deg'], figures['cm2']['pm_deg']):.2f}")
    print(f"pm_phi1_deg = {figures['dm1']['pm_deg']:.2f}")
    print(f"pm_phi2_deg = {figures['dm2']['pm_deg']:.2f}")
    print(f"ugf_mhz = {figures['dm2']['ugf_hz'] / 1e6:.3f}")
    print(f"ugf_phi1_mhz = {figures['dm1']['ugf_hz'] / 1e6:.3f}")
    print(f"cm_ugf_mhz = {min(figures['cm1']['ugf_hz'], figures['cm2']['ugf_hz']) / 1e6:.3f}")


if __name__ == "__main__":
    main()
