# The committed y1 peak against its generator
from pathlib import Path

from scripts.y1_peak import include_text, y1_peak

ROOT = Path(__file__).resolve().parent.parent


def test_include_matches_the_model():
    print("tests/cases/y1_peak.inc holds the ideal loop's y1 peak at -1 dBFS")
    peak = y1_peak()
    assert 0.95 < peak < 1.1
    assert (ROOT / "tests" / "cases" / "y1_peak.inc").read_text() == include_text(peak)
