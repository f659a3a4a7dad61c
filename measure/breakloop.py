# Return ratio from a broken loop
import numpy as np


def double_injection(v_amp, v_net, i_amp, i_net):
    """Return ratio of a loop broken at one node, by Middlebrook's method.

    v_amp and v_net are the voltages on the amplifier's and the network's
    side of a series voltage injection. i_amp and i_net are the currents
    that leave a shunt current injection into the amplifier and into the
    network. All four are complex arrays over the same frequencies.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (v_amp, v_net, i_amp, i_net)]
    size = arrays[0].size
    if size == 0 or any(x.size != size for x in arrays):
        raise ValueError("injection data must be non-empty and of equal length")
    if not all(np.all(np.isfinite(x)) for x in arrays):
        raise ValueError("injection data holds nan or inf")
    v_amp, v_net, i_amp, i_net = arrays
    if np.any(v_net == 0) or np.any(i_net == 0):
        raise ValueError("no signal reached the network side of the break")

    # voltage and current ratios, then their combination
    voltage_ratio = -v_amp / v_net
    current_ratio = i_amp / i_net
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise ValueError("injection ratios cancel, the break is degenerate")
    return (voltage_ratio * current_ratio - 1) / denominator
