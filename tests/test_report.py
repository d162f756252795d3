# ----------------------------------------------------------------------------
# test_report.py : worst-corner picker, ranking and report inputs
# ----------------------------------------------------------------------------
import json
import tomllib
from pathlib import Path

import pytest

from uprise import topologies
from uprise.study import readings, report
from uprise.study.report import ReportError

ROOT = Path(__file__).parent.parent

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
    row = {"cell": "sky130_fd_sc_hd__nokit_1", "corner": TT, "lost_at": 0, "mean_delay": 200.0, "figures": {},
           "valid": True}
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


# ============================================================================
# Kit rows that are not valid
# ============================================================================

REASON = "the ss_100C_1v60 bin of sky130_fd_pr__pfet_01v8_hvt at W 0.42 um, L 0.5 um fails the model check"
FIGURES = {"tplh": 600.0, "tphl": 620.0, "rise_minus_fall": -20.0, "duty_change": 1.5, "delay_per_um2": 60.0,
           "energy": 61.0}
BINNED = {**FIGURES, "lost_at": 0, "tplh": 1140.0, "tphl": 1220.0}


def kit_row(cell, corner, mean, valid=True, **more):
    row = {"cell": cell, "corner": corner, "lost_at": 0, "mean_delay": mean, "figures": FIGURES, "valid": valid}
    if not valid:
        row.update(invalid_reason=REASON, binned=BINNED)
    return {**row, **more}


@pytest.mark.parametrize("valid_first", [True, False])
def test_nearest_never_picks_a_row_that_is_not_valid(valid_first):
    # the row that is not valid is the closer one, in either order of names
    near, far = (190.0, 240.0)
    kit = {}
    for cell, mean, valid in (("a", far if valid_first else near, valid_first),
                              ("b", near if valid_first else far, not valid_first)):
        for corner in (TT, SS):
            kit[(cell, corner)] = kit_row(cell, corner, mean, valid)
    assert report.nearest(kit, 200.0) == ("a" if valid_first else "b")


def test_nearest_without_a_valid_row_fails():
    kit = {("a", corner): kit_row("a", corner, 200.0, False) for corner in (TT, SS)}
    with pytest.raises(ReportError, match="no valid kit cell"):
        report.nearest(kit, 200.0)


def test_row_that_is_not_valid_is_printed_as_such_beside_its_binned_reading():
    cell = "sky130_fd_sc_hd__dlygate4sd3_1"
    rows, notes = report.kit_rows(cell, kit_row(cell, SS, 610.0, False), SS)
    assert rows == [["dlygate4sd3_1", "not valid", "-", "-", "-", "-", "-", "-"],
                    ["dlygate4sd3_1 binned", "1140.0", "1220.0", "-20.00", "1.500", "60.00", "60.00", "61.0"]]
    assert notes == [f"The row of dlygate4sd3_1 at {SS} is not valid, because {REASON}. The row dlygate4sd3_1 "
                     "binned below it is the same chain on the kit's binned models."]
    rows, notes = report.kit_rows(cell, kit_row(cell, TT, 610.0, binned=BINNED), TT)
    assert [row[:2] for row in rows] == [["dlygate4sd3_1", "600.0"], ["dlygate4sd3_1 binned", "1140.0"]]
    assert notes == []


@pytest.mark.parametrize("change, match", [
    ({"valid": None}, "does not say whether it is valid"),
    ({"invalid_reason": ""}, "not valid and gives no reason"),
    ({"binned": None}, "binned reading of .* is None"),
    ({"binned": {**BINNED, "tphl": "12O0"}}, "binned tphl of .* is '12O0'"),
])
def test_kit_row_without_its_validity_reason_or_binned_reading_fails(tmp_path, change, match):
    rows = [kit_row("sky130_fd_sc_hd__dlygate4sd3_1", TT, 610.0),
            {**kit_row("sky130_fd_sc_hd__dlygate4sd3_1", SS, 600.0, False), **change}]
    path = tmp_path / "kitref.json"
    path.write_text(json.dumps(rows))
    with pytest.raises(ReportError, match=match):
        report.read_kitref(path)
    del rows[1]["binned"]
    rows[1].update(valid=False, invalid_reason=REASON)
    path.write_text(json.dumps(rows))
    with pytest.raises(ReportError, match="not valid and has no binned reading"):
        report.read_kitref(path)


def test_kit_rows_with_validity_read_back(tmp_path):
    rows = [kit_row("sky130_fd_sc_hd__dlygate4sd3_1", TT, 610.0, binned=BINNED),
            kit_row("sky130_fd_sc_hd__dlygate4sd3_1", SS, 600.0, False)]
    path = tmp_path / "kitref.json"
    path.write_text(json.dumps(rows))
    found = report.read_kitref(path)
    assert found[("sky130_fd_sc_hd__dlygate4sd3_1", SS)]["invalid_reason"] == REASON
    assert found[("sky130_fd_sc_hd__dlygate4sd3_1", TT)]["binned"]["tplh"] == 1140.0


