# ----------------------------------------------------------------------------
# test_topologies.py : topology table
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from uprise import topologies
from uprise.topologies import Stage, Topology, TopologyError, Trim


def slice_of(*stages):
    return Topology("std_1", "slice", tuple(stages))


def four(**values):
    return slice_of(*(Stage(**{"wn": 0.42, "wp": 1.09, **values}) for _ in range(4)))


def test_nfet_under_042_is_refused_and_042_accepted():
    with pytest.raises(TopologyError, match="nfet width 0.41 um is under 0.42 um"):
        four(wn=0.41).check()
    assert four(wn=0.42).check().stages[0].wn == 0.42


def test_other_limits():
    with pytest.raises(TopologyError, match="pfet width"):
        four(wp=0.415).check()
    with pytest.raises(TopologyError, match="gate length"):
        four(l=0.145).check()
    with pytest.raises(TopologyError, match="4 stages, not 3"):
        slice_of(*(Stage(0.42, 1.09) for _ in range(3))).check()
    with pytest.raises(TopologyError, match="out of range"):
        four(fingers=4).check()
    with pytest.raises(TopologyError, match="kind"):
        Topology("std_1", "nokit", ()).check()


def test_stage_4_takes_no_cap_units():
    stages = [Stage(0.42, 1.09)] * 3 + [Stage(0.42, 1.09, caps=1)]
    with pytest.raises(TopologyError, match="stage 4 takes no cap units"):
        slice_of(*stages).check()


def test_narrowed_pfet_must_be_snapped():
    """Two thirds of 1.09 um is off the grid; the snapped 0.725 um is a legal width."""
    stages = [Stage(0.42, 1.09), Stage(0.42, 1.09 * 2 / 3), Stage(0.42, 1.09), Stage(0.42, 1.09)]
    with pytest.raises(TopologyError, match="grid"):
        slice_of(*stages).check()
    stages[1] = Stage(0.42, 0.725)
    assert slice_of(*stages).check().stages[1].wp == 0.725


def test_unknown_topology_fails():
    with pytest.raises(TopologyError, match="no topology 'nokit_1'"):
        topologies.get("nokit_1")


def test_rows_of_the_table():
    std = topologies.get("std_1")
    assert (std.cell, std.column) == ("uprise_dly4_std_1", "uprise_col8_std_1")
    for name in ("std_1", "stk_1", "cap_1"):
        stage = topologies.get(name).stages[0]
        assert topologies.PN_FIRST_PASS - 0.01 <= stage.wp / stage.wn <= topologies.PN_LARGEST
    low, high = topologies.PN_FLAVOUR_BAND
    for name in ("hvt_1", "lvt_1"):
        row = topologies.get(name)
        first = topologies.PN_FIRST_PASS_OF[(row.nfet, row.pfet)]
        for stage in row.stages:
            assert first * low <= stage.wp / stage.wn <= first * high
    assert [(trim.node, trim.side) for trim in std.trims] == [(3, "left")]
    assert [stage.fingers for stage in topologies.get("std_2").stages] == [1, 1, 1, 2]
    caps = [stage.caps for stage in topologies.get("cap_1").stages]
    assert caps[0] - caps[1] + caps[2] - caps[3] == 0
    with pytest.raises(dataclasses.FrozenInstanceError):
        std.name = "std_2"


def test_library_and_trial_sets_are_apart():
    assert not set(topologies.LIBRARY) & set(topologies.TRIAL)
    assert [t.name for t in topologies.built()] == list(topologies.LIBRARY)


# ============================================================================
# First-order skew load
# ============================================================================

def test_skew_load_by_hand():
    # node loads of 2, 3, 3 and 1 input gates, stage 4 of two fingers: 2 - 3 + 3 - 1/2
    stages = [Stage(0.42, 1.09, caps=1), Stage(0.42, 1.09, caps=2), Stage(0.42, 1.09, caps=1),
              Stage(0.42, 1.09, fingers=2)]
    assert topologies.skew_load(slice_of(*stages[:3], Stage(0.42, 1.09))) == 0
    assert topologies.skew_load(slice_of(*stages)) == pytest.approx(1.5)
    assert topologies.skew_load(four()) == 0


@pytest.mark.parametrize("name", ["std_1", "stk_1", "cap_1"])
def test_drive_1_rows_cancel(name):
    assert topologies.skew_load(topologies.get(name)) == 0


