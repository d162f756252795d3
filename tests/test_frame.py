# ----------------------------------------------------------------------------
# test_frame.py : frame constants, keep-outs and the chain generator
# ----------------------------------------------------------------------------
import dataclasses
import math

import pytest

from uprise import frame, topologies
from uprise.layout import chain, column, endcap, pieces
from uprise.magic import LayoutError, MagCell
from uprise.topologies import Stage, Topology, Trim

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


@pytest.mark.parametrize("name", ["std_1", "stk_1", "cap_1", "std_2", "stk_2", "cap_2"])
def test_column_buffer_copies_the_slice_input_and_the_load_of_node_3(name):
    slice_ = topologies.get(name)
    buffer = topologies.column_buffer(slice_)
    first, third, last = slice_.stages[0], slice_.stages[2], slice_.stages[3]
    entry, exit_ = buffer.stages
    assert (entry.wn, entry.l, entry.stack, entry.fingers) == (first.wn, first.l, first.stack, first.fingers)
    assert abs(entry.wp - first.wp) <= 0.06
    assert entry.caps == third.caps
    assert [(trim.fingers > 0) for trim in buffer.trims if trim.node == 1] == \
        [True] * len([trim for trim in slice_.trims if trim.node == 3])
    assert (exit_.wn, exit_.l, exit_.stack, exit_.fingers) == (last.wn, last.l, last.stack, last.fingers)
    assert abs(exit_.wp - last.wp) <= 0.02
    cell = chain.generate(buffer)
    assert ports_of(cell) == {"A": 1, "VGND": 2, "VPWR": 3, "X": 4}
    assert len(cell.shapes("polycont")) == 2


# ============================================================================
# Trim combs
# ============================================================================

def comb_fingers(cell):
    """Node fingers rising from the bar and VPWR fingers hung from the strap, as met1 boxes."""
    boxes = [box for box in cell.shapes("metal1") if round(box[2] - box[0], 4) == frame.TRIM_WIDTH]
    hung = [box for box in boxes if box[1] == frame.TRIM_LOW and box[3] == frame.STRAP_VPWR[0]]
    rising = [box for box in boxes if box[1] == frame.TRIM_BAR[0]]
    return rising, hung


def test_std_comb_has_its_fingers_under_the_x_jog():
    topology = topologies.get("std_1")
    trim = topology.trims[0]
    rising, hung = comb_fingers(chain.generate(topology))
    assert (len(rising), len(hung)) == (trim.fingers + 1, trim.fingers)
    assert {box[3] for box in rising} == {round(frame.TRIM_LOW + trim.length, 4)}
    assert max(box[3] for box in rising) <= frame.Y_X_JOG[0]
    gaps = sorted(box[0] for box in rising + hung)
    assert all(round(b - a, 4) == frame.TRIM_PITCH for a, b in zip(gaps, gaps[1:]))


def test_longest_finger_stops_at_the_x_jog_and_the_bar_clears_the_pads():
    assert frame.TRIM_LOW + frame.TRIM_LENGTH[1] == pytest.approx(frame.Y_X_JOG[0])
    pad_top = frame.Y_GATE + 0.13
    assert frame.TRIM_BAR[0] - pad_top >= 0.14 - 1e-9
    assert frame.TRIM_LOW - frame.TRIM_BAR[1] >= 0.14 - 1e-9


def test_comb_taps_its_node_on_the_link():
    topology = topologies.get("std_1")
    islands = chain.islands(topology)
    comb = chain.combs(topology, islands)[0]
    mcons = [box for box in chain.generate(topology).shapes("viali")
             if round((box[1] + box[3]) / 2, 4) == frame.Y_GATE and comb.spine[0] < box[0] < comb.spine[1]]
    assert len(mcons) == 1
    assert islands[2].drain <= mcons[0][0] and mcons[0][2] <= islands[3].pad + 0.17


def with_trims(*trims):
    return dataclasses.replace(topologies.get("std_1"), trims=trims)


def test_combs_that_meet_or_leave_the_rails_are_refused():
    chain.generate(with_trims(Trim(1, 2, 0.3, "right"), Trim(3, 1, 0.3, "left")))
    with pytest.raises(LayoutError, match="runs into the trim on node 3"):
        chain.generate(with_trims(Trim(1, 3, 0.3, "right"), Trim(3, 1, 0.3, "left")))
    chain.generate(with_trims(Trim(1, 1, 0.3, "left")))
    with pytest.raises(LayoutError, match="outside"):
        chain.generate(with_trims(Trim(1, 2, 0.3, "left")))
    chain.generate(with_trims(Trim(3, 6, 0.3, "right")))
    with pytest.raises(LayoutError, match="outside"):
        chain.generate(with_trims(Trim(3, 7, 0.3, "right")))


