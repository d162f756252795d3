# ----------------------------------------------------------------------------
# test_frame.py : frame constants, keep-outs and the chain generator
# ----------------------------------------------------------------------------
import math

import pytest

from uprise import frame, topologies
from uprise.layout import chain, column, endcap, pieces
from uprise.magic import LayoutError, MagCell
from uprise.topologies import Stage, Topology

W, H = frame.WIDTH, frame.HEIGHT
CHAINS = sorted(name for name, row in topologies.TABLE.items() if row.kind != "endcap")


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
    widest = max(chain.need(topologies.get(name)) for name in CHAINS)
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

@pytest.mark.parametrize("name", CHAINS)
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




# ============================================================================
# Clock buffer and end cap
# ============================================================================

def ports_of(cell):
    return {label.text: label.port for label in cell.labels if label.port}


def test_clock_buffer_is_two_std_stages_with_one_cap_unit_between():
    buffer = topologies.get("clkbuf_1")
    cell = chain.generate(buffer)
    assert cell.name == "uprise_clkbuf_1"
    assert ports_of(cell) == {"A": 1, "VGND": 2, "VPWR": 3, "X": 4}
    std = topologies.get("std_1").stages[0]
    assert [(stage.wn, stage.wp, stage.l) for stage in buffer.stages] == [(std.wn, std.wp, std.l)] * 2
    first, second = chain.islands(buffer)
    assert second.items == [("S", 0.17), ("G", 0.15)] + first.items
    assert len(cell.shapes("polycont")) == 2
    assert chain.need(buffer) == pytest.approx(3.70)


def test_end_cap_has_rails_only_and_passes_the_io_track_through():
    cell = endcap.generate(topologies.get("endcap_1"))
    assert ports_of(cell) == {"VGND": 2, "VPWR": 3}
    x0, x1 = round(frame.X_IO - frame.W_IO / 2, 4), round(frame.X_IO + frame.W_IO / 2, 4)
    assert (x0, 0.0, x1, H) in [tuple(round(v, 4) for v in box) for box in cell.shapes("metal2")]
    assert len(cell.shapes("metal2")) == 1
    assert not [label for label in cell.labels if label.layer == "metal2"]


def test_end_cap_gates_fill_the_frame_in_both_rows():
    decap = topologies.get("endcap_1").decap
    cell = endcap.generate(topologies.get("endcap_1"))
    gates = [box for box in cell.shapes("poly") if round(box[2] - box[0], 4) == decap.l]
    assert len(gates) == 2 * decap.gates
    n_gates = [box for box in gates if box[3] < frame.Y_NWELL]
    assert len(n_gates) == decap.gates
    strip = endcap.island(decap)
    assert strip.x0 == pieces.X_FIRST and strip.x1 <= pieces.X_LAST
    n_top, _, n_poly_top, p_poly_bottom, _, p_bottom, p_top = endcap.rows_in_y(decap)
    assert round(p_poly_bottom - n_poly_top, 4) == 0.21
    assert round(p_top - p_bottom, 4) == decap.wp
    assert p_top + 0.13 <= H - frame.KEEPOUT["poly"][1] + 1e-9


def end_cap(**values):
    fields = {"gates": 4, "l": 1.2, "wn": 0.42, "wp": 1.255, **values}
    return Topology("endcap_1", "endcap", decap=topologies.Decap(**fields))


def test_end_cap_just_too_full_is_refused():
    endcap.generate(end_cap(wp=1.255))
    with pytest.raises(LayoutError, match="end cap"):
        endcap.generate(end_cap(wp=1.26))
    with pytest.raises(LayoutError, match="past"):
        endcap.generate(end_cap(l=1.205))
    with pytest.raises(LayoutError, match="of the well"):
        endcap.generate(end_cap(wn=0.62, wp=0.9))


# ============================================================================
# Columns
# ============================================================================

def test_column_order_from_the_bottom():
    order = [name for _, name in column.positions(topologies.get("std_1"))]
    assert order == (["uprise_endcap_1", "uprise_clkbuf_1"] + ["uprise_dly4_std_1"] * 8
                     + ["uprise_clkbuf_1", "uprise_endcap_1"])


@pytest.mark.parametrize("name", ["std_1", "stk_1", "cap_1"])
def test_final_column_stacks_twelve_cells_with_taps_at_the_slice_junctions(name):
    cell = column.col8(topologies.get(name))
    assert [use.y for use in cell.uses] == pytest.approx([k * H for k in range(12)])
    assert cell.properties["FIXED_BBOX"] == f"0 0 {round(W * 200)} {round(40.80 * 200)}"
    taps = {label.text: (label.box[1] + label.box[3]) / 2 / 200 for label in cell.labels if not label.port}
    assert taps == pytest.approx({f"t{k}": 6.80 + k * H for k in range(9)})
    assert ports_of(cell) == {"A": 1, "VGND": 2, "VPWR": 3, "X": 4}
    pins = {label.text: label.box for label in cell.labels if label.text in ("A", "X")}
    assert pins["A"][1] == 0 and pins["X"][3] == round(40.80 * 200)


def test_column_of_a_buffer_is_refused():
    with pytest.raises(LayoutError, match="holds delay slices"):
        column.col8(topologies.get("clkbuf_1"))
