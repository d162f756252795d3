# ----------------------------------------------------------------------------
# test_plots.py : study plots, their points and their labels
# ----------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import pytest
from matplotlib.text import Text

from uprise.study import labels, plots
from uprise.study.readings import ReportError

CASES = Path(__file__).parent / "cases" / "plots"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
CELL = "sky130_fd_sc_hd__clkdlybuf4s18_1"


@pytest.fixture
def figures():
    data = json.loads((CASES / "figures.json").read_text())
    return data["entries"], {(row["cell"], row["corner"]): row for row in data["kit"]}


def kit_row(imbalance=1.0, density=20.0, mean=200.0, **extra):
    return {"lost_at": 0, "mean_delay": mean, "figures": {"imbalance": imbalance, "delay_per_um2": density}, **extra}


# ============================================================================
# Points
# ============================================================================

def test_lost_row_is_left_out_with_a_note():
    kit = {(CELL, TT): kit_row(), (CELL, SS): {"lost_at": 5, "mean_delay": None, "figures": {}}}
    points, notes = plots.kit_points(kit, (TT, SS))
    assert [(point.cell, point.corner) for point in points] == [(CELL, TT)]
    assert notes == ["clkdlybuf4s18_1 at ss_100C_1v60 lost its pulse at t5 and is left out."]


def test_invalid_row_is_drawn_apart_with_its_reason():
    kit = {(CELL, TT): kit_row(), (CELL, SS): kit_row(valid=False, invalid_reason="outside the model bins")}
    points, notes = plots.kit_points(kit, (TT, SS))
    assert [point.valid for point in points] == [True, False]
    assert notes == ["clkdlybuf4s18_1 at ss_100C_1v60 is not valid (outside the model bins) "
                     "and is drawn as a grey cross."]


@pytest.mark.parametrize("row, match", [
    (kit_row(imbalance="2.1O"), "imbalance at tt_025C_1v80 is '2.1O'"),
    ({"lost_at": 0, "mean_delay": 200.0, "figures": {"imbalance": 1.0}}, "delay per um2 at tt_025C_1v80 is None"),
    (kit_row(valid="no"), "valid = 'no'"),
    (kit_row(density=0.0), "delay per um2 at tt_025C_1v80 is 0, not a positive delay"),
])
def test_garbled_kit_row_fails(row, match):
    with pytest.raises(ReportError, match=match):
        plots.kit_points({(CELL, TT): row}, (TT,))


@pytest.mark.parametrize("slices", [{1: 0.2, 2: 0.9, 3: 0.4}, {3: 0.4, 2: 0.9, 1: 0.2}])
def test_worst_slice_in_both_orders(slices):
    assert plots.worst_slice({"name": "std_1", "slices": {TT: slices}}, TT) == 0.9


def test_missing_or_garbled_slices_fail():
    with pytest.raises(ReportError, match="no slice imbalances at ss_100C_1v60"):
        plots.worst_slice({"name": "std_1", "slices": {TT: {1: 0.2}}}, SS)
    with pytest.raises(ReportError, match="slice 2 imbalance at tt_025C_1v80 is 'x'"):
        plots.worst_slice({"name": "std_1", "slices": {TT: {1: 0.2, 2: "x"}}}, TT)


def test_zero_imbalance_cannot_go_on_the_log_axis(figures):
    entries, kit = figures
    kit = copy.deepcopy(kit)
    kit[(CELL, TT)]["figures"]["imbalance"] = 0.0
    with pytest.raises(ReportError, match="imbalance of .*clkdlybuf4s18_1 at tt_025C_1v80 is 0"):
        plots.balance_density_figure(entries, kit)


# ============================================================================
# Drawn plots
# ============================================================================

def drawn_boxes(figure):
    """Label, marker and kept-clear boxes of a drawn figure, in display units."""
    figure.canvas.draw()
    renderer = figure.canvas.get_renderer()
    axes = figure.axes[0]
    scale = figure.dpi / 72
    markers, texts = [], []
    for line in axes.lines:
        if line.get_marker() in (None, "None", ""):
            markers.append(tuple(line.get_window_extent(renderer).extents))
            continue
        x, y = axes.transData.transform((line.get_xdata()[0], line.get_ydata()[0]))
        half = (line.get_markersize() + line.get_markeredgewidth()) / 2 * scale
        markers.append((x - half, y - half, x + half, y + half))
    names = []
    area = tuple(axes.get_window_extent(renderer).extents)
    for text in axes.texts:
        # an annotation's own extent takes in its leader, so the text alone is measured
        box = tuple(Text.get_window_extent(text, renderer).extents)
        if labels.inside(box, area):
            texts.append(box)
            names.append(text.get_text())
    return markers, texts, names, area, axes


