# ----------------------------------------------------------------------------
# test_pincap.py : A pin capacitance and its hand figure
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uprise import topologies
from uprise.study import pincap
from uprise.study.pincap import PinError

CASES = Path(__file__).parent / "cases" / "pincap"


def test_gate_figure_by_hand():
    # (0.42 x 0.15 um at 8.325 fF/um2) + (1.22 x 0.15 um at 8.163 fF/um2)
    assert pincap.gate_ff(topologies.get("std_1")) == pytest.approx(0.5245 + 1.4938, rel=1e-3)
    # both stacked gates of stk_1 hang on A, pfets of 1.26 um
    assert pincap.gate_ff(topologies.get("stk_1")) == pytest.approx(2 * (0.5245 + 1.5428), rel=1e-3)


def test_wiring_counts_capacitors_on_pieces_of_a_only():
    assert pincap.wiring_ff((CASES / "cell.spice").read_text()) == pytest.approx(0.3)


@pytest.mark.parametrize("name, match", [("garbled.spice", "capacitor value"), ("short.spice", "capacitor line")])
def test_garbled_capacitor_fails(name, match):
    with pytest.raises(PinError, match=match):
        pincap.wiring_ff((CASES / name).read_text())


def test_charge_becomes_capacitance_on_both_edges():
    result = pincap.figures({"charge_rise": -4.5e-15, "charge_fall": 4.5e-15}, 1.8, 2.0)
    assert result["cap_ff"] == pytest.approx(2.5)
    assert result["ratio"] == pytest.approx(1.25)


@pytest.mark.parametrize("values, match", [
    ({"charge_rise": 4.5e-15, "charge_fall": 4.5e-15}, "rising edge"),
    ({"charge_rise": -4.5e-15, "charge_fall": -4.5e-15}, "falling edge"),
    ({"charge_rise": -4.5e-15, "charge_fall": 4.6e-15}, "gives back"),
    ({"charge_rise": -4.6e-15, "charge_fall": 4.5e-15}, "gives back"),
    ({"charge_rise": -4.5e-15, "charge_fall": 4.59e-15}, None),
    ({"charge_rise": -4.59e-15, "charge_fall": 4.5e-15}, None),
    ({"charge_rise": -4.5e-15}, "no charge_fall"),
])
def test_wrong_charges_fail_and_two_percent_apart_pass(values, match):
    if match is None:
        assert pincap.figures(values, 1.8, 2.0)["cap_ff"] > 0
        return
    with pytest.raises(PinError, match=match):
        pincap.figures(values, 1.8, 2.0)


@pytest.mark.parametrize("ratio, passes", [(0.8, True), (0.799, False), (1.25, True), (1.251, False)])
def test_hand_figure_band(ratio, passes):
    result = {"cap_ff": 2.0 * ratio, "hand_ff": 2.0, "ratio": ratio}
    if passes:
        assert pincap.check(result) is result
    else:
        with pytest.raises(PinError, match="outside"):
            pincap.check(result)


def test_missing_netlist_wrong_cell_and_wrong_ports_fail(tmp_path):
    with pytest.raises(PinError, match="no netlist"):
        pincap.measure(CASES / "absent.spice", "uprise_clkbuf_1", tmp_path)
    with pytest.raises(PinError, match="no .subckt uprise_dly4_nokit_1"):
        pincap.measure(CASES / "cell.spice", "uprise_dly4_nokit_1", tmp_path)
    text = (CASES / "cell.spice").read_text().replace("A VGND VPWR X", "A VPWR VGND X")
    with pytest.raises(PinError, match="not A VGND VPWR X"):
        pincap.subckt_ports(text, "uprise_clkbuf_1")
    with pytest.raises(PinError, match="with an A pin"):
        pincap.topology_of("uprise_endcap_1")
    assert not (tmp_path / "deck.sp").exists()


def test_deck_ramps_a_up_and_down_and_integrates_its_source():
    text = pincap.deck(CASES / "cell.spice", "uprise_clkbuf_1", 1.8, header=CASES / "cell.spice")
    assert "va    a    0 pwl(0 0 1e-09 0 1.1e-09 1.8 3e-09 1.8 3.1e-09 0)" in text
    assert ".meas tran charge_rise integ i(va) from=1e-09 to=3e-09" in text
    assert ".meas tran charge_fall integ i(va) from=3e-09 to=5e-09" in text
