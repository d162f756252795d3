# ----------------------------------------------------------------------------
# test_frame.py : frame constants, keep-outs and the chain generator
# ----------------------------------------------------------------------------
import math

import pytest

from uprise import frame, topologies
from uprise.layout import chain, column, pieces
from uprise.magic import LayoutError, MagCell
from uprise.topologies import Stage, Topology

W, H = frame.WIDTH, frame.HEIGHT


def cell_with(layer, x0, y0, x1, y1):
    cell = MagCell("t")
    cell.rect(layer, x0, y0, x1, y1)
    return cell


# ============================================================================
# Constants
# ============================================================================

def test_constants_fit_together():
    assert math.isclose(W / frame.SITE, round(W / frame.SITE))
    assert frame.W_IO >= 0.26
    assert frame.Y_NWELL >= frame.NWELL_FROM_BOTTOM
    assert round(frame.Y_PDIFF - frame.Y_NWELL, 6) >= 0.18
    assert frame.Y_NDIFF >= frame.KEEPOUT["ndiff"][0]
    assert pieces.TAP_P[1][1] <= frame.Y_NWELL - 0.13
    assert pieces.TAP_N[0][1] <= W - 0.18


def test_width_is_the_first_multiple_of_a_site_that_holds_every_row():
    widest = max(chain.need(topologies.get(name)) for name in topologies.TABLE)
    assert widest <= W
    assert widest > W - frame.SITE


# ============================================================================
# Keep-outs
# ============================================================================

@pytest.mark.parametrize("layer", sorted(frame.KEEPOUT_OF))
def test_keepout_line_is_accepted_and_just_inside_refused(layer):
    bottom, top = frame.KEEPOUT[frame.KEEPOUT_OF[layer]]
    x0, x1 = 2.0, 2.5
    pieces.check_frame(cell_with(layer, x0, bottom, x1, 1.0))
    pieces.check_frame(cell_with(layer, x0, 2.0, x1, H - top))
    with pytest.raises(LayoutError, match="within"):
        pieces.check_frame(cell_with(layer, x0, round(bottom - 0.005, 3), x1, 1.0))
    with pytest.raises(LayoutError, match="within"):
        pieces.check_frame(cell_with(layer, x0, 2.0, x1, round(H - top + 0.005, 3)))


def test_well_band_reaches_the_top_edge_only():
    pieces.check_frame(cell_with("nwell", 0, frame.NWELL_FROM_BOTTOM, W, H))
    with pytest.raises(LayoutError, match="nwell"):
        pieces.check_frame(cell_with("nwell", 0, round(frame.NWELL_FROM_BOTTOM - 0.005, 3), W, H))
    with pytest.raises(LayoutError, match="reaches a y edge"):
        pieces.check_frame(cell_with("pwell", 0, 1.0, W, H))


def test_edge_layers_reach_the_edges_only_in_their_band():
    x0, x1 = frame.X_IO - frame.W_IO / 2, frame.X_IO + frame.W_IO / 2
    pieces.check_frame(cell_with("metal2", x0, 0, x1, H))
    with pytest.raises(LayoutError, match="reaches a y edge"):
        pieces.check_frame(cell_with("metal2", x0 + 0.005, 2.0, x1 + 0.005, H))
    pieces.check_frame(cell_with("metal1", 0, 0, frame.RAIL, H))
    with pytest.raises(LayoutError, match="within"):
        pieces.check_frame(cell_with("metal1", 0, 0, frame.RAIL + 0.005, H))


def test_shape_outside_the_outline_is_refused():
    with pytest.raises(LayoutError, match="leaves"):
        pieces.check_frame(cell_with("metal1", W - 0.2, 1.0, W + 0.005, 2.0))


# ============================================================================
# Chains
# ============================================================================

@pytest.mark.parametrize("name", sorted(topologies.TABLE))
def test_chain_is_built_inside_its_frame(name):
    topology = topologies.get(name)
    cell = chain.generate(topology)
    assert cell.properties["FIXED_BBOX"] == f"0 0 {round(W * 200)} {round(H * 200)}"
    ports = {label.text: label.port for label in cell.labels if label.port}
    assert ports == {"A": 1, "VGND": 2, "VPWR": 3, "X": 4}
    gates = sum(stage.stack * stage.fingers + stage.caps for stage in topology.stages)
    assert len([box for box in cell.shapes("poly") if box[3] - box[1] > 1.0]) == gates
    assert len(cell.shapes("polycont")) == len(topology.stages)


def test_first_gate_contact_sits_on_the_io_track():
    island = chain.islands(topologies.get("std_1"))[0]
    assert island.pad + 0.085 == pytest.approx(frame.X_IO)


@pytest.mark.parametrize("name", ["std_1", "stk_1"])
def test_every_stage_is_drawn_alike(name):
    """Each stage is the first one moved along x, so both edges of A meet the same access."""
    islands = chain.islands(topologies.get(name))
    first = islands[0]
    for island in islands[1:]:
        assert island.items == first.items
        offset = island.x0 - first.x0
        assert [x - offset for x in island.xs] == pytest.approx(first.xs)


def test_links_run_from_each_drain_to_the_next_contact():
    islands = chain.islands(topologies.get("std_1"))
    cell = chain.generate(topologies.get("std_1"))
    links = [box for box in cell.shapes("locali") if box[3] - box[1] < 0.2 and box[2] - box[0] > 0.4]
    spans = sorted(round(x, 4) for box in links for x in (box[0], box[2]))
    expected = sorted(round(x, 4) for a, b in zip(islands, islands[1:]) for x in (a.drain, b.pad + 0.17))
    assert spans == expected


def test_cap_units_sit_ahead_of_the_stage_they_load():
    islands = chain.islands(topologies.get("cap_1"))
    caps = [sum(1 for kind, _ in island.items if kind == "G") - 1 for island in islands]
    assert caps == [0, 1, 2, 1]


def test_wide_nfet_is_refused():
    wide = Topology("std_1", "slice", tuple(Stage(0.50, 1.09) for _ in range(4)))
    with pytest.raises(LayoutError, match="gate contact row"):
        chain.generate(wide)


def test_tall_pfet_is_refused():
    tall = Topology("std_1", "slice", tuple(Stage(0.42, 1.70) for _ in range(4)))
    with pytest.raises(LayoutError, match="end cap"):
        chain.generate(tall)


def test_chain_too_long_for_the_frame_is_refused():
    long = Topology("std_1", "slice", tuple(Stage(0.42, 1.09, stack=2, caps=2) for _ in range(3))
                    + (Stage(0.42, 1.09, stack=2, fingers=2),))
    with pytest.raises(LayoutError, match="past"):
        chain.generate(long)


def test_column_stacks_eight_slices_with_tap_labels():
    cell = column.col8(topologies.get("std_1"))
    assert [use.y for use in cell.uses] == pytest.approx([k * H for k in range(8)])
    assert [label.text for label in cell.labels if not label.port] == [f"t{k}" for k in range(1, 8)]
