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
    return {name: float(values[name]) for name in ("rn", "rl", "rp", "rh", "rn_dc", "rl_dc", "rp_dc", "rh_dc")}


def test_pn_matches_the_kit_models():
    values = run_idsat()

    # the operating point and the end of a drain sweep are two readings of the same current
    for name in ("rn", "rl", "rp", "rh"):
        assert values[f"{name}_dc"] == pytest.approx(values[name], rel=1e-3)

    # the pfet is the weaker device, by the first-pass ratio; the balance sweeps
    # then settle the std slice between it and the largest ratio the sizing may pick
    assert values["rp"] > values["rn"]
    assert values["rp"] / values["rn"] == pytest.approx(topologies.PN_FIRST_PASS, rel=0.01)
    stage = topologies.get("std_1").stages[0]
    assert values["rp"] / values["rn"] * 0.99 <= stage.wp / stage.wn <= topologies.PN_LARGEST


def test_first_pass_of_each_flavour_matches_the_kit_models():
    values = run_idsat()
    first = topologies.PN_FIRST_PASS_OF

    # the low-threshold nfet is the stronger pull-down, the high-threshold pfet the weaker pull-up
    assert values["rl"] < values["rn"] and values["rh"] > values["rp"]
    assert values["rh"] / values["rn"] == pytest.approx(first[("nfet_01v8", "pfet_01v8_hvt")], rel=0.01)
    assert values["rp"] / values["rl"] == pytest.approx(first[("nfet_01v8_lvt", "pfet_01v8")], rel=0.01)
