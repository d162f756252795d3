# ----------------------------------------------------------------------------
# test_frame.py : frame constants and the keep-out check
# ----------------------------------------------------------------------------
import pytest

from uprise import frame, topologies
from uprise.layout import column, slice
from uprise.magic import LayoutError, MagCell

H = frame.HEIGHT


def cell_with(layer, x0, y0, x1, y1):
    cell = MagCell("t")
    cell.rect(layer, x0, y0, x1, y1)
    return cell


def test_constants_fit_together():
    assert round(frame.WIDTH / frame.SITE, 6) == round(frame.WIDTH / frame.SITE)
    assert frame.W_IO >= 0.26
    assert frame.RAIL + 0.14 <= frame.X_IO - frame.W_IO / 2 + 0.02
    assert frame.KEEPOUT["pdiff"] >= 0.18 and frame.KEEPOUT["nsubdiff"] >= 0.18


@pytest.mark.parametrize("layer", sorted(frame.KEEPOUT_OF))
def test_keepout_line_is_accepted_and_just_inside_refused(layer):
    keep = frame.KEEPOUT[frame.KEEPOUT_OF[layer]]
    x0, x1 = 2.0, 2.5
    slice.check_frame(cell_with(layer, x0, keep, x1, 1.0))
    slice.check_frame(cell_with(layer, x0, 2.0, x1, H - keep))
    with pytest.raises(LayoutError, match="within"):
        slice.check_frame(cell_with(layer, x0, round(keep - 0.005, 3), x1, 1.0))
    with pytest.raises(LayoutError, match="within"):
        slice.check_frame(cell_with(layer, x0, 2.0, x1, round(H - keep + 0.005, 3)))


def test_edge_layers_reach_the_edges_only_in_their_band():
    x0, x1 = frame.X_IO - frame.W_IO / 2, frame.X_IO + frame.W_IO / 2
    slice.check_frame(cell_with("metal2", x0, 0, x1, H))
    with pytest.raises(LayoutError, match="reaches a y edge"):
        slice.check_frame(cell_with("metal2", x0 + 0.35, 2.0, x1 + 0.35, H))
    slice.check_frame(cell_with("metal1", 0, 0, frame.RAIL, H))
    with pytest.raises(LayoutError, match="within"):
        slice.check_frame(cell_with("metal1", 0, 0, frame.RAIL + 0.005, H))


def test_shape_outside_the_outline_is_refused():
    with pytest.raises(LayoutError, match="leaves"):
        slice.check_frame(cell_with("metal1", frame.WIDTH - 0.2, 1.0, frame.WIDTH + 0.005, 2.0))


@pytest.mark.parametrize("name, contacts", [("std_1", 4), ("stk_1", 5)])
def test_slice_is_built_inside_its_frame(name, contacts):
    cell = slice.generate(topologies.get(name))
    assert cell.properties["FIXED_BBOX"] == f"0 0 {round(frame.WIDTH * 200)} {round(H * 200)}"
    ports = {label.text: label.port for label in cell.labels if label.port}
    assert ports == {"A": 1, "VGND": 2, "VPWR": 3, "X": 4}
    assert len(cell.shapes("ndiff")) == len(cell.shapes("pdiff")) == 2
    assert len(cell.shapes("polycont")) == contacts
    for layer in ("ndiff", "pdiff", "poly", "polycont"):
        assert max(x1 for _, _, x1, _ in cell.shapes(layer)) < slice.TAP_N[0]


def test_column_stacks_eight_slices_with_tap_labels():
    cell = column.col8(topologies.get("std_1"))
    assert [use.y for use in cell.uses] == pytest.approx([k * H for k in range(8)])
    assert [label.text for label in cell.labels if not label.port] == [f"t{k}" for k in range(1, 8)]
