# ----------------------------------------------------------------------------
# test_pins.py : A and X on the bottom and top edges at the I/O track
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uprise import frame, pins, topologies
from uprise.layout.__main__ import cells
from uprise.magic import LayoutError, MagCell

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "pins"
H = frame.HEIGHT
LOW, HIGH = pins.TRACK


def with_logic(selection):
    return [cell for cell in cells(selection) if not cell.name.startswith("uprise_endcap")]


def height_of(cell):
    return int(cell.properties["FIXED_BBOX"].split()[3]) / 200


def labelled(a_box, x_box, height=H):
    cell = MagCell("t")
    cell.label("metal2", *a_box, "A", port=1, direction="input")
    cell.label("metal2", *x_box, "X", port=4, direction="output")
    cell.label("metal2", LOW, 1.0, HIGH, 1.1, "t0")
    return pins.mag_ports(cell.text())


# ============================================================================
# Every slice, buffer and column
# ============================================================================

@pytest.mark.parametrize("cell", with_logic(topologies.built()), ids=lambda cell: cell.name)
def test_generated_ports_meet_their_edges(cell):
    pins.check_edges(pins.mag_ports(cell.text()), height_of(cell), "metal2")


@pytest.mark.parametrize("cell", with_logic(topologies.built()), ids=lambda cell: cell.name)
def test_committed_lef_pins_meet_their_edges(cell):
    text = (ROOT / "views" / "lef" / f"{cell.name}.lef").read_text()
    (width, height), ports = pins.lef_ports(text, cell.name)
    assert (width, height) == pytest.approx((frame.WIDTH, height_of(cell)))
    pins.check_edges(ports, height, "met2")


def test_every_logic_cell_is_judged():
    names = {cell.name for cell in with_logic(topologies.built())}
    assert {"uprise_clkbuf_1", "uprise_dly4_std_1", "uprise_col8_std_1"} <= names
    assert not any(name.startswith("uprise_endcap") for name in names)


# ============================================================================
# Cases just inside and just past
# ============================================================================

def test_labels_on_the_edges_pass():
    pins.check_edges(labelled((LOW, 0, HIGH, 0.14), (LOW, H - 0.14, HIGH, H)), H, "metal2")


@pytest.mark.parametrize("a_box, x_box, match", [
    ((LOW, 0.005, HIGH, 0.14), (LOW, H - 0.14, HIGH, H), "A does not meet the bottom"),
    ((LOW, 0.14, HIGH, 1.0), (LOW, H - 0.14, HIGH, H), "A does not meet the bottom"),
    ((LOW, 0, HIGH, 0.14), (LOW, H - 0.14, HIGH, H - 0.005), "X does not meet the top"),
    ((LOW + 0.005, 0, HIGH, 0.14), (LOW, H - 0.14, HIGH, H), "A does not meet"),
    ((LOW, 0, HIGH, 0.14), (LOW, H - 0.14, HIGH - 0.005, H), "X does not meet"),
])
def test_label_just_off_its_edge_or_track_fails(a_box, x_box, match):
    with pytest.raises(LayoutError, match=match):
        pins.check_edges(labelled(a_box, x_box), H, "metal2")


def test_port_on_another_layer_or_missing_fails():
    ports = labelled((LOW, 0, HIGH, 0.14), (LOW, H - 0.14, HIGH, H))
    with pytest.raises(LayoutError, match="A has no met2 shape"):
        pins.check_edges(ports, H, "met2")
    del ports["X"]
    with pytest.raises(LayoutError, match="X has no metal2 shape"):
        pins.check_edges(ports, H, "metal2")


def test_unlabelled_tap_is_no_port():
    assert set(labelled((LOW, 0, HIGH, 0.14), (LOW, H - 0.14, HIGH, H))) == {"A", "X"}


# ============================================================================
# Garbled inputs
# ============================================================================

def test_garbled_mag_label_fails():
    with pytest.raises(LayoutError, match="not an integer"):
        pins.mag_ports((CASES / "garbled.mag").read_text())
    with pytest.raises(LayoutError, match="not a Magic layout"):
        pins.mag_ports("flabel metal2 s 0 0 1 1 0 FreeSans 160 0 0 0 A\n")


@pytest.mark.parametrize("name, match", [("garbled.lef", "cannot read"), ("no_size.lef", "no SIZE")])
def test_garbled_lef_fails(name, match):
    with pytest.raises(LayoutError, match=match):
        pins.lef_ports((CASES / name).read_text(), "uprise_dly4_std_1")


def test_lef_without_the_macro_fails():
    with pytest.raises(LayoutError, match="no complete MACRO uprise_dly4_stk_1"):
        pins.lef_ports((CASES / "garbled.lef").read_text(), "uprise_dly4_stk_1")
