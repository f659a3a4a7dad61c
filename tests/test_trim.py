# Tests of the trim figures
import math

import pytest

from measure.trim import mim_sigma, trim_figures, trim_order

CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 255]
UNIT = 250e-15
LSB = 5e-18


def weights_for(bit_weights, base=2 * UNIT):
    """Weights at CODES from per-bit weights, by superposition."""
    table = {}
    for code in CODES:
        table[code] = base + sum(value for bit, value in enumerate(bit_weights) if code >> bit & 1)
    return [table[code] for code in CODES]


def binary():
    return [LSB * 2**bit for bit in range(8)]


def test_mim_sigma_known_value():
    print("mim sigma of an 11 x 11 um capacitor")
    area_cap = 2e-15
    capacitance = area_cap * 121
    assert mim_sigma(capacitance, area_cap, 4.7e-3) == pytest.approx(4.7e-3 / 11 * capacitance)


def test_binary_trim_figures():
    print("ideal binary trim")
    sigma = 0.1e-15
    figures = trim_figures(CODES, weights_for(binary()), sigma)
    span = LSB * 255
    assert figures["span_ff"] == pytest.approx(span * 1e15)
    assert figures["lsb_ff"] == pytest.approx(LSB * 1e15)
    assert figures["span_sigma"] == pytest.approx(span / (math.sqrt(2) * sigma))
    assert figures["bit_errors"] == 0
    assert figures["bit0_af"] == pytest.approx(5.0)
    assert figures["bit7_af"] == pytest.approx(640.0)
    assert figures["mid_offset_ff"] == pytest.approx(0.5 * LSB * 1e15)


def test_factor_two_in_span_shows():
    print("span doubles with every bit")
    single = trim_figures(CODES, weights_for(binary()), 0.1e-15)
    double = trim_figures(CODES, weights_for([2 * value for value in binary()]), 0.1e-15)
    assert double["span_sigma"] == pytest.approx(2 * single["span_sigma"])


def test_swapped_bits_are_errors():
    print("bits 6 and 7 swapped")
    bits = binary()
    bits[6], bits[7] = bits[7], bits[6]
    assert trim_figures(CODES, weights_for(bits), 0.1e-15)["bit_errors"] == 2


def test_wrong_bridge_is_an_error():
    print("lower four bits doubled, as with a bridge twice too large")
    bits = [value * (2 if bit < 4 else 1) for bit, value in enumerate(binary())]
    assert trim_figures(CODES, weights_for(bits), 0.1e-15)["bit_errors"] > 0


def test_backward_carry_is_an_error():
    print("lower bits 20 % heavy, so every carry from them on steps back")
    bits = [value * (1.2 if bit < 4 else 1) for bit, value in enumerate(binary())]
    assert trim_figures(CODES, weights_for(bits), 0.1e-15)["bit_errors"] == 4


def test_falling_weight_is_an_error():
    print("a trim whose weight falls with the code")
    bits = [-value for value in binary()]
    assert trim_figures(CODES, weights_for(bits), 0.1e-15)["bit_errors"] == 8


def test_missing_code_fails():
    print("code 128 missing")
    with pytest.raises(ValueError):
        trim_figures(CODES[:-2] + [255], weights_for(binary())[:-2] + [2 * UNIT], 0.1e-15)


def test_garbled_weight_fails():
    print("nan weight")
    weights = weights_for(binary())
    weights[3] = float("nan")
    with pytest.raises(ValueError):
        trim_figures(CODES, weights, 0.1e-15)


def test_bad_sigma_fails():
    print("zero sigma")
    with pytest.raises(ValueError):
        trim_figures(CODES, weights_for(binary()), 0.0)
    with pytest.raises(ValueError):
        mim_sigma(-1e-15, 2e-15, 4.7e-3)


ORDER_CODES = [0] + [2**bit for bit in range(8)]


def order_weights(bit_weights, base):
    return [base + sum(value for bit, value in enumerate(bit_weights) if code >> bit & 1) for code in ORDER_CODES]


def test_trim_order_in_order():
    print("unit in dac1 steps as the lone unit")
    figures = trim_order(ORDER_CODES, order_weights(binary(), 7 * UNIT), order_weights(binary(), UNIT))
    assert figures["order_errors"] == 0
    assert figures["ratio_min"] == pytest.approx(1.0)
    assert figures["ratio_max"] == pytest.approx(1.0)
    assert figures["lsb_step_af"] == pytest.approx(5.0)
    assert figures["msb_step_af"] == pytest.approx(640.0)


def test_trim_order_fails_on_a_reversed_byte():
    print("trim[47:40] wired with bit 0 as the MSB")
    figures = trim_order(ORDER_CODES, order_weights(binary()[::-1], 7 * UNIT), order_weights(binary(), UNIT))
    assert figures["order_errors"] == 8
    assert figures["lsb_step_af"] == pytest.approx(640.0)
    assert figures["ratio_max"] == pytest.approx(128.0)
    assert figures["ratio_min"] == pytest.approx(1 / 128)


def test_trim_order_sees_a_factor_two_and_a_swap():
    print("every step doubled, then bits 3 and 4 swapped")
    doubled = [2 * value for value in binary()]
    assert trim_order(ORDER_CODES, order_weights(doubled, 0), order_weights(binary(), 0))["order_errors"] == 8
    swapped = binary()
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert trim_order(ORDER_CODES, order_weights(swapped, 0), order_weights(binary(), 0))["order_errors"] == 2


@pytest.mark.parametrize("low, high", [(2, 5), (5, 2)])
def test_trim_order_extremes_in_either_bit(low, high):
    print(f"bit {low} 5 % light, bit {high} 5 % heavy")
    bits = binary()
    bits[low] *= 0.95
    bits[high] *= 1.05
    figures = trim_order(ORDER_CODES, order_weights(bits, 0), order_weights(binary(), 0))
    assert figures["order_errors"] == 0
    assert figures["ratio_min"] == pytest.approx(0.95)
    assert figures["ratio_max"] == pytest.approx(1.05)


def test_trim_order_counts_a_dead_reference_bit():
    print("lone unit's bit 6 does not step")
    reference = binary()
    reference[6] = 0.0
    figures = trim_order(ORDER_CODES, order_weights(binary(), 0), order_weights(reference, 0))
    assert figures["order_errors"] == 1


def test_trim_order_fails_on_missing_or_garbled_weights():
    print("code 64 missing, a nan, lengths differ")
    with pytest.raises(ValueError):
        trim_order(ORDER_CODES[:-2] + [255], order_weights(binary(), 0), order_weights(binary(), 0))
    weights = order_weights(binary(), 0)
    weights[4] = float("nan")
    with pytest.raises(ValueError):
        trim_order(ORDER_CODES, weights, order_weights(binary(), 0))
    with pytest.raises(ValueError):
        trim_order(ORDER_CODES, order_weights(binary(), 0)[:-1], order_weights(binary(), 0))
