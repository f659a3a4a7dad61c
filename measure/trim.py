# Trim figures of a DAC unit
import math

import numpy as np

BITS = 8
FULL_CODE = 2**BITS - 1


def mim_sigma(capacitance, area_cap, mismatch):
    """Sigma of a kit mim capacitor, from its capacitance (F), the kit's F/um2 and its mismatch figure."""
    if not (capacitance > 0 and area_cap > 0 and mismatch > 0):
        raise ValueError("mim sigma needs a positive capacitance, area capacitance and mismatch figure")
    area = capacitance / area_cap
    return mismatch / math.sqrt(area) * capacitance


def trim_figures(codes, weights, sigma_unit):
    """Span, step and bit figures of a trimmed unit.

    codes and weights give the unit's differential weight (F) at codes 0, 255
    and every single-bit code. sigma_unit is the sigma of one side's capacitor.
    A bit is counted as an error when its weight is not within 25 % of its
    binary share of the span, or when it does not exceed all lower bits
    together (a backward step at its carry). The mid-code offset is taken
    against the centre of the span.
    """
    codes = [int(round(code)) for code in codes]
    weights = np.asarray(weights, dtype=float)
    if len(codes) != weights.size:
        raise ValueError("codes and weights differ in length")
    if not np.all(np.isfinite(weights)):
        raise ValueError("weights hold nan or inf")
    if not sigma_unit > 0:
        raise ValueError("sigma must be positive")
    table = dict(zip(codes, weights))
    needed = [0, FULL_CODE] + [2**bit for bit in range(BITS)]
    missing = [code for code in needed if code not in table]
    if missing:
        raise ValueError(f"weights missing at codes {missing}")

    base = table[0]
    span = table[FULL_CODE] - base
    bit_weights = [table[2**bit] - base for bit in range(BITS)]

    # every bit against its share of the span and against all lower bits
    errors = 0
    for bit, value in enumerate(bit_weights):
        share = span * 2**bit / FULL_CODE
        off_share = share <= 0 or abs(value / share - 1) > 0.25
        backward = bit > 0 and value <= sum(bit_weights[:bit])
        errors += int(off_share or backward)

    figures = {
        "span_sigma": span / (math.sqrt(2) * sigma_unit),
        "span_ff": span * 1e15,
        "lsb_ff": span / FULL_CODE * 1e15,
        "bit_errors": errors,
        "sigma_unit_ff": sigma_unit * 1e15,
        "mid_offset_ff": (table[2**(BITS - 1)] - base - span / 2) * 1e15,
    }
    for bit, value in enumerate(bit_weights):
        figures[f"bit{bit}_af"] = value * 1e18
    return figures


def trim_order(codes, weights, reference, tolerance=0.1):
    """Bit weights of a unit inside dac1 against those of a lone unit.

    codes holds 0 and every single-bit code; weights are dac1's differential
    weight (F) with the unit under test at each code, and reference the lone
    unit's weight at the same codes on its own pins. A bit whose step in dac1
    is not within tolerance of the lone unit's step, or whose lone step is not
    positive, is an order error. A byte in reverse order moves every bit by a
    factor of 2 or more.
    """
    codes = [int(round(code)) for code in codes]
    weights = np.asarray(weights, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not len(codes) == weights.size == reference.size:
        raise ValueError("codes and weights differ in length")
    if not (np.all(np.isfinite(weights)) and np.all(np.isfinite(reference))):
        raise ValueError("weights hold nan or inf")
    needed = [0] + [2**bit for bit in range(BITS)]
    missing = [code for code in needed if code not in codes]
    if missing:
        raise ValueError(f"weights missing at codes {missing}")
    inside = dict(zip(codes, weights))
    alone = dict(zip(codes, reference))

    # each bit's step against the lone unit's
    errors = 0
    ratios = []
    for bit in range(BITS):
        step = inside[2**bit] - inside[0]
        expected = alone[2**bit] - alone[0]
        ratio = step / expected if expected > 0 else float("nan")
        ratios.append(ratio)
        errors += int(not abs(ratio - 1) <= tolerance)
    finite = [ratio for ratio in ratios if np.isfinite(ratio)]
    return {
        "order_errors": errors,
        "ratio_min": min(finite) if finite else float("nan"),
        "ratio_max": max(finite) if finite else float("nan"),
        "lsb_step_af": (inside[1] - inside[0]) * 1e18,
        "msb_step_af": (inside[2**(BITS - 1)] - inside[0]) * 1e18,
    }
