# ----------------------------------------------------------------------------
# test_energy.py : hand calculation of the energy per slice
# ----------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

from uprise import topologies
from uprise.study import energy
from uprise.study.energy import EnergyError

CASES = Path(__file__).parent / "cases" / "energy"
KIT = CASES / "kit"
COMBINED = "sky130A/libs.tech/combined"
VDD = 1.8


def pair(text=None):
    return energy.read_netlist(text or (CASES / "pair.spice").read_text(), "pair")


def copied_kit(tmp_path):
    shutil.copytree(KIT, tmp_path / "kit")
    return tmp_path / "kit"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ============================================================================
# Worked netlist
# ============================================================================

def test_worked_pair_of_inverters():
    capacitors, devices = pair()
    result = energy.figure(capacitors, devices, energy.kit("tt", KIT), ["n1"], VDD, 25)

    # C1 to VGND, C2 to X and C3 to VPWR; C4 joins A and X and is not on n1
    wiring = 1.0 + 0.5 + 0.25
    # X3 and X4 take n1 as gate: 0.5 um by 0.15 - 2 x 0.01 um and 1 um by 0.15 um
    oxide = 3.9 * 8.854e-12 / 4e-9 * 1e15 * 1e-12     # fF/um2
    gate = 0.5 * 0.13 * oxide + 1.0 * 0.15 * oxide
    # both overlaps of the gates on n1, and the drain overlap of X1 and X2
    overlap = (0.2 + 0.2) * 0.5 + (0.1 + 0.1) * 1.0 + 0.2 * 0.5 + 0.1 * 1.0
    # area at m 0.5 and pb = VDD, sidewall at m 0, gate edge at m 1 and pb = VDD
    area = 2 * (math.sqrt(2) - 1)
    edge = math.log(2)
    n_drain = 0.2 * 1.0 * area + (1.4 - 0.5) * 0.1 + 0.5 * 0.2 * edge
    p_drain = 0.4 * 0.5 * area + (2.8 - 1.0) * 0.1 + 1.0 * 0.2 * edge
    junction = n_drain + p_drain

    expected = {"wiring": wiring, "gate": gate, "overlap": overlap, "junction": junction}
    for part, value in expected.items():
        assert result.nodes["n1"][part] * 1e15 == pytest.approx(value)
        assert result.parts[part] == pytest.approx(value * VDD ** 2)
    assert result.total == pytest.approx(sum(expected.values()) * VDD ** 2)
    assert result.cards[("sky130_fd_pr__nfet_01v8", 0.15, 0.5)].card == "nshort_model.1"


def test_capacitance_between_two_switching_nets_counts_on_both():
    capacitors, devices = pair()
    result = energy.figure(capacitors, devices, energy.kit("tt", KIT), ["n1", "X"], VDD, 25, count=2)
    assert result.nodes["n1"]["wiring"] * 1e15 == pytest.approx(1.75)
    assert result.nodes["X"]["wiring"] * 1e15 == pytest.approx(0.5 + 0.1)
    # X3 and X4's gate to drain overlaps sit between n1 and X
    assert result.nodes["X"]["overlap"] * 1e15 == pytest.approx(0.2 * 0.5 + 0.1 * 1.0)
    total = sum(sum(node.values()) for node in result.nodes.values())
    assert result.total == pytest.approx(total * VDD ** 2 / 2 * 1e15)


def test_mean_junction_over_the_swing():
    assert energy.mean_junction(1.0, 0.0, 0.8, VDD) == pytest.approx(1.0)
    assert energy.mean_junction(1.0, 0.5, VDD, VDD) == pytest.approx(2 * (math.sqrt(2) - 1))
    assert energy.mean_junction(1.0, 1.0, VDD, VDD) == pytest.approx(math.log(2))
    # a junction of the 01v8 nfet's area, m 0.44 and pb 0.729, at 1.8 V
    assert energy.mean_junction(1.0, 0.44, 0.729, VDD) < energy.mean_junction(1.0, 0.44, 0.729, 0.9) < 1.0


