# ----------------------------------------------------------------------------
# test_sizing.py : first-pass P/N against ngspice
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from uprise import topologies

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def run_idsat():
    result = subprocess.run(["ngspice", "-b", "idsat.sp"], cwd=BENCHES, capture_output=True, text=True,
                            check=True)
    values = dict(re.findall(r"^(\w+) = ([-+\d.e]+)$", result.stdout, re.M))
    return {name: float(values[name]) for name in ("rn", "rp", "rn_dc", "rp_dc")}


def test_pn_matches_the_kit_models():
    values = run_idsat()

    # the operating point and the end of a drain sweep are two readings of the same current
    assert values["rn_dc"] == pytest.approx(values["rn"], rel=1e-3)
    assert values["rp_dc"] == pytest.approx(values["rp"], rel=1e-3)

    # the pfet is the weaker device, by the first-pass ratio; the balance sweeps
    # then settle the std slice between it and the largest ratio the sizing may pick
    assert values["rp"] > values["rn"]
    assert values["rp"] / values["rn"] == pytest.approx(topologies.PN_FIRST_PASS, rel=0.01)
    stage = topologies.get("std_1").stages[0]
    assert values["rp"] / values["rn"] * 0.99 <= stage.wp / stage.wn <= topologies.PN_LARGEST
