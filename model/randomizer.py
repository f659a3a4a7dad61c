# Randomizer register and butterfly
SEED = 0x5A3C96
FEEDBACK = 0x1D872B
MASK = 0xFFFFFF

MODE_OFF = 0
MODE_ON = 1
MODE_CALIBRATE = 2

CALIBRATE_PERIOD = 128
UNITS = 8


def lfsr_next(state):
    """One step: shift left with a zero in, XOR the constant when a one leaves the top."""
    carry = (state >> 23) & 1
    state = (state << 1) & MASK
    return state ^ FEEDBACK if carry else state


class Randomizer:
    """The 24-bit register, its calibrate-mode counter and the twelve select bits."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = SEED
        self.count = 0

    def clock(self, mode):
        """Apply one rising clock edge (phi1) with the given mode."""
        if mode == MODE_ON:
            step = True
        elif mode == MODE_CALIBRATE:
            step = self.count == CALIBRATE_PERIOD - 1
        else:
            step = False
        if step:
            self.state = lfsr_next(self.state)
        self.count = (self.count + 1) % CALIBRATE_PERIOD if mode == MODE_CALIBRATE else 0

    def select(self, mode):
        """Select bits sel[11:0]: the odd register bits, or zero when off."""
        if mode not in (MODE_ON, MODE_CALIBRATE):
            return 0
        return sum(((self.state >> (2 * k + 1)) & 1) << k for k in range(12))


def butterfly(lines, select):
    """Route eight lines through three swap stages; cell c of stage s uses sel[4s + c]."""
    lines = list(lines)
    if len(lines) != UNITS:
        raise ValueError("the butterfly takes eight lines")
    for stage in range(3):
        stride = 1 << stage
        pairs = [(i, i + stride) for i in range(UNITS) if not i & stride]
        for cell, (first, second) in enumerate(pairs):
            if (select >> (4 * stage + cell)) & 1:
                lines[first], lines[second] = lines[second], lines[first]
    return lines


def thermometer_lines(bits):
    """Unit drive of each input line: +1 for a one, -1 for a zero, 0 on the null line."""
    if len(bits) != UNITS - 1:
        raise ValueError("seven thermometer bits")
    return [1 if bit else -1 for bit in bits] + [0]