def test_a_node_takes_a_comb_on_each_side_of_one_spine():
    topology = with_trims(Trim(2, 2, 0.3, "left"), Trim(2, 6, 0.3, "right"))
    left, right = chain.combs(topology, chain.islands(topology))
    assert left.spine == right.spine
    assert left.x1 == pytest.approx(left.spine[0] + frame.TRIM_WIDTH) and right.x0 == left.spine[0]
    rising, hung = comb_fingers(chain.generate(topology))
    assert (len(set(rising)), len(set(hung))) == (3 + 7 - 1, 8)
    with pytest.raises(LayoutError, match="the trim on node 2 runs into the trim on node 1"):
        chain.generate(with_trims(Trim(2, 2, 0.3, "left"), Trim(1, 1, 0.3, "right")))


def test_a_comb_past_the_chain_widens_its_need():
    assert chain.need(with_trims(Trim(3, 8, 0.3, "right"))) > chain.need(topologies.get("std_1"))
    assert chain.need(with_trims(Trim(3, 1, 0.3, "left"))) == chain.need(dataclasses.replace(
        topologies.get("std_1"), trims=()))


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


# ============================================================================
# Device flavours
# ============================================================================

IMPLANT_SPACE = 0.38    # lvtn.2, hvtp.2 and lvtn.9


def test_implant_keepouts_add_up_to_the_spacing_across_every_junction():
    keepout = frame.KEEPOUT
    for below, above in (("hvtp", "lvtn"), ("lvtn", "hvtp"), ("lvtn", "lvtn"), ("hvtp", "hvtp")):
        assert keepout[below][1] + keepout[above][0] >= IMPLANT_SPACE - 1e-9
    assert math.isclose(frame.Y_NDIFF - frame.IMPLANT_GROW, keepout["lvtn"][0])


@pytest.mark.parametrize("layer", sorted(frame.IMPLANT_OF))
def test_implant_keepout_line_is_accepted_and_just_inside_refused(layer):
    bottom, top = frame.KEEPOUT[frame.IMPLANT_OF[layer]]
    grow = frame.IMPLANT_GROW
    low, high = round(bottom + grow, 3), round(H - top - grow, 3)
    pieces.check_frame(cell_with(layer, 2.0, low, 2.15, high))
    with pytest.raises(LayoutError, match="keep-outs"):
        pieces.check_frame(cell_with(layer, 2.0, round(low - 0.005, 3), 2.15, high))
    with pytest.raises(LayoutError, match="keep-outs"):
        pieces.check_frame(cell_with(layer, 2.0, low, 2.15, round(high + 0.005, 3)))


@pytest.mark.parametrize("name, layer, other", [("hvt_1", "pfethvt", "nfetlvt"), ("lvt_1", "nfetlvt", "pfethvt")])
def test_each_gate_of_a_flavour_is_drawn_as_its_type(name, layer, other):
    cell = chain.generate(topologies.get(name))
    gates = cell.shapes(layer)
    assert len(gates) == 4 and not cell.shapes(other) and not cell.shapes("pfetlvt")
    for x0, y0, x1, y1 in gates:
        assert math.isclose(x1 - x0, frame.GATE_L)
    assert not chain.generate(topologies.get("std_1")).shapes(layer)


def test_hvt_pfet_past_its_strip_is_refused():
    row = topologies.get("hvt_1")
    tall = dataclasses.replace(row, stages=tuple(dataclasses.replace(s, wp=1.535) for s in row.stages))
    with pytest.raises(LayoutError, match="hvtp"):
        chain.generate(tall)
    chain.generate(dataclasses.replace(row, stages=tuple(dataclasses.replace(s, wp=1.53) for s in row.stages)))


@pytest.mark.parametrize("name", ["hvt_1", "lvt_1"])
def test_flavour_buffer_shares_the_devices_and_input_of_its_slice(name):
    row = topologies.get(name)
    buffer = topologies.column_buffer(row)
    assert (buffer.nfet, buffer.pfet) == (row.nfet, row.pfet)
    for own, copied in zip(buffer.stages, (row.stages[0], row.stages[3])):
        assert (own.wn, own.l, own.stack, own.fingers) == (copied.wn, copied.l, copied.stack, copied.fingers)
        assert abs(own.wp / copied.wp - 1) <= 0.1


def test_abutment_stack_meets_every_ordered_pair_of_flavours():
    names = column.STACKS["uprise_trial_flavours"]
    flavours = ("std_1", "hvt_1", "lvt_1")
    assert column.pairs(names) >= {(below, above) for below in flavours for above in flavours}
    cell = column.stack("uprise_trial_flavours", names)
    assert [use.cell for use in cell.uses][1:-1] == [topologies.get(name).cell for name in names]
    assert {use.cell for use in (cell.uses[0], cell.uses[-1])} == {"uprise_endcap_1"}
