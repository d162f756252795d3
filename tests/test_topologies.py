# ----------------------------------------------------------------------------
# test_topologies.py : topology table
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from uprise import topologies
from uprise.topologies import Topology, TopologyError


def test_nfet_under_042_is_refused():
    with pytest.raises(TopologyError, match="nfet width 0.41 um is under 0.42 um"):
        Topology("std_1", stages=4, wn=0.41, wp=1.09).check()


def test_nfet_of_042_is_accepted():
    assert Topology("std_1", stages=4, wn=0.42, wp=1.09).check().wn == 0.42


def test_other_limits():
    with pytest.raises(TopologyError, match="pfet width"):
        Topology("std_1", stages=4, wn=0.42, wp=0.415).check()
    with pytest.raises(TopologyError, match="four stages"):
        Topology("std_1", stages=3, wn=0.42, wp=1.09).check()
    with pytest.raises(TopologyError, match="grid"):
        Topology("std_1", stages=4, wn=0.4225, wp=1.09).check()


def test_unknown_topology_fails():
    with pytest.raises(TopologyError, match="no topology 'nokit_1'"):
        topologies.get("nokit_1")


def test_std_1_row():
    std = topologies.get("std_1")
    assert (std.cell, std.column) == ("uprise_dly4_std_1", "uprise_col8_std_1")
    assert std.wp / std.wn == pytest.approx(topologies.PN_FIRST_PASS, abs=0.01)
    with pytest.raises(dataclasses.FrozenInstanceError):
        std.wn = 0.5
