# Power of the whole modulator, with the logic simulated on its own
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.edges import crossings  # noqa: E402
from measure.power import average_power  # noqa: E402
from measure.spicedata import analysis_seconds, read_wrdata, run_effort  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 390.625e-9
FIRST_CYCLE = 8
LAST_CYCLE = 24


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"error: {name} is not set")
    return value


def expand(text):
    """Deck text with the project's own includes inlined and $ROOT set, as signoff does for its decks."""
    lines = []
    for line in text.replace("$ROOT", ROOT).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            with open(os.path.join(ROOT, words[1])) as handle:
                lines.append(expand(handle.read()))
        else:
            lines.append(line)
    return "\n".join(lines)


def simulate(deck, folder, header, netlist):
    """Run one deck of benches/ with the corner's header and cells; returns its wrdata file."""
    with open(os.path.join(ROOT, "benches", deck + ".sp")) as handle:
        title, body = handle.read().split("\n", 1)
    path = os.path.join(folder, deck + ".run.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n")
        handle.write(expand(body) + "\n")

    print(f"simulating {deck}")
    with open(os.path.join(folder, deck + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, deck + ".log")) as log:
        errors = [line.strip() for line in log if line.lower().startswith("error")]
    record = os.path.join(folder, deck + ".txt")
    if result.returncode != 0 or errors or not os.path.exists(record):
        sys.exit(f"error: {deck} failed (exit {result.returncode}): " + "; ".join(errors[:3]))
    log = os.path.join(folder, deck + ".log")
    iterations, mosfets = run_effort(log)
    print(f"{deck}_cpu_s = {analysis_seconds(log):.6g}")
    print(f"{deck}_iterations = {iterations}")
    print(f"{deck}_mosfets = {mosfets}")
    return record


def mean_power(record, names, vdd):
    """Mean power of each named supply current over the measured cycles, in W."""
    time, vectors = read_wrdata(record)
    powers = {}
    for name in names:
        if name not in vectors:
            sys.exit(f"error: {name} is missing from {record}")
        # a source's current flows into its positive terminal, so the drawn current is its negative
        powers[name] = average_power(time, -vectors[name], vdd, FIRST_CYCLE * PERIOD, LAST_CYCLE * PERIOD)
    return powers


def check_running(record, vdd):
    """The selects must step in the measured cycles, or the logic's power means nothing."""
    time, vectors = read_wrdata(record)
    for name in ["v(sel0)", "v(sel11)"]:
        if name not in vectors:
            sys.exit(f"error: {name} is missing from {record}")
        edges = crossings(time, vectors[name], vdd / 2, rising=True)
        steps = edges[(edges > FIRST_CYCLE * PERIOD) & (edges < LAST_CYCLE * PERIOD)].size
        print(f"{name} rises {steps} times in the measured cycles")
        if steps == 0:
            sys.exit(f"error: {name} never rises, the randomizer is not running")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    # modulator with the randomizer in d_cosim, then the randomizer's gates on their own
    modulator = mean_power(simulate("power", folder, header, netlist), ["i(vdda)", "i(vddd)"], vdd)
    logic_record = simulate("power_logic", folder, header, netlist)
    check_running(logic_record, vdd)
    logic = mean_power(logic_record, ["i(vddl)"], vdd)

    analog = modulator["i(vdda)"]
    digital = modulator["i(vddd)"]
    gates = logic["i(vddl)"]
    print(f"analog_mw = {1e3 * analog:.6g}")
    print(f"digital_mw = {1e3 * digital:.6g}")
    print(f"logic_mw = {1e3 * gates:.6g}")
    print(f"total_mw = {1e3 * (analog + digital + gates):.6g}")


if __name__ == "__main__":
    main()
