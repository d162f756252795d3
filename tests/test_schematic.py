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
    assert len(re.findall(r"sky130_fd_pr__pfet_01v8\n\+ w='1.22' l='0.15'", text)) == 4
    assert "e-06" not in text and "µ" not in text


def test_chain_links_each_stage_to_the_next():
    text = schematic.netlist(schematic.slice_module(topologies.get("std_1")))
    gates = re.findall(r"^\+ (\S+) (\S+) VGND VGND", text, re.M)
    assert gates == [("n1", "A"), ("n2", "n1"), ("n3", "n2"), ("X", "n3")]


def column_text(name):
    modules = dict(schematic.modules([topologies.get(name)]))
    return schematic.netlist(modules[topologies.get(name).column])


def test_column_names_its_taps_at_the_slice_junctions():
    text = column_text("std_1")
    links = re.findall(r"^\+ (\S+) VGND VPWR (\S+) \n\+ (uprise_\w+)", text, re.M)
    assert links == ([("A", "t0", "uprise_clkbuf_1")]
                     + [(f"t{k}", f"t{k + 1}", "uprise_dly4_std_1") for k in range(8)]
                     + [("t8", "X", "uprise_clkbuf_1")])
    ends = re.findall(r"^(\w+)\n\+ VGND VPWR \n\+ uprise_endcap_1", text, re.M)
    assert ends == ["xxend1", "xxend2"]


def test_end_cap_holds_its_gates_on_between_the_rails():
    text = schematic.netlist(schematic.endcap_module(topologies.get("endcap_1")))
    assert re.search(r"\.SUBCKT uprise_endcap_1\n\+ VGND VPWR \n", text)
    nfets = re.findall(r"^\+ (\S+) (\S+) (\S+) (\S+) \n\+ sky130_fd_pr__nfet_01v8\n\+ w='0.42' l='1.2'", text, re.M)
    pfets = re.findall(r"^\+ (\S+) (\S+) (\S+) (\S+) \n\+ sky130_fd_pr__pfet_01v8\n\+ w='1.255' l='1.2'", text, re.M)
    assert nfets == [("VGND", "VPWR", "VGND", "VGND")] * 4
    assert pfets == [("VPWR", "VGND", "VPWR", "VPWR")] * 4


def test_clock_buffers_are_two_inverters_and_the_cap_family_keeps_a_cap_unit_between():
    text = schematic.netlist(schematic.slice_module(topologies.get("clkbuf_1")))
    gates = re.findall(r"^\+ (\S+) (\S+) VGND VGND", text, re.M)
    assert gates == [("n1", "A"), ("X", "n1")]
    text = schematic.netlist(schematic.slice_module(topologies.get("clkbuf_cap_1")))
    gates = re.findall(r"^\+ (\S+) (\S+) VGND VGND", text, re.M)
    assert gates == [("n1", "A"), ("VGND", "n1"), ("X", "n1")]
