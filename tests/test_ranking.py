# ----------------------------------------------------------------------------
# test_ranking.py : duty loss of a 1 ns line and its ranking key
# ----------------------------------------------------------------------------
import math

import pytest

from uprise.study import ranking
from uprise.study.readings import ReportError

SS = "ss_100C_1v60"
KIT = "sky130_fd_sc_hd__clkdlybuf4s15_1"


# ============================================================================
# Key
# ============================================================================

def test_key_worked_by_hand():
    # 250 ps slices: N = 4, loss 4 x 5 + 3 x 2 x 20 = 140 ps, key 140 x sqrt(4 x 18.77)
    assert ranking.line_loss(250.0, -5.0, 20.0) == pytest.approx((4.0, 140.0))
    assert ranking.key(250.0, -5.0, 20.0, 18.77) == pytest.approx(140.0 * math.sqrt(75.08))
    # the sign of m does not matter, and a slower slice gives fewer of them
    assert ranking.key(250.0, 5.0, 20.0, 18.77) == ranking.key(250.0, -5.0, 20.0, 18.77)
    assert ranking.line_loss(500.0, 0.0, 20.0)[1] == pytest.approx(3 * math.sqrt(2) * 20.0)


@pytest.mark.parametrize("args, match", [((0.0, 1.0, 1.0, 1.0), "no line"), ((250.0, 1.0, -1.0, 1.0), "not a spread"),
                                         ((250.0, 1.0, 1.0, 0.0), "no key")])
def test_key_of_impossible_figures_fails(args, match):
    with pytest.raises(ReportError, match=match):
        ranking.key(*args)


def row(name, key):
    return {"name": name, "key": key}


@pytest.mark.parametrize("order", [0, 1])
def test_least_key_first_in_either_order(order):
    rows = [row("std_1", 900.0), row("lvt_1", 300.0)]
    assert [item["name"] for item in ranking.ranked(rows[::1 - 2 * order])] == ["lvt_1", "std_1"]


def test_tie_keeps_the_names_in_order():
    assert [item["name"] for item in ranking.ranked([row("std_1", 5.0), row("cap_1", 5.0)])] == ["cap_1", "std_1"]


def test_priced_row_sets_the_bare_key_beside():
    priced = ranking.priced("std_1", "topology", (250.0, -5.0), (240.0, 0.1), 20.0, 18.77, 18.77)
    assert priced["key"] == pytest.approx(ranking.key(250.0, -5.0, 20.0, 18.77))
    assert priced["bare_key"] == pytest.approx(ranking.key(240.0, 0.1, 20.0, 18.77))
    assert priced["line_area"] == pytest.approx(4.0 * 18.77)


# ============================================================================
# Completeness
# ============================================================================

def table(reason=None, **rows):
    figures = {name: {"kind": kind, "samples": samples, "sigma": 17.0} for name, (kind, samples) in rows.items()}
    return "the run", figures, reason


def test_complete_run_ranks():
    assert ranking.missing(table(std_1=("topology", 50), clkdlybuf4s15_1=("kit", 50)),
                           ["std_1"], ["clkdlybuf4s15_1"]) == []


@pytest.mark.parametrize("mismatch, match", [
    (table(std_1=("topology", 50)), "no figures of clkdlybuf4s15_1"),
    (table(std_1=("topology", 49), clkdlybuf4s15_1=("kit", 50)), "std_1 has 49 samples, under 50"),
    (table(std_1=("topology", 50), clkdlybuf4s15_1=("topology", 50)), "as a topology, not a kit"),
    (table("hvt_1: signoff sim exited with 1.", std_1=("topology", 50), clkdlybuf4s15_1=("kit", 50)), "exited"),
])
def test_missing_short_or_failed_run_does_not_rank(mismatch, match):
    problems = ranking.missing(mismatch, ["std_1"], ["clkdlybuf4s15_1"])
    assert len(problems) == 1 and match in problems[0]


# ============================================================================
# Rows
# ============================================================================

def entry():
    return {"name": "std_1", "cell": "uprise_dly4_std_1", "own_area": 18.768, "nearest": KIT,
            "corners": {SS: {"mean": 275.0, "rise_minus_fall": 0.04}},
            "loaded_ss": {"delay": 290.0, "rise_minus_fall": -5.3}}


def kit_row(valid=True, **figures):
    values = {"tplh": 330.0, "tphl": 326.0, "rise_minus_fall": 4.0, "delay_loaded": 340.0,
              "rise_minus_fall_loaded": 6.0, **figures}
    return {"cell": KIT, "corner": SS, "lost_at": 0, "valid": valid, "figures": values}


def test_rows_price_each_topology_on_its_frame_and_each_kit_cell_once():
    second = dict(entry(), name="hvt_1", cell="uprise_dly4_hvt_1")
    mismatch = table(std_1=("topology", 50), hvt_1=("topology", 50), clkdlybuf4s15_1=("kit", 50))
    rows = ranking.rows([entry(), second], {(KIT, SS): kit_row()}, mismatch)
    names = [item["name"] for item in rows]
    assert sorted(names) == ["clkdlybuf4s15_1", "hvt_1", "std_1"]
    std = next(item for item in rows if item["name"] == "std_1")
    assert std["area"] == pytest.approx(7.82 * 3.40) and std["own_area"] == pytest.approx(18.768)
    assert std["key"] == pytest.approx(ranking.key(290.0, -5.3, 17.0, 7.82 * 3.40))
    assert std["bare_key"] == pytest.approx(ranking.key(275.0, 0.04, 17.0, 7.82 * 3.40))
    kit = next(item for item in rows if item["kind"] == "kit")
    assert kit["delay"] == 340.0 and kit["mean"] == 6.0 and kit["bare_delay"] == pytest.approx(328.0)


def test_kit_row_without_its_loaded_figures_or_not_valid_fails():
    mismatch = table(std_1=("topology", 50), clkdlybuf4s15_1=("kit", 50))
    bad = kit_row()
    del bad["figures"]["delay_loaded"]
    with pytest.raises(ReportError, match="delay_loaded"):
        ranking.rows([entry()], {(KIT, SS): bad}, mismatch)
    with pytest.raises(ReportError, match="not valid"):
        ranking.rows([entry()], {(KIT, SS): kit_row(valid=False)}, mismatch)