def test_junction_follows_temperature():
    card = energy.model(energy.kit("tt", KIT), "sky130_fd_pr__nfet_01v8", 0.15, 0.5)
    cool = energy.junction(card, 0.2, 1.4, 0.5, "d", VDD, 25)
    warm = energy.junction(card, 0.2, 1.4, 0.5, "d", VDD, 75)
    # tcj 2e-3 per K raises the area term alone, by a tenth over 50 K
    assert (warm - cool) * 1e15 == pytest.approx(0.1 * 0.2 * 2 * (math.sqrt(2) - 1))


def test_slow_corner_takes_its_own_parameters():
    typical = energy.model(energy.kit("tt", KIT), "sky130_fd_pr__nfet_01v8", 0.15, 0.5)
    slow = energy.model(energy.kit("ss", KIT), "sky130_fd_pr__nfet_01v8", 0.15, 0.5)
    assert typical["cjs"] == pytest.approx(1e-3)
    assert slow["cjs"] == pytest.approx(1.2e-3)
    assert slow["cjswgs"] == pytest.approx(1.2 * 2e-10)


# ============================================================================
# The kit's own cards
# ============================================================================

def test_kit_cards_of_the_slice_devices():
    tt = energy.kit("tt")
    nfet = energy.model(tt, "sky130_fd_pr__nfet_01v8", 0.15, 0.42)
    pfet = energy.model(tt, "sky130_fd_pr__pfet_01v8", 0.15, 1.09)
    assert (nfet.card, nfet.source) == ("nshort_model.48", "continuous/models_fet.spice")
    assert pfet.card == "pshort_model.32"
    assert [nfet[key] for key in ("cjs", "mjs", "pbs", "mjswgs", "pbswgs")] == pytest.approx(
        [1.35e-3, 0.44, 0.729, 0.8, 0.95578])
    assert nfet["cjswgs"] == pytest.approx(2.38232788e-10)
    assert nfet["cgso"] == pytest.approx(2.449068e-10)
    assert pfet["cjsws"] == pytest.approx(9.888892e-11 * 7.408e-4 / 7.3802e-4)
    assert pfet["cjd"] == pfet["cjs"]

    ss = energy.model(energy.kit("ss"), "sky130_fd_pr__nfet_01v8", 0.15, 0.42)
    assert ss["cjs"] == pytest.approx(1.55e-3)
    assert ss["cgso"] == pytest.approx(2.449068e-10 * 4.148e-9 / (4.148e-9 + 1.52e-10))


@pytest.mark.parametrize("width, match", [(0.41, "0 bins"), (20.0, "0 bins")])
def test_size_outside_every_bin_fails(width, match):
    with pytest.raises(EnergyError, match=match):
        energy.model(energy.kit("tt", KIT), "sky130_fd_pr__nfet_01v8", 0.15, width)


def test_overlapping_bins_fail(tmp_path):
    root = copied_kit(tmp_path)
    edit(root / COMBINED / "continuous/models_fet.spice", "lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6",
         "lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7")
    with pytest.raises(EnergyError, match="2 bins of nshort_model"):
        energy.model(energy.kit("tt", root), "sky130_fd_pr__nfet_01v8", 0.15, 0.5)


# ============================================================================
# Missing and garbled inputs
# ============================================================================

def test_missing_device_parameter_fails():
    text = (CASES / "pair.spice").read_text().replace("X1 n1__d1 A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 ",
                                                      "X1 n1__d1 A VGND VGND sky130_fd_pr__nfet_01v8 ")
    with pytest.raises(EnergyError, match="device X1 gives no ad"):
        pair(text)


def test_missing_model_parameter_fails(tmp_path):
    root = copied_kit(tmp_path)
    edit(root / COMBINED / "continuous/models_fet.spice", "mjswgs = 1 pbswgs = 1.8\n+ tempmod = 0 tnom = 25 tcj = 0 ",
         "pbswgs = 1.8\n+ tempmod = 0 tnom = 25 tcj = 0 ")
    with pytest.raises(EnergyError, match="pshort_model.1 in continuous/models_fet.spice gives no mjswgs"):
        energy.model(energy.kit("tt", root), "sky130_fd_pr__pfet_01v8", 0.15, 1.0)


