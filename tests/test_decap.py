# ----------------------------------------------------------------------------
# test_decap.py : end cap decap and leakage bench
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from uprise import topologies
from uprise.study import decap
from uprise.study.decap import DecapError

CASES = Path(__file__).parent / "cases" / "decap"


def test_hand_figure_from_the_gate_area():
    # 4 x 1.2 um gates: 0.42 um at 8.325 fF/um2 and 1.255 um at 8.163 fF/um2
    assert decap.hand_ff(topologies.get("endcap_1")) == pytest.approx(4 * 1.2 * (0.42 * 8.3245 + 1.255 * 8.1633),
                                                                     rel=1e-4)


def test_worked_output():
    values = decap.read((CASES / "worked.out").read_text())
    result = decap.figures(values, 1.8, 60.0)
    assert result["decap_ff"] == pytest.approx(66.0)
    assert result["decap_ratio"] == pytest.approx(1.1)
    assert result["leakage_pw"] == pytest.approx(2.5e-16 * 1.8 * 1e12)


@pytest.mark.parametrize("leakage", [-3e-12, 3e-12])
def test_leakage_is_the_size_of_the_supply_current_in_either_sign(leakage):
    result = decap.figures({"leakage": leakage, "capacitance": 6.6e-14}, 1.6, 66.0)
    assert result["leakage_pw"] == pytest.approx(4.8)


@pytest.mark.parametrize("name, match", [("garbled.out", "cannot read capacitance"),
                                         ("missing.out", "capacitance 0 times")])
def test_garbled_or_missing_output_fails(name, match):
    with pytest.raises(DecapError, match=match):
        decap.read((CASES / name).read_text())


def test_supply_that_sees_no_capacitance_fails():
    with pytest.raises(DecapError, match="not a capacitance"):
        decap.figures({"leakage": 0.0, "capacitance": -1e-15}, 1.8, 66.0)


def test_missing_netlist_and_a_cell_that_is_no_end_cap_fail(tmp_path):
    with pytest.raises(DecapError, match="no netlist"):
        decap.measure(CASES / "absent.spice", "uprise_endcap_1", 1.8, tmp_path)
    with pytest.raises(DecapError, match="not an end cap"):
        decap.measure(CASES / "worked.out", "uprise_clkbuf_1", 1.8, tmp_path)
    assert not (tmp_path / "deck.sp").exists()


def test_command_line_needs_what_signoff_sets(monkeypatch, tmp_path):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        decap.main(["--vdd", "1.8", "--out", str(tmp_path)])
    with pytest.raises(SystemExit):
        decap.main(["--netlist", str(CASES / "worked.out"), "--vdd", "1.6", "--out", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="decap: no netlist"):
        decap.main([])


def test_deck_holds_the_rails_and_one_ac_point():
    text = decap.deck(CASES / "worked.out", "uprise_endcap_1", 1.6, header=CASES / "worked.out")
    assert "vvpwr vpwr 0 dc 1.6 ac 1" in text
    assert "xdut  vgnd vpwr uprise_endcap_1" in text
    assert "ac lin 1 1e+06 1e+06" in text


def test_oxide_thickness_of_every_library_device_from_the_kit_models():
    devices = {kind for topology in topologies.built() for kind in (topology.nfet, topology.pfet)}
    assert devices <= set(decap.TOXE)
    root = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_pr/spice"
    for device, toxe in decap.TOXE.items():
        text = (root / f"sky130_fd_pr__{device}__tt.pm3.spice").read_text()
        found = re.search(r"toxe\s*=\s*\{?\s*(\d[\d.]*e-\d+)", text)
        assert found and float(found.group(1)) == pytest.approx(toxe, rel=1e-6), device
