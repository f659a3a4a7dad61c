import os
import stat
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from postscript import ROOT, figures_of
from records import garble, write_wrdata

PERIOD = 390.625e-9
VDD = 1.8

# ngspice stand-in: copies the record of the deck it is given and reports its CPU time
FAKE_NGSPICE = """#!/bin/sh
deck=$(basename "$2" .run.sp)
echo "Circuit: $deck"
if [ -n "$FAKE_ERROR" ]; then echo "Error: $FAKE_ERROR"; fi
if [ -f "$FAKE_RECORDS/$deck.txt" ]; then cp "$FAKE_RECORDS/$deck.txt" .; fi
echo "body resistors off in 1222 MOSFETs"
echo "Total analysis time (seconds) = 2.5"
echo "Transient iterations = 4321"
exit ${FAKE_EXIT:-0}
"""


def step(time, before, after, at=3e-6):
    return np.where(time < at, before, after)


def write_records(folder, analog=1e-3, digital=50e-6, logic=2e-6, selects=True, drop=None):
    """Supply currents, as ngspice signs them, that step to their measured values before cycle 8."""
    time = np.linspace(0, 9.5e-6, 9501)
    modulator = {"i(vdda)": step(time, -10e-3, -analog), "i(vddd)": step(time, -1e-3, -digital)}
    select = VDD * (np.sin(2 * np.pi * time / (2 * PERIOD)) > 0) if selects else np.zeros(time.size)
    gates = {"i(vddl)": step(time, -1e-3, -logic), "v(sel0)": select, "v(sel11)": select}
    for columns in (modulator, gates):
        columns.pop(drop, None)
    write_wrdata(os.path.join(folder, "power.txt"), "time", time, modulator)
    write_wrdata(os.path.join(folder, "power_logic.txt"), "time", time, gates)


def run_power(tmp_path, **settings):
    """Run benches/power.py in a fresh folder with the ngspice stand-in; returns its exit code and figures."""
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    run = Path(tempfile.mkdtemp(dir=tmp_path))
    for name in ("header.spice", "cells.spice"):
        (run / name).write_text("* empty\n")
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", FAKE_RECORDS=str(tmp_path / "records"),
               SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(run / "header.spice"),
               SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_VDD=str(VDD))
    for name, value in settings.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "power.py")],
                            capture_output=True, text=True, env=env)
    return result.returncode, figures_of(result.stdout)


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "records"
    folder.mkdir()
    return folder


def test_known_power(tmp_path, records):
    print("1 mA, 50 uA and 2 uA at 1.8 V in the measured cycles, ten times more before them")
    write_records(records)
    code, figures = run_power(tmp_path)
    assert code == 0
    assert figures["analog_mw"] == pytest.approx(1.8, rel=1e-4)
    assert figures["digital_mw"] == pytest.approx(0.09, rel=1e-4)
    assert figures["logic_mw"] == pytest.approx(0.0036, rel=1e-4)
    assert figures["total_mw"] == pytest.approx(1.8936, rel=1e-4)
    assert figures["power_cpu_s"] == pytest.approx(2.5)
    assert figures["power_iterations"] == 4321
    assert figures["power_mosfets"] == 1222


def test_supplies_are_not_swapped(tmp_path, records):
    print("analog and digital currents exchanged")
    write_records(records, analog=50e-6, digital=1e-3)
    code, figures = run_power(tmp_path)
    assert code == 0
    assert figures["analog_mw"] == pytest.approx(0.09, rel=1e-4)
    assert figures["digital_mw"] == pytest.approx(1.8, rel=1e-4)


def test_stopped_randomizer_fails(tmp_path, records):
    print("selects that never rise")
    write_records(records, selects=False)
    assert run_power(tmp_path)[0] != 0


def test_missing_current_fails(tmp_path, records):
    print("no i(vddd) and no i(vddl) in the records")
    write_records(records, drop="i(vddd)")
    assert run_power(tmp_path)[0] != 0
    write_records(records, drop="i(vddl)")
    assert run_power(tmp_path)[0] != 0


def test_failed_simulation_fails(tmp_path, records):
    print("ngspice exits 1, reports an error, or writes no record")
    write_records(records)
    assert run_power(tmp_path, FAKE_EXIT="1")[0] != 0
    assert run_power(tmp_path, FAKE_ERROR="unknown subckt")[0] != 0
    os.remove(records / "power_logic.txt")
    assert run_power(tmp_path)[0] != 0


def test_garbled_record_fails(tmp_path, records):
    print("a garbled number in the modulator's record")
    write_records(records)
    garble(records / "power.txt", 5000)
    assert run_power(tmp_path)[0] != 0


def test_missing_setting_fails(tmp_path, records):
    print("no SIGNOFF_VDD, then no SIGNOFF_NETLIST")
    write_records(records)
    assert run_power(tmp_path, SIGNOFF_VDD=None)[0] != 0
    assert run_power(tmp_path, SIGNOFF_NETLIST=None)[0] != 0
