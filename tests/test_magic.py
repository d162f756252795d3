# ----------------------------------------------------------------------------
# test_magic.py : .mag writer
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uprise.magic import LayoutError, MagCell, parse_rects, units


def test_microns_become_internal_units():
    assert units(0.005) == 1
    assert units(0.48) == 96
    assert units(3.40) == 680
    assert units(7.82) == 1564


def test_shape_just_off_grid_is_refused():
    cell = MagCell("t")
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        cell.rect("metal1", 0, 0, 0.4825, 1.0)


def test_shape_on_grid_is_written_in_units():
    cell = MagCell("t")
    cell.rect("metal1", 0, 0, 0.48, 3.40)
    text = cell.text()
    assert "<< metal1 >>\nrect 0 0 96 680\n" in text
    assert text.startswith("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
    assert parse_rects(text) == {"metal1": [(0.0, 0.0, 0.48, 3.40)]}


def test_unknown_layer_and_empty_box_are_refused():
    cell = MagCell("t")
    with pytest.raises(LayoutError, match="not drawn"):
        cell.rect("metal9", 0, 0, 1, 1)
    with pytest.raises(LayoutError, match="empty"):
        cell.rect("metal1", 1, 0, 1, 1)
    with pytest.raises(LayoutError, match="not a number"):
        cell.rect("metal1", "0", 0, 1, 1)


def test_port_label_carries_its_number():
    cell = MagCell("t")
    cell.label("metal2", 0.64, 0, 0.92, 0.14, "A", port=1, direction="input")
    assert "flabel metal2 s 128 0 184 28 0 FreeSans 160 0 0 0 A\nport 1 nsew signal input" in cell.text()
    with pytest.raises(LayoutError, match="single word"):
        cell.label("metal2", 0, 0, 1, 1, "two words")


CASES = Path(__file__).parent / "cases" / "mag"


@pytest.mark.parametrize("path", sorted(CASES.glob("*.mag")), ids=lambda path: path.stem)
def test_garbled_mag_fails(path):
    with pytest.raises(LayoutError):
        parse_rects(path.read_text())


def test_garbled_cases_are_there():
    assert len(list(CASES.glob("*.mag"))) == 4


def test_rebuilt_text_is_identical():
    first, second = MagCell("t"), MagCell("t")
    for cell in (first, second):
        cell.rect("poly", 0.1, 0.2, 0.3, 0.4)
        cell.rect("metal1", 0, 0, 0.48, 3.4)
    assert first.text() == second.text()
