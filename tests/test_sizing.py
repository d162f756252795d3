# ----------------------------------------------------------------------------
# test_sizing.py : mismatch sizing sweep of the std slice
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from uprise import frame, topologies
from uprise.layout import chain
from uprise.study import ranking, sizing
from uprise.study.sizing import SizingError

ROOT = Path(__file__).parent.parent
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


# ============================================================================
# Points
# ============================================================================

def test_table_holds_every_point_that_fits_the_frame():
    assert set(sizing.points()) <= set(topologies.SIZING_POINTS)
    extra = [key for key in topologies.SIZING_POINTS if key not in sizing.points()]
    assert [key[3] for key in extra] == [1.68] * 3 and all(sizing.fits(key[1], key[2]) for key in extra)
    assert sizing.fits(2, 0.15) and not sizing.fits(2, 0.25) and not sizing.fits(3, 0.15)
    for topology in topologies.sizing():
        assert chain.need(topology) <= frame.WIDTH
        assert {stage.fingers for stage in topology.stages} == {int(topology.name.split("_f")[1][0])}


def test_sizing_points_are_no_library_cells():
    assert not set(topologies.SIZING) & set(topologies.LIBRARY)
    assert topologies.get("sz_lvt_f2_l15").nfet == "nfet_01v8_lvt"
    assert topologies.get("sz_lvt_f2_l15_p168").stages[0].wp == 1.68
    assert topologies.get("sz_std_f1_l35").stages[0].l == 0.35


def test_three_fingers_share_their_middle_source():
    stage = topologies.Stage(0.42, 1.22, fingers=3)
    found = chain.islands(topologies.Topology("t", "slice", (stage,) * 4))[0]
    assert [kind for kind, _ in found.items] == ["S", "G", "D", "G", "S", "G", "D"]


def test_configuration_is_the_generators():
    assert (ROOT / sizing.CONFIG).read_text() == sizing.config_text()
    text = sizing.config_text()
    for topology in topologies.sizing():
        assert f'command = "python3 -m uprise.study.mismatch {topology.name}"' in text
        assert f'"{topology.column}"' in text


# ============================================================================
# Figures
# ============================================================================

def test_inner_sigma_pools_slices_2_to_7():
    # the end slices spread widely and are left out; 3 and 4 ps alternate inside
    figures = {"slice_sigmas": [50.0, 3.0, 4.0, 3.0, 4.0, 3.0, 4.0, 50.0]}
    assert sizing.inner_sigma(figures) == pytest.approx(math.sqrt(12.5))


def slices(pairs):
    return {f"slice{k}_{edge}": value for k, (rise, fall) in enumerate(pairs, 1)
            for edge, value in (("tplh", rise), ("tphl", fall))}


@pytest.mark.parametrize("where", [2, 7])
def test_inner_balance_finds_the_worst_inner_slice_in_either_place(where):
    pairs = [(100.0, 110.0)] + [(100.0, 100.0)] * 6 + [(90.0, 100.0)]
    pairs[where - 1] = (101.0, 99.0)
    assert sizing.inner_balance(slices(pairs)) == pytest.approx(2.0)


def corner(delay, energy, own=18.77, loaded=(300.0, -2.0)):
    return {"tplh": delay + 0.5, "tphl": delay - 0.5, "energy": energy, "imbalance": 0.5, "own_area": own,
            "delay_loaded": loaded[0], "rise_minus_fall_loaded": loaded[1], **slices([(delay, delay)] * 8)}


def row(key, sigma, delay, energy, own):
    corners = {TT: corner(delay * 0.7, energy * 1.2, own), SS: corner(delay, energy, own)}
    figures = {"samples": 20, "mean": 0.1, "slice_sigmas": [sigma] * 8}
    return sizing.point_row(key, corners, figures, 17.0)


def test_point_row_worked_by_hand():
    found = row(("std", 1, 0.25, 1.22), 8.5, 425.0, 120.0, 21.9)
    assert found["sigma_percent"] == pytest.approx(2.0) and found["to_std_1"] == pytest.approx(0.5)
    assert found["pelgrom"] == pytest.approx(8.5 * math.sqrt(frame.WIDTH * frame.HEIGHT))
    assert found["key"] == pytest.approx(ranking.key(300.0, -2.0, 8.5, frame.WIDTH * frame.HEIGHT))
    assert found["delay_tt"] == pytest.approx(297.5) and found["energy_tt"] == pytest.approx(144.0)


def rows():
    return [row(("std", 1, 0.15, 1.22), 17.0, 250.0, 60.0, 18.77), row(("std", 1, 0.25, 1.22), 10.0, 420.0, 90.0, 20.0),
            row(("std", 1, 0.35, 1.22), 8.0, 640.0, 120.0, 21.3), row(("std", 1, 0.40, 1.22), 7.0, 760.0, 135.0, 22.0),
            row(("std", 2, 0.15, 1.22), 12.0, 240.0, 110.0, 24.7), row(("lvt", 1, 0.15, 1.20), 5.0, 235.0, 62.0, 18.77),
            row(("std", 1, 0.15, 1.68), 16.0, 245.0, 70.0, 18.77)]


