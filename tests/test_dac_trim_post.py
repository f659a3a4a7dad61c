# Tests of the dac_trim post script on synthetic records
import math

import pytest

from tests.postscript import run_post

CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 255]
SIDE = 242e-15
AREA_CAP = 2e-15
MISMATCH = 4.7e-3
LSB = 5e-18


def write_record(folder, bits=None, scale=1.0, drop=None, garble=False):
    """A trim.txt as the deck writes it: code, weight, n side, kit area capacitance and mismatch."""
    bits = [LSB * 2**bit for bit in range(8)] if bits is None else bits
    names = ["weight", "cn", "ca", "mm"]
    if drop:
        names.remove(drop)
    lines = [" code " + " ".join(names)]
    for code in CODES:
        trim = sum(value for bit, value in enumerate(bits) if code >> bit & 1)
        row = {"weight": scale * (2 * SIDE + trim), "cn": SIDE + trim / 2, "ca": AREA_CAP, "mm": MISMATCH}
        text = f"{code:.12e} " + " ".join(f"{row[name]:.12e}" for name in names)
        if garble and code == 16:
            text = text.replace("e-13", "e-1x")
        lines.append(text)
    with open(folder / "trim.txt", "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_known_span_and_sigma(tmp_path):
    print("5 aF steps on a 242 fF side, 121 um2 of mim")
    write_record(tmp_path)
    code, figures = run_post("dac_trim_post.py", tmp_path)
    assert code == 0
    sigma = MISMATCH / 11 * SIDE
    assert figures["sigma_unit_ff"] == pytest.approx(sigma * 1e15, rel=1e-4)
    assert figures["span_ff"] == pytest.approx(1.275, rel=1e-4)
    assert figures["lsb_ff"] == pytest.approx(0.005, rel=1e-4)
    assert figures["span_sigma"] == pytest.approx(255 * LSB / (math.sqrt(2) * sigma), rel=1e-4)
    assert figures["span_sigma"] == pytest.approx(8.719, abs=0.001)
    assert figures["bit_errors"] == 0
    assert figures["bit7_af"] == pytest.approx(640.0, rel=1e-4)


def test_doubled_weight_doubles_the_span(tmp_path):
    print("every weight twice as large, the n side as before")
    write_record(tmp_path, scale=2.0)
    code, figures = run_post("dac_trim_post.py", tmp_path)
    assert code == 0
    assert figures["span_sigma"] == pytest.approx(2 * 8.719, abs=0.002)


# bits 0 and 3 swapped also leave bits 1 and 2 under the heavy bit 0
@pytest.mark.parametrize("pair, errors", [((6, 7), 2), ((0, 3), 4)])
def test_swapped_bits_are_errors(tmp_path, pair, errors):
    print(f"bits {pair[0]} and {pair[1]} swapped")
    bits = [LSB * 2**bit for bit in range(8)]
    bits[pair[0]], bits[pair[1]] = bits[pair[1]], bits[pair[0]]
    write_record(tmp_path, bits=bits)
    code, figures = run_post("dac_trim_post.py", tmp_path)
    assert code == 0
    assert figures["bit_errors"] == errors


def test_missing_or_garbled_record_fails(tmp_path):
    print("no record, a record without cn, a garbled row")
    assert run_post("dac_trim_post.py", tmp_path)[0] != 0
    write_record(tmp_path, drop="cn")
    assert run_post("dac_trim_post.py", tmp_path)[0] != 0
    write_record(tmp_path, garble=True)
    assert run_post("dac_trim_post.py", tmp_path)[0] != 0
