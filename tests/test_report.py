# ----------------------------------------------------------------------------
# test_report.py : worst-corner picker, ranking and report inputs
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from uprise.study import report
from uprise.study.report import ReportError

CASES = Path(__file__).parent / "cases" / "report"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


def flat(value):
    return {k: value for k in range(1, 9)}


# ============================================================================
# Worst corner
# ============================================================================

@pytest.mark.parametrize("first, second, corner", [(1.0, 2.0, SS), (2.0, 1.0, TT)])
def test_worst_corner_in_both_orders(first, second, corner):
    picked = report.worst({TT: {**flat(0.1), 3: first}, SS: {**flat(0.1), 6: second}})
    assert picked == (2.0, corner, 3 if corner == TT else 6)


@pytest.mark.parametrize("order", [(TT, SS), (SS, TT)])
def test_worst_slice_in_both_orders_of_the_input(order):
    values = {TT: {**flat(0.2), 2: 0.9, 7: 1.3}, SS: flat(0.5)}
    shuffled = {corner: dict(reversed(list(values[corner].items()))) for corner in order}
    assert report.worst(shuffled) == (1.3, TT, 7)


def test_tie_keeps_the_first_corner_and_slice():
    assert report.worst({TT: {**flat(0.1), 5: 3.0, 2: 3.0}, SS: {**flat(0.1), 1: 3.0}}) == (3.0, TT, 2)


def test_negative_imbalance_counts_by_size():
    assert report.worst({TT: {**flat(0.1), 4: -2.5}, SS: flat(2.4)}) == (2.5, TT, 4)


@pytest.mark.parametrize("value, balanced", [(4.999, True), (5.001, False)])
def test_limit_just_under_and_just_past(value, balanced):
    picked = report.worst({TT: {**flat(0.1), 3: value}, SS: flat(0.1)})
    assert (picked[0] < report.LIMIT) == balanced


def test_missing_corner_and_garbled_figure_fail():
    with pytest.raises(ReportError, match="no imbalance at ss_100C_1v60"):
        report.worst({TT: flat(0.1)})
    with pytest.raises(ReportError, match="slice 4 imbalance at tt_025C_1v80 is '0.4O'"):
        report.worst({TT: {**flat(0.1), 4: "0.4O"}, SS: flat(0.1)})


def test_slice_imbalances_need_every_slice():
    figures = {f"slice{k}_t{edge}": 100.0 for k in range(1, 9) for edge in ("plh", "phl")}
    figures["slice3_tplh"] = 110.0
    assert report.slice_imbalances(figures)[3] == pytest.approx(10 / 105 * 100)
    del figures["slice8_tphl"]
    with pytest.raises(ReportError, match="slice8_tphl"):
        report.slice_imbalances(figures)


# ============================================================================
# Ranking and inputs
# ============================================================================

def test_balanced_rank_first_by_balance_area():
    # a std slice at 6 % (balance area 84.5) must not head a stacked one at 3.5 % (87.6)
    entries = [{"name": "std_1", "balanced": 0, "balance_area": 84.5},
               {"name": "stk_1", "balanced": 1, "balance_area": 87.6},
               {"name": "cap_1", "balanced": 1, "balance_area": 2.3}]
    assert [entry["name"] for entry in report.ranking(entries)] == ["cap_1", "stk_1", "std_1"]
    assert [entry["name"] for entry in report.ranking(list(reversed(entries)))] == ["cap_1", "stk_1", "std_1"]


def test_values_read_or_refused():
    assert report.read_values(CASES / "values.csv") == {("std_1_tplh", TT): 161.7}
    with pytest.raises(ReportError, match="is '161.7O', not a number"):
        report.read_values(CASES / "garbled.csv")
    with pytest.raises(ReportError, match="header"):
        report.read_values(CASES / "noheader.csv")
    with pytest.raises(ReportError, match="no figures"):
        report.read_values(CASES / "absent.csv")


def test_kit_run_that_did_not_happen_fails(tmp_path):
    row = {"cell": "sky130_fd_sc_hd__nokit_1", "corner": TT, "lost_at": 0, "mean_delay": 200.0, "figures": {}}
    path = tmp_path / "kitref.json"
    path.write_text(json.dumps([row]))
    with pytest.raises(ReportError, match="kit run of sky130_fd_sc_hd__nokit_1 at ss_100C_1v60 did not happen"):
        report.read_kitref(path)
    with pytest.raises(ReportError, match="run make kitref first"):
        report.read_kitref(tmp_path / "absent.json")


@pytest.mark.parametrize("first, second, picked", [(190.0, 240.0, "a"), (240.0, 190.0, "b")])
def test_nearest_kit_cell_by_tt_mean_delay(first, second, picked):
    kit = {}
    for cell, mean in (("a", first), ("b", second)):
        for corner in (TT, SS):
            kit[(cell, corner)] = {"lost_at": 0, "mean_delay": mean}
    assert report.nearest(kit, 200.0) == picked


def test_missing_bench_figures_fail(tmp_path):
    with pytest.raises(ReportError, match="the std_1 bench did not run at ss_100C_1v60"):
        report.read_bench(tmp_path, "std_1", SS)


def test_report_without_its_spec_check_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"drc": {"items": []}}}))
    with pytest.raises(ReportError, match="holds no spec check"):
        report.read_report(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(ReportError, match="cannot read"):
        report.read_report(tmp_path)
    with pytest.raises(ReportError, match="no sign-off report"):
        report.read_report(tmp_path / "absent")