def test_other_temperature_model_fails(tmp_path):
    root = copied_kit(tmp_path)
    edit(root / COMBINED / "continuous/models_fet.spice", "tempmod = 0 tnom = 25 tcj = 0 ",
         "tempmod = 2 tnom = 25 tcj = 0 ")
    with pytest.raises(EnergyError, match="pshort_model.1 .* has tempmod 2"):
        energy.model(energy.kit("tt", root), "sky130_fd_pr__pfet_01v8", 0.15, 1.0)


def test_undefined_and_circular_parameters_fail(tmp_path):
    root = copied_kit(tmp_path)
    edit(root / COMBINED / "continuous/parameters_fet_tt.spice", "{0.001+corner_factor*0.0}", "{0.001*nokit_factor}")
    with pytest.raises(EnergyError, match="defines no parameter nokit_factor"):
        energy.model(energy.kit("tt", root), "sky130_fd_pr__nfet_01v8", 0.15, 0.5)
    edit(root / COMBINED / "continuous/parameters_fet_tt.spice", "{0.001*nokit_factor}", "{sw_func_nsd_pw_cj}")
    with pytest.raises(EnergyError, match="refers to itself"):
        energy.model(energy.kit("tt", root), "sky130_fd_pr__nfet_01v8", 0.15, 0.5)


@pytest.mark.parametrize("line", [
    "C5 n1 VGND one_fF",
    "C5 n1 VGND",
    "C5 n1 VGND 1e-15 2e-15",
    "R4 n1 n1__g ten",
    "X5 n1 A VGND",
    "X5 n1 A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as ps=1.4 w=0.5 l=0.15",
    "X5 n1 A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2x pd=1.4 as=0.2 ps=1.4 w=0.5 l=0.15",
    "Q1 n1 A VGND",
])
def test_garbled_netlist_line_fails(line):
    text = (CASES / "pair.spice").read_text().replace(".ends pair", f"{line}\n.ends pair")
    with pytest.raises(EnergyError, match="cannot read netlist line"):
        pair(text)


def test_hierarchical_or_unclosed_netlist_fails():
    text = (CASES / "pair.spice").read_text()
    with pytest.raises(EnergyError, match="flat netlist"):
        pair(text.replace(".ends pair", "X9 n1 VGND VPWR X nokit\n.ends pair"))
    with pytest.raises(EnergyError, match="no closed .subckt pair"):
        pair(text.replace(".ends pair", ""))
    with pytest.raises(EnergyError, match="nf=2"):
        pair(text.replace("w=0.5 l=0.15\nX2", "w=0.5 l=0.15 nf=2\nX2"))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(EnergyError, match="no model library"):
        energy.kit("tt", tmp_path)
    with pytest.raises(EnergyError, match="has no .lib ff section"):
        energy.kit("ff", KIT)
    root = copied_kit(tmp_path)
    (root / COMBINED / "continuous/models_global.spice").unlink()
    with pytest.raises(EnergyError, match="includes continuous/models_global.spice, which is missing"):
        energy.kit("tt", root)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(EnergyError, match="PDK_ROOT is not set"):
        energy.kit("tt")


# ============================================================================
# Columns
# ============================================================================

def test_slice_nets_of_a_column():
    nets = energy.slice_nets(topologies.get("std_1"))
    assert len(nets) == 8 * 3 + 8
    assert nets[:4] == ["xx1_n1", "xx1_n2", "xx1_n3", "xx2_n1"]
    assert nets[-2:] == ["t7", "t8"]


def test_column_without_its_slice_nodes_fails():
    text = (Path(__file__).parent / "cases/bench/column.spice").read_text()
    with pytest.raises(EnergyError, match="has no net xx1_n1"):
        energy.column_energy(text, topologies.get("std_1"), energy.kit("tt", KIT), VDD, 25)


def test_unknown_corner_fails():
    with pytest.raises(EnergyError, match="unknown corner nokit_corner"):
        energy.at_corner("", topologies.get("std_1"), "nokit_corner")