def test_levers_price_each_step_from_the_base():
    steps = {step["name"]: step for step in sizing.levers(rows())}
    # 17 ps of 250 ps is 6.8 %, 10 ps of 420 ps 2.381 %
    length = steps["sz_std_f1_l25"]
    bought = 6.8 - 10.0 / 420.0 * 100
    assert length["bought"] == pytest.approx(bought) and length["bought_ps"] == pytest.approx(7.0)
    assert length["per_area"] == pytest.approx(bought / 1.23)
    assert length["per_delay"] == pytest.approx(bought / 170.0) and length["per_energy"] == pytest.approx(bought / 30.0)
    # the lvt step costs no area and less delay, so it is free on both
    flavour = steps["sz_lvt_f1_l15"]
    assert flavour["per_area"] is None and flavour["per_delay"] is None
    assert flavour["per_energy"] == pytest.approx((6.8 - 5.0 / 235.0 * 100) / 2.0)
    assert steps["sz_std_f1_l15_p168"]["per_area"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_best_lever_in_either_order(order):
    steps = sizing.levers(rows())[::order]
    assert sizing.best_lever(steps, "area")["name"] == "sz_lvt_f1_l15"
    assert sizing.best_lever(steps, "energy")["name"] == "sz_lvt_f1_l15"
    priced = [step for step in steps if step["lever"] not in ("nfet flavour", "pfet width")]
    assert sizing.best_lever(priced, "area")["name"] == "sz_std_f1_l25"


def test_free_step_that_buys_nothing_ranks_last():
    steps = [{"name": "a", "bought": -1.0, "per_area": None}, {"name": "b", "bought": 0.5, "per_area": 0.01}]
    assert sizing.best_lever(steps, "area")["name"] == "b"


def test_targets_just_inside_and_past_a_quarter():
    found = rows()
    found[5]["sigma"] = 17.0 / 4
    quarter, nearest = sizing.targets(found, 17.0)
    assert [item["name"] for item in quarter] == ["sz_lvt_f1_l15"]
    found[5]["sigma"] = 17.0 / 4 + 0.01
    assert sizing.targets(found, 17.0)[0] == []
    assert nearest["name"] == min(found, key=lambda item: abs(item["sigma_percent"] - 1.0))["name"]


def test_variant_takes_the_least_key_among_the_quarter_points_else_overall():
    found = rows()
    found[3]["sigma"], found[3]["key"] = 4.0, 500.0
    found[5]["sigma"], found[5]["key"] = 4.1, 400.0
    assert sizing.variant(found, 17.0)["name"] == "sz_lvt_f1_l15"
    found[5]["sigma"] = 5.0
    assert sizing.variant(found, 17.0)["name"] == "sz_std_f1_l40"
    for item in found:
        item["sigma"] = 9.0
    assert sizing.variant(found, 17.0)["name"] == min(found, key=lambda item: item["key"])["name"]


def test_missing_base_or_step_fails():
    with pytest.raises(SizingError, match="base point"):
        sizing.levers(rows()[1:])
    with pytest.raises(SizingError, match="nfet fingers step"):
        sizing.levers([item for item in rows() if item["name"] != "sz_std_f2_l15"])
    with pytest.raises(SizingError, match="pfet width step"):
        sizing.levers([item for item in rows() if item["name"] != "sz_std_f1_l15_p168"])


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(SizingError, match="no sizing run"):
        sizing.load(tmp_path / "sizing.json")
    (tmp_path / "sizing.json").write_text('{"run": "r", "points": [{"key": 1}]}')
    with pytest.raises(SizingError, match="cannot read"):
        sizing.load(tmp_path / "sizing.json")


def test_nominal_without_its_netlist_or_liberty_fails(tmp_path, monkeypatch):
    topology = topologies.get("sz_std_f1_l25")
    monkeypatch.setattr(sizing, "NETLIST", str(tmp_path / "{cell}.spice"))
    with pytest.raises(SizingError, match="no netlist"):
        sizing.nominal(topology, SS, tmp_path / "run")
    (tmp_path / f"{topology.column}.spice").write_text("* no resistor\n")
    monkeypatch.setattr(sizing, "LIBERTY", str(tmp_path / "{corner}.lib"))
    with pytest.raises(SizingError, match="no Liberty"):
        sizing.nominal(topology, SS, tmp_path / "run")
    monkeypatch.setattr(sizing, "LIBERTY", str(ROOT / "views" / "lib" / "uprise__{corner}.lib"))
    with pytest.raises(SizingError, match="not an RC extraction"):
        sizing.nominal(topology, SS, tmp_path / "run")


def test_plot_labels_every_point_on_both_panels():
    from uprise.study import plots
    figure = plots.sizing_figure(rows(), 17.0)
    for axes in figure.axes:
        labels = [text.get_text() for text in axes.texts]
        assert len(labels) == len(rows())
        assert "f1 L0.15 p1.68" in labels and "f2 L0.15" in labels
