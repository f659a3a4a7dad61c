# Randomizer test vectors from the model
import argparse
import random

from model.randomizer import MODE_CALIBRATE, MODE_OFF, MODE_ON, Randomizer

RESERVED_MODE = 3


def schedule(seed=1):
    """Cycles of (rst, mode): every mode, changes in and out of each, and a reset mid-run."""
    plan = [(1, MODE_OFF)] * 3 + [(0, MODE_OFF)] * 20
    plan += [(0, MODE_ON)] * 700
    plan += [(0, MODE_CALIBRATE)] * 300
    plan += [(0, MODE_ON)] * 50
    plan += [(0, MODE_CALIBRATE)] * 200
    plan += [(0, MODE_OFF)] * 30 + [(0, RESERVED_MODE)] * 10
    plan += [(1, MODE_ON)] * 2 + [(0, MODE_ON)] * 400
    plan += [(1, MODE_CALIBRATE)] * 2 + [(0, MODE_CALIBRATE)] * 260

    # add random mode changes, including short calibrate spells
    generator = random.Random(seed)
    modes = [MODE_OFF, MODE_ON, MODE_CALIBRATE, RESERVED_MODE]
    for _ in range(60):
        mode = generator.choice(modes)
        plan += [(int(generator.random() < 0.05), mode)] * generator.randint(1, 150)
    return plan


def expected(plan):
    """sel after each rising edge; a high rst resets the register asynchronously."""
    randomizer = Randomizer()
    values = []
    for rst, mode in plan:
        if rst:
            randomizer.reset()
        else:
            randomizer.clock(mode)
        values.append(randomizer.select(mode))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    args = parser.parse_args()

    plan = schedule()
    with open(args.output, "w") as handle:
        for (rst, mode), sel in zip(plan, expected(plan)):
            handle.write(f"{(rst << 14) | (mode << 12) | sel:04x}\n")
    print(f"wrote {len(plan)} vectors to {args.output}")


if __name__ == "__main__":
    main()