# Listed misses: stage 4's two fingers halve its coefficients while node 3 carries
# both of their gates, so 1.5 input gates stay uncancelled (design review H2).
@pytest.mark.xfail(strict=True, reason="H2: drive 2 leaves 1.5 input gates of skew load")
@pytest.mark.parametrize("name", ["std_2", "stk_2", "cap_2"])
def test_drive_2_rows_cancel(name):
    assert topologies.skew_load(topologies.get(name)) == 0


# ============================================================================
# Buffer and end cap rows
# ============================================================================

def test_buffer_and_end_cap_rows():
    buffer, end = topologies.get("clkbuf_1"), topologies.get("endcap_1")
    assert (buffer.cell, end.cell) == ("uprise_clkbuf_1", "uprise_endcap_1")
    assert [stage.caps for stage in buffer.stages] == [0, 0]
    assert [stage.caps for stage in topologies.get("clkbuf_cap_1").stages] == [1, 0]
    assert end.stages == () and end.decap.gates == 4


def test_garbled_buffer_and_end_cap_rows_are_refused():
    with pytest.raises(TopologyError, match="2 stages, not 3"):
        Topology("clkbuf_1", "buffer", (Stage(0.42, 1.09),) * 3).check()
    with pytest.raises(TopologyError, match="stage 2 takes no cap units"):
        Topology("clkbuf_1", "buffer", (Stage(0.42, 1.09), Stage(0.42, 1.09, caps=1))).check()
    with pytest.raises(TopologyError, match="only an end cap, has decap"):
        Topology("endcap_1", "endcap").check()
    with pytest.raises(TopologyError, match="only an end cap, has decap"):
        Topology("clkbuf_1", "buffer", (Stage(0.42, 1.09),) * 2, decap=topologies.ENDCAP_1.decap).check()
    with pytest.raises(TopologyError, match="0 stages, not 1"):
        Topology("endcap_1", "endcap", (Stage(0.42, 1.09),), decap=topologies.ENDCAP_1.decap).check()
    with pytest.raises(TopologyError, match="decap length 0.1 um"):
        Topology("endcap_1", "endcap", decap=topologies.Decap(4, 0.1, 0.42, 1.255)).check()
    with pytest.raises(TopologyError, match="off the 0.005 um grid"):
        Topology("endcap_1", "endcap", decap=topologies.Decap(4, 1.2, 0.42, 1.2525)).check()


def test_columns_bring_their_end_cap_and_buffer():
    names = [topology.name for topology in topologies.with_column_cells([topologies.get("stk_2")])]
    assert names == ["endcap_1", "clkbuf_stk_2", "stk_2"]
    plain = dataclasses.replace(topologies.get("std_2"), buffer=None)
    assert [topology.name for topology in topologies.with_column_cells([plain])] == ["endcap_1", "clkbuf_1", "std_2"]
    assert [t.name for t in topologies.with_column_cells([topologies.get("clkbuf_1")])] == ["clkbuf_1"]
    assert [t.name for t in topologies.with_column_cells(topologies.built())] == list(topologies.LIBRARY)


# ============================================================================
# Trims
# ============================================================================

def trimmed(*trims):
    return dataclasses.replace(topologies.get("std_1"), trims=trims)


@pytest.mark.parametrize("length, accepted", [(0.10, True), (0.095, False), (0.62, True), (0.625, False)])
def test_trim_length_just_inside_and_just_past(length, accepted):
    if accepted:
        assert trimmed(Trim(3, 4, length)).check().trims[0].length == length
    else:
        with pytest.raises(TopologyError, match="finger length"):
            trimmed(Trim(3, 4, length)).check()


@pytest.mark.parametrize("trims, match", [
    ((Trim(4, 4, 0.3),), "inner node, 1 to 3"),
    ((Trim(0, 4, 0.3),), "inner node, 1 to 3"),
    ((Trim(3, 0, 0.3),), "0 VPWR fingers"),
    ((Trim(3, 4, 0.3, "up"),), "not left or right"),
    ((Trim(3, 4, 0.3025),), "off the 0.005 um grid"),
    ((Trim(3, 4, 0.3), Trim(3, 1, 0.3)), "two trims on one side of one node"),
])
def test_garbled_trims_are_refused(trims, match):
    with pytest.raises(TopologyError, match=match):
        trimmed(*trims).check()


def test_only_a_slice_names_its_column_buffer():
    assert topologies.column_buffer(topologies.get("stk_1")).name == "clkbuf_stk_1"
    assert topologies.column_buffer(dataclasses.replace(topologies.get("stk_2"), buffer=None)).name == \
        topologies.COLUMN_BUFFER
    with pytest.raises(TopologyError, match="only a delay slice"):
        dataclasses.replace(topologies.get("clkbuf_1"), buffer="clkbuf_1").check()