def test_report_lists_every_kit_row_that_is_not_valid():
    cell = "sky130_fd_sc_hd__dlygate4sd3_1"
    kit = {(cell, TT): kit_row(cell, TT, 610.0), (cell, SS): kit_row(cell, SS, 610.0, False)}
    text = report.write([], kit, "the run", "the kit run", flavour_summary(), "the flavour run", mismatch_table(), None)
    section = text.split("Kit rows that are not valid")[1].split("Plots")[0]
    assert "ss_100C_1v60  dlygate4sd3_1 binned" in section and "ss_100C_1v60  dlygate4sd3_1         not valid" in section
    assert REASON in " ".join(section.split())
    assert TT not in section
    kit[(cell, SS)] = kit_row(cell, SS, 610.0)
    text = report.write([], kit, "the run", "the kit run", flavour_summary(), "the flavour run", mismatch_table(), None)
    assert "Every kit row of the kit run passed ngspice's model check." in text


def test_tap_loads_are_reported_at_both_corners():
    cell = "sky130_fd_sc_hd__clkdlybuf4s15_1"
    kit = {(cell, corner): kit_row(cell, corner, 190.0) for corner in (TT, SS)}
    figures = {"tplh": 178.0, "tphl": 178.1, "rise_minus_fall": -0.1, "duty_change": 0.008,
               "delay_per_um2": 6.7, "energy": 64.2, "mean": 178.05}
    entry = {"name": "std_1", "own_area": 18.768, "balanced": 1, "imbalance": 0.045, "imbalance_loaded": 0.148,
             "balance_area": 0.84, "failed": [], "nearest": cell, "worst": (0.055, SS, 1),
             "corners": {TT: figures, SS: figures},
             "slices": {TT: {k: 0.045 for k in range(1, 9)}, SS: {k: 0.055 for k in range(1, 9)}},
             "loaded": {TT: 0.148, SS: 1.910}, "per_ff": {TT: 0.033, SS: 0.617}}
    text = report.write([entry], kit, "the run", "the kit run", flavour_summary(), "the flavour run", mismatch_table(), None)
    section = text.split("Tap loads")[1].split("Figures at")[0]
    assert "std_1     0.045      0.148        0.0330       0.055      1.910        0.6170" in section


# ============================================================================
# Drive 1 and 2
# ============================================================================

def drive_entry(name, slope, per_ff):
    return {"name": name, "x_slope": {TT: slope, SS: slope * 1.5}, "per_ff": {TT: per_ff, SS: per_ff * 2}}


@pytest.mark.parametrize("order", [1, -1])
def test_drive_pairs_set_drive_2_beside_its_family_in_either_order(order):
    entries = [drive_entry("std_1", 6.0, 0.20), drive_entry("std_2", 3.0, 0.12), drive_entry("stk_1", 11.0, 0.3)]
    rows = report.drive_pairs(entries[::order])
    assert [(row["family"], row["corner"]) for row in rows] == [("std", TT), ("std", SS)]
    assert rows[0]["slope"] == pytest.approx((6.0, 3.0, 0.5))
    assert rows[1]["per_ff"] == pytest.approx((0.40, 0.24, 0.6))
    assert all(row["earns"] for row in rows)


@pytest.mark.parametrize("slope, per_ff, earns", [(3.6, 0.12, True), (3.61, 0.12, False), (3.0, 0.1203, False)])
def test_drive_2_earns_its_place_at_0_6_and_not_just_past(slope, per_ff, earns):
    rows = report.drive_pairs([drive_entry("cap_1", 6.0, 0.20), drive_entry("cap_2", slope, per_ff)])
    assert rows[0]["earns"] is earns


def test_drive_pair_without_a_drive_1_figure_fails():
    with pytest.raises(ReportError, match="std_1 has no x_slope"):
        report.drive_pairs([drive_entry("std_1", 0.0, 0.2), drive_entry("std_2", 3.0, 0.1)])


def test_nearest_kit_cell_of_the_same_drive():
    kit = {}
    for cell, mean in (("sky130_fd_sc_hd__clkdlybuf4s15_1", 190.0), ("sky130_fd_sc_hd__clkdlybuf4s15_2", 197.0),
                       ("sky130_fd_sc_hd__clkdlybuf4s25_2", 278.0)):
        for corner in (TT, SS):
            kit[(cell, corner)] = kit_row(cell, corner, mean)
    assert report.nearest(kit, 192.0, 1).endswith("4s15_1")
    assert report.nearest(kit, 192.0, 2).endswith("4s15_2")
    assert report.nearest(kit, 250.0, 2).endswith("4s25_2")
    with pytest.raises(ReportError, match="of drive 3"):
        report.nearest(kit, 192.0, 3)


