# ----------------------------------------------------------------------------
# test_schematic.py : Hdl21 schematics netlisted to SPICE
# ----------------------------------------------------------------------------
import re

from uprise import schematic, topologies


def test_slice_netlist_in_plain_microns():
    text = schematic.netlist(schematic.slice_module(topologies.get("std_1")))
    assert text.splitlines()[0] == schematic.HEADER
    assert re.search(r"\.SUBCKT uprise_dly4_std_1\n\+ A VGND VPWR X", text)
    assert len(re.findall(r"sky130_fd_pr__nfet_01v8\n\+ w='0.42' l='0.15'", text)) == 4
    assert len(re.findall(r"sky130_fd_pr__pfet_01v8\n\+ w='1.09' l='0.15'", text)) == 4
    assert "e-06" not in text and "µ" not in text


def test_chain_links_each_stage_to_the_next():
    text = schematic.netlist(schematic.slice_module(topologies.get("std_1")))
    gates = re.findall(r"^\+ (\S+) (\S+) VGND VGND", text, re.M)
    assert gates == [("n1", "A"), ("n2", "n1"), ("n3", "n2"), ("X", "n3")]


def test_column_names_its_taps():
    std = topologies.get("std_1")
    text = schematic.netlist(schematic.column_module(std, schematic.slice_module(std)))
    links = re.findall(r"^\+ (\S+) VGND VPWR (\S+) \n\+ uprise_dly4_std_1", text, re.M)
    assert links == [("A", "t1")] + [(f"t{k}", f"t{k + 1}") for k in range(1, 7)] + [("t7", "X")]


def test_stacked_slice_has_two_devices_in_series_per_side():
    text = schematic.netlist(schematic.slice_module(topologies.get("stk_1")))
    assert re.search(r"\.SUBCKT uprise_dly4_stk_1\n\+ A VGND VPWR X", text)
    assert len(re.findall(r"sky130_fd_pr__nfet_01v8\n\+ w='0.42' l='0.15'", text)) == 8
    assert len(re.findall(r"sky130_fd_pr__pfet_01v8\n\+ w='1.3' l='0.15'", text)) == 8
    nfets = re.findall(r"^\+ (\S+) (\S+) (\S+) VGND \n\+ sky130_fd_pr__nfet", text, re.M)
    assert nfets[:2] == [("n1", "A", "mn1_1"), ("mn1_1", "A", "VGND")]


def test_cap_units_load_nodes_one_to_three_from_the_rails():
    text = schematic.netlist(schematic.slice_module(topologies.get("cap_1")))
    loads = re.findall(r"^xc([np])(\d)u\d\n\+ (\S+) (\S+) (\S+) (\S+) \n\+ sky130_fd_pr__(\w+)", text, re.M)
    nodes = [node for side, _, _, node, _, _, _ in loads if side == "n"]
    assert nodes == ["n1", "n2", "n2", "n3"]
    for side, _, d, _, s, b, device in loads:
        rail = "VGND" if side == "n" else "VPWR"
        assert (d, s, b) == (rail, rail, rail)
        assert device.startswith(side + "fet_01v8")


def test_drive_2_doubles_stage_4_only():
    text = schematic.netlist(schematic.slice_module(topologies.get("std_2")))
    assert len(re.findall(r"^xmn4", text, re.M)) == 2
    assert len(re.findall(r"^xmn[123]\b", text, re.M)) == 3
