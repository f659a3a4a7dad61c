# The loop bench's replicas against ota1's devices
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPLICAS = {"xrtail": "xtail", "xrpa": "xinp", "xrpb": "xinn", "xrsa": "xsa", "xrsas": "xsas", "xrsb": "xsb",
            "xrsbs": "xsbs", "xrca": "xsca", "xrcb": "xscb"}


def devices(path):
    """Model, width and length of every kit MOSFET line, by instance name."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(x\w+) (?:\S+ ){4}(sky130_fd_pr__[np]fet_\w+) w=([0-9.]+) l=([0-9.]+)", line)
        if match:
            found[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return found


@pytest.mark.parametrize("replica, device", sorted(REPLICAS.items()))
def test_replica_matches_its_device(replica, device):
    print(f"{replica} in benches/ota1_loop.sp copies {device} of cells/ota1.spice")
    bench = devices(ROOT / "benches" / "ota1_loop.sp")
    cell = devices(ROOT / "cells" / "ota1.spice")
    assert bench[replica] == cell[device]