# ============================================================================
# Device flavours
# ============================================================================

def flavour_summary():
    def corners(tt, ss, loaded=True):
        rows = {TT: {"per_ff": tt, "leakage_nw": 0.02}, SS: {"per_ff": ss, "leakage_nw": 0.05}}
        if loaded:
            rows[SS].update({"predicted": 1.25, "loaded": 1.40})
        return rows

    return {"extracted": {"rows": {"std": corners(0.05, 2.4), "hvt": corners(0.10, 1.9)},
                          "drift": {"std": {"percent_per_ff": 0.75}, "hvt": {"percent_per_ff": 0.55}},
                          "steadiest": "hvt"},
            "schematic": {"rows": {"plvt": corners(0.2, 1.2, False)},
                          "drift": {"plvt": {"percent_per_ff": 0.4}}, "steadiest": "plvt"},
            "leakage_liberty_nw": {"std": 0.051, "hvt": 0.0042}}


def test_flavour_section_gives_each_mix_and_the_steadiest():
    text = report.write([], {}, "the run", "the kit run", flavour_summary(), "the flavour run", mismatch_table(), None)
    section = text.split("Device flavours")[1].split("Kit rows")[0]
    assert "extracted  hvt   +0.100          +1.900          +0.5500     +1.25            +1.40         0.05" in section
    assert "schematic  plvt  +0.200          +1.200          +0.4000     -                -             0.05" in section
    assert "for hvt among the drawn columns and for plvt among the schematic chains" in " ".join(section.split())
    assert "0.0042 nW (hvt)" in section


def test_missing_or_short_flavour_run_fails():
    with pytest.raises(ReportError, match="no flavour run"):
        report.write([], {}, "the run", "the kit run", None, "the flavour run", mismatch_table(), None)
    summary = flavour_summary()
    del summary["extracted"]["rows"]["hvt"][SS]["predicted"]
    with pytest.raises(ReportError, match="lacks"):
        report.write([], {}, "the run", "the kit run", summary, "the flavour run", mismatch_table(), None)


def test_every_built_slice_has_the_rows_that_the_report_reads():
    config = tomllib.loads((ROOT / "signoff" / "uprise.toml").read_text())
    rows = {(row["name"], tuple(row.get("corners", ()))) for row in config["spec"]}
    for topology in topologies.slices(topologies.built()):
        name = topology.name
        assert (f"{name}_imbalance_loaded_reported", ()) in rows
        for corner in ("tt_025C_1v80", "ss_100C_1v60"):
            for row in ("imbalance_per_ff", "x_slope"):
                assert (f"{name}_{row}_{corner[:2]}", (corner,)) in rows, f"{name}_{row}_{corner[:2]}"


# ============================================================================
# Mismatch
# ============================================================================

FIELDS = dict(samples=50, delay=272.1, mean=0.06, sigma=16.1, pulse_sigma=45.9, systematic=0.48, random=45.5,
              worst_3sigma=18.2, ratio=1.01)


def mismatch_table(*names, reason=None, **kits):
    found = {name: {"kind": "topology", **FIELDS} for name in names or ("std_1",)}
    found.update({name: {"kind": "kit", **FIELDS, **figures} for name, figures in kits.items()})
    return "the mismatch run", found, reason


def write_table(path, rows, first="# Generated by uprise/study/montecarlo.py from the mismatch run; do not edit",
                second=None):
    header = ",".join(readings.MISMATCH_FIELDS)
    body = [",".join([name, kind] + [str(FIELDS[key]) for key in FIELDS]) for name, kind in rows]
    path.write_text("\n".join([first] + ([second] if second else []) + [header] + body) + "\n")


def test_mismatch_table_read_back_with_its_run(tmp_path):
    path = tmp_path / "montecarlo.csv"
    write_table(path, [("std_1", "topology"), ("clkdlybuf4s15_1", "kit")])
    run, found, reason = readings.read_mismatch(path)
    assert run == "the mismatch run" and reason is None
    assert found["clkdlybuf4s15_1"]["kind"] == "kit" and found["std_1"]["sigma"] == pytest.approx(16.1)
    write_table(path, [("std_1", "topology")], second="# not complete: hvt_1: signoff sim exited with 1.")
    assert readings.read_mismatch(path)[2] == "hvt_1: signoff sim exited with 1."


