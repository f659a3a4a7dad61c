import numpy as np
import pytest

from measure.noise import band_rms, instance_density, ktc_rms, read_raw, root_sum_square


def test_white_known_answer():
    # 1 uV/sqrt(Hz) over 20 Hz to 20 kHz is sqrt(19980) uV, 141 uV
    freq = np.logspace(1, 9, 81)
    assert band_rms(freq, np.full(freq.size, 1e-6), 20, 20e3) == pytest.approx(141.35e-6, rel=1e-4)


def test_flicker_known_answer():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/f in power: sqrt(ln(1000)) uV over 20 Hz to 20 kHz
    freq = np.logspace(0, 6, 61)
    density = 1e-6 / np.sqrt(freq)
    assert band_rms(freq, density, 20, 20e3) == pytest.approx(np.sqrt(np.log(1000)) * 1e-6, rel=1e-4)


def test_whole_record_and_band_edges():
    # a single pole at 1 MHz: whole record near sqrt(pi/2 * 1 MHz) times the density
    freq = np.logspace(0, 11, 2201)
    density = 10e-9 / np.sqrt(1 + (freq / 1e6) ** 2)
    assert band_rms(freq, density) == pytest.approx(10e-9 * np.sqrt(np.pi / 2 * 1e6), rel=2e-3)
    with pytest.raises(ValueError):
        band_rms(freq, density, 0.1, 20e3)


def test_ktc_known_answer():
    # 2 pF at 85 C and OSR 64: 12.4 uV; colder and bigger capacitors give less
    assert ktc_rms(2e-12, 85, 64) == pytest.approx(12.42e-6, rel=2e-3)
    assert ktc_rms(2e-12, 27, 64) < ktc_rms(2e-12, 85, 64)
    assert ktc_rms(4e-12, 85, 64) == pytest.approx(ktc_rms(2e-12, 85, 64) / np.sqrt(2))
    with pytest.raises(ValueError):
        ktc_rms(-2e-12, 85, 64)


def test_root_sum_square():
    assert root_sum_square(3, 4) == pytest.approx(5)
    assert root_sum_square(4, 3) == pytest.approx(5)
    with pytest.raises(ValueError):
        root_sum_square(3, np.nan)


def test_instance_density_and_raw(tmp_path):
    # two devices inside xdut, one outside; a rawfile written as ngspice does
    names = ["frequency", "inoise_spectrum", "onoise.m.xdut.xa.msky130_fd_pr__nfet_01v8",
             "onoise.m.xdut.xa.msky130_fd_pr__nfet_01v8.id", "onoise_r.xdut.xr.rbody",
             "onoise_r.xdut.xr.rbody_thermal", "onoise.m.xother.msky130_fd_pr__pfet_01v8", "onoise_spectrum"]
    rows = [[1e3, 1, 3e-9, 3e-9, 4e-9, 4e-9, 7e-9, 9e-9], [1e4, 1, 3e-9, 3e-9, 4e-9, 4e-9, 7e-9, 9e-9]]
    text = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    text += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    text.append("Values:")
    for point, row in enumerate(rows):
        text.append(f" {point}\t{row[0]}")
        text += [f"\t{value}" for value in row[1:]]
    path = tmp_path / "noise.raw"
    path.write_text("\n".join(text) + "\n")
    vectors = read_raw(path)
    assert instance_density(vectors, "xdut") == pytest.approx([5e-9, 5e-9])
    with pytest.raises(ValueError):
        instance_density(vectors, "xmissing")

    # a truncated file fails
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(ValueError):
        read_raw(path)


def test_garbled_density():
    freq = np.logspace(1, 5, 41)
    density = np.full(freq.size, 1e-6)
    density[3] = np.nan
    with pytest.raises(ValueError):
        band_rms(freq, density, 20, 20e3)
    with pytest.raises(ValueError):
        band_rms(freq[::-1], np.full(freq.size, 1e-6), 20, 20e3)
