# Input-referred noise of the first integrator
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.noise import band_rms, instance_density, ktc_rms, read_raw, root_sum_square  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

OSR = 64
BAND = (20.0, 20e3)

# top plates far beyond Cs1 mean a wrong measurement, not a parasitic
TOP_GAIN_MAX = 1.5


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise RuntimeError("SIGNOFF_TEMP is not set, the kT/C term needs the corner's temperature")
    temp_c = float(temp)

    # Cs1 from the sampling phase, the top plates' whole capacitance from the integrating phase
    _, cs = read_wrdata(os.path.join(folder, "noise_cs.dat"))
    cs1 = 0.5 * (cs["cs_p"][0] + cs["cs_n"][0])
    _, top_c = read_wrdata(os.path.join(folder, "noise_ctop.dat"))
    ctop = 0.5 * (top_c["ctop_p"][0] + top_c["ctop_n"][0])
    top_gain = ctop / cs1
    if not 1 <= top_gain < TOP_GAIN_MAX:
        raise ValueError(f"top plates of {ctop * 1e12:.4g} pF against Cs1 of {cs1 * 1e12:.4g} pF")

    # in-band: ota1's own devices referred to the series source, then to the input by Ctop/Cs1
    print("reading noise_out.raw")
    out = read_raw(os.path.join(folder, "noise_out.raw"))
    freq = out["frequency"]
    gain = out["onoise_spectrum"] / out["inoise_spectrum"]
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError("no gain from the series source to the output")
    inband = top_gain * band_rms(freq, instance_density(out, "xdut") / gain, *BAND)

    # wideband: ota1's noise at the top plates over the whole record, sampled once a cycle
    print("reading noise_top.raw")
    top = read_raw(os.path.join(folder, "noise_top.raw"))
    wideband = top_gain * band_rms(top["frequency"], instance_density(top, "xdut")) / np.sqrt(OSR)

    # the poly resistors must make noise, or the figures above are low
    resistors = [values for name, values in top.items()
                 if name.startswith("onoise_r.xdut.") and name.endswith(".rbody")]
    if not resistors or not np.any(np.sum(resistors, axis=0) > 0):
        raise ValueError("ota1's poly resistors show no noise in .noise")
    resistor_share = top_gain * band_rms(top["frequency"], np.sum(resistors, axis=0)) / np.sqrt(OSR)

    # kT/C of both phases, sampled on the whole top-plate capacitance and referred by Cs1
    ktc = ktc_rms(cs1, temp_c, OSR) * np.sqrt(top_gain)

    print(f"vin_uvrms = {root_sum_square(ktc, inband, wideband) * 1e6:.3f}")
    print(f"ktc_uvrms = {ktc * 1e6:.3f}")
    print(f"inband_uvrms = {inband * 1e6:.3f}")
    print(f"wideband_uvrms = {wideband * 1e6:.3f}")
    print(f"cs1_pf = {cs1 * 1e12:.4f}")
    print(f"ctop_pf = {ctop * 1e12:.4f}")
    print(f"top_gain = {top_gain:.5f}")
    print(f"resistor_wideband_uvrms = {resistor_share * 1e6:.3f}")


if __name__ == "__main__":
    main()