def test_missing_or_garbled_mismatch_table_fails(tmp_path):
    path = tmp_path / "montecarlo.csv"
    with pytest.raises(ReportError, match="no mismatch table"):
        readings.read_mismatch(path)
    write_table(path, [("std_1", "topology")], first="topology,samples")
    with pytest.raises(ReportError, match="naming the run"):
        readings.read_mismatch(path)
    write_table(path, [("std_1", "topology")])
    path.write_text(path.read_text().replace("16.1", "16.l"))
    with pytest.raises(ReportError, match="not a number"):
        readings.read_mismatch(path)
    write_table(path, [("std_1", "slice")])
    with pytest.raises(ReportError, match="neither topology nor kit"):
        readings.read_mismatch(path)
    write_table(path, [("std_1", "topology"), ("std_1", "topology")])
    with pytest.raises(ReportError, match="twice"):
        readings.read_mismatch(path)
    write_table(path, [("std_1", "topology")], second="# not complete: ")
    with pytest.raises(ReportError, match="not why"):
        readings.read_mismatch(path)


def test_mismatch_section_sets_each_topology_beside_its_bare_worst_slice():
    entry = {"name": "std_1", "slices": {"ss_100C_1v60": {k: 0.01 * k for k in range(1, 9)}}}
    lines = report.mismatch_lines([entry], mismatch_table(clkdlybuf4s15_1={}))
    text = "\n".join(lines)
    assert "std_1            topology  50       16.10     +0.48          45.50      18.20            0.080" in text
    assert "clkdlybuf4s15_1  kit       50       16.10     +0.48          45.50      18.20            -" in text
    assert "from the mismatch run" in " ".join(text.split())
    text = "\n".join(report.mismatch_lines([entry], mismatch_table("hvt_1", reason="std_1: it failed.")))
    assert "The run gives no figures of std_1." in text and "not complete: std_1: it failed." in text


# ============================================================================
# Ranking
# ============================================================================

KIT = "sky130_fd_sc_hd__clkdlybuf4s15_1"


def ranked_entry():
    figures = {"tplh": 275.1, "tphl": 275.0, "rise_minus_fall": 0.1, "duty_change": 0.008, "delay_per_um2": 10.3,
               "energy": 64.2, "mean": 275.05}
    return {"name": "std_1", "cell": "uprise_dly4_std_1", "own_area": 18.768, "balanced": 1, "imbalance": 0.054,
            "imbalance_loaded": 0.17, "balance_area": 1.01, "failed": [], "nearest": KIT, "worst": (0.055, SS, 1),
            "corners": {TT: figures, SS: figures},
            "slices": {TT: {k: 0.045 for k in range(1, 9)}, SS: {k: 0.055 for k in range(1, 9)}},
            "loaded": {TT: 0.17, SS: 1.9}, "per_ff": {TT: 0.017, SS: 0.65},
            "loaded_ss": {"delay": 290.0, "rise_minus_fall": -5.3}}


def ranked_kit():
    figures = {**FIGURES, "delay_loaded": 640.0, "rise_minus_fall_loaded": -22.0}
    return {(KIT, corner): kit_row(KIT, corner, 610.0, figures=figures) for corner in (TT, SS)}


def test_complete_run_ranks_by_the_key_and_names_its_runs():
    entry, kit = ranked_entry(), ranked_kit()
    mismatch = mismatch_table(clkdlybuf4s15_1={"sigma": 9.0})
    ranked = report.ranked_rows([entry], kit, mismatch)
    assert [row["name"] for row in ranked] == ["clkdlybuf4s15_1", "std_1"]
    text = report.write([entry], kit, "the run", "the kit run", flavour_summary(), "the flavour run", mismatch, ranked)
    section = " ".join(text.split("1 Ranking\n")[1].split("2 Misses")[0].split())
    assert "s from the mismatch run" in section and "from the run and the kit run" in section
    assert "Ranking without mismatch" not in text
    # the worked line of the first row
    first = ranked[0]
    assert f"the key is {first['loss']:.1f} x sqrt({first['count']:.3f} x {first['area']:.2f})" in section


@pytest.mark.parametrize("mismatch", [
    mismatch_table(),
    mismatch_table(clkdlybuf4s15_1={"samples": 20}),
    mismatch_table(clkdlybuf4s15_1={}, reason="hvt_1: signoff sim exited with 1."),
])
def test_missing_short_or_failed_run_prints_the_old_ranking_under_its_own_title(mismatch):
    entry, kit = ranked_entry(), ranked_kit()
    ranked = report.ranked_rows([entry], kit, mismatch)
    assert ranked is None
    text = report.write([entry], kit, "the run", "the kit run", flavour_summary(), "the flavour run", mismatch, ranked)
    assert "1 Ranking without mismatch" in text and "balance area" in text
    assert "key ps um" not in text and "study_duty_loss.svg" not in text