def assert_no_label_overlaps(figure):
    markers, texts, names, area, axes = drawn_boxes(figure)
    for index, box in enumerate(texts):
        for other in markers:
            assert not labels.overlaps(box, other), f"{names[index]} sits on a marker or line at {other}"
        for number in range(index + 1, len(texts)):
            assert not labels.overlaps(box, texts[number]), f"{names[index]} and {names[number]} overlap"
    return names, axes


def test_balance_density_labels_every_point_clear_of_the_rest(figures):
    entries, kit = figures
    names, axes = assert_no_label_overlaps(plots.balance_density_figure(entries, kit))
    assert "5 % limit" in names
    expected = [entry["name"] for entry in entries] * 2 + [
        plots.short(cell) + ("" if row.get("valid", True) else " (not valid)") for (cell, _), row in kit.items()]
    assert sorted(name for name in names if name != "5 % limit") == sorted(expected)
    assert "dlygate4sd3_1 (not valid)" in names
    legend = [text.get_text() for text in axes.get_legend().get_texts()]
    assert legend == ["Uprise slice", "kit hd cell", f"{TT} (filled)", f"{SS} (open)", "not valid"]


def test_balance_density_keeps_the_legend_and_notes_off_the_axes(figures):
    entries, kit = figures
    figure = plots.balance_density_figure(entries, kit)
    figure.canvas.draw()
    renderer = figure.canvas.get_renderer()
    area = figure.axes[0].get_window_extent(renderer)
    legend = figure.axes[0].get_legend().get_window_extent(renderer)
    assert legend.x0 >= area.x1
    notes = [text for text in figure.axes[0].texts if "is not valid" in text.get_text()]
    assert len(notes) == 1 and notes[0].get_window_extent(renderer).y1 <= area.y0


def test_delay_area_labels_clear_of_the_rest(figures):
    entries, kit = figures
    names, _ = assert_no_label_overlaps(plots.delay_area_figure(entries, kit))
    assert "clkdlybuf4s18_1" in names and "clkdlybuf4s18_2" in names
    assert len(names) == len(entries) + sum(corner == TT for _, corner in kit)


def test_redrawn_plots_compare_equal(figures, tmp_path):
    entries, kit = figures
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    paths = plots.draw(entries, kit, first)
    assert [path.name for path in paths] == ["study_imbalance.svg", "study_delay_area.svg",
                                              "study_balance_density.svg"]
    for path, again in zip(paths, plots.draw(entries, kit, second)):
        assert path.read_bytes() == again.read_bytes(), f"{path.name} differs when redrawn"


def test_lost_chain_is_left_out_of_the_drawing_with_its_note(figures):
    entries, kit = figures
    kit = copy.deepcopy(kit)
    kit[(CELL, SS)] = {"cell": CELL, "corner": SS, "lost_at": 3, "mean_delay": None, "figures": {}}
    names, axes = assert_no_label_overlaps(plots.balance_density_figure(entries, kit))
    assert names.count("clkdlybuf4s18_1") == 1
    assert any("clkdlybuf4s18_1 at ss_100C_1v60 lost its pulse at t3" in text.get_text() for text in axes.texts)


def test_labels_without_a_place_fail_the_plot(figures, monkeypatch):
    entries, kit = figures

    def no_room(*args, **kwargs):
        raise labels.PlacementError("no free place for cap_1 within 16 label heights of its marker")

    monkeypatch.setattr(plots, "place", no_room)
    with pytest.raises(ReportError, match="cannot place the labels: no free place for cap_1"):
        plots.delay_area_figure(entries, kit)


def test_duty_loss_labels_every_loaded_point_clear_of_the_rest():
    # the study report's ranking from the runs of commits e8f26c7 and 5171cc5, cut to what the plot reads
    ranked = json.loads((CASES / "ranked.json").read_text())
    palette = {(row["name"] if row["kind"] == "topology" else "sky130_fd_sc_hd__" + row["name"]): "tab:blue"
               for row in ranked}
    names, axes = assert_no_label_overlaps(plots.duty_loss_figure(ranked, palette))
    assert sorted(names) == sorted(row["name"] for row in ranked)
    legend = [text.get_text() for text in axes.get_legend().get_texts()]
    assert legend == ["Uprise slice", "kit hd cell", "tap-loaded (filled)", "bare (open)"]


def test_duty_loss_of_a_line_with_no_area_fails():
    ranked = json.loads((CASES / "ranked.json").read_text())
    ranked[0]["line_area"] = 0.0
    palette = {(row["name"] if row["kind"] == "topology" else "sky130_fd_sc_hd__" + row["name"]): "tab:blue"
               for row in ranked}
    with pytest.raises(ReportError, match="covers 0 um2"):
        plots.duty_loss_figure(ranked, palette)
