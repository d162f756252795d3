# ----------------------------------------------------------------------------
# test_characterise.py : characteriser output, figures and tables
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uprise import characterise
from uprise.characterise import CharacteriseError

CASES = Path(__file__).parent / "cases" / "characterise"
POINTS = [(0.04, 0.0025, 2.0), (0.04, 0.02, 2.0)]


def read(name):
    return characterise.read((CASES / name).read_text(), len(POINTS))


def test_worked_output_by_hand():
    result = characterise.figures(read("worked.out"), POINTS, 1.8)
    assert result["leakage_nw"] == pytest.approx({"low": 0.9, "high": 1.08})
    first, second = result["points"]
    assert (first["delay_rise"], first["delay_fall"]) == pytest.approx((0.15, 0.16))
    assert (second["transition_rise"], second["transition_fall"]) == pytest.approx((0.18, 0.16))

    # VPWR's charge times VDD, less leakage over 2 ns, less C V^2 on the rising edge
    assert first["energy_rise"] == pytest.approx((1.8e-14 * 1.8 - 6e-10 * 1.8 * 2e-9 - 2.5e-15 * 3.24) * 1e12)
    assert first["energy_fall"] == pytest.approx((1.5e-14 * 1.8 - 5e-10 * 1.8 * 2e-9) * 1e12)
    assert second["energy_rise"] == pytest.approx((5.4e-14 * 1.8 - 6e-10 * 1.8 * 2e-9 - 2e-14 * 3.24) * 1e12)
    assert first["input_rise"] == pytest.approx(0.0025)


@pytest.mark.parametrize("name, match", [("garbled.out", "cannot read ngspice line"),
                                         ("failed_measure.out", "a measure failed"),
                                         ("missing_point.out", "no fall of grid point 1")])
def test_garbled_or_short_output_fails(name, match):
    with pytest.raises(CharacteriseError, match=match):
        read(name)


def test_missing_leakage_fails():
    text = (CASES / "worked.out").read_text().replace("leakage_high", "leakage_hi")
    with pytest.raises(CharacteriseError, match="leakage_high 0 times"):
        characterise.read(text, len(POINTS))


def test_negative_leakage_and_a_non_delay_are_refused():
    values = read("worked.out")
    values["leakage_low"] = -1e-12
    with pytest.raises(CharacteriseError, match="not a leakage"):
        characterise.figures(values, POINTS, 1.8)
    values = read("worked.out")
    values["points"][1]["delay_fall"] = -1e-12
    with pytest.raises(CharacteriseError, match="fall delay"):
        characterise.figures(values, POINTS, 1.8)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no netlist"):
        characterise.characterise(CASES / "absent.spice", "uprise_dly4_std_1", "tt_025C_1v80", tmp_path)
    assert not (tmp_path / "deck.sp").exists()


# ============================================================================
# Tables
# ============================================================================

def grid_result(value):
    points = []
    for slew in characterise.SLEWS:
        for load in characterise.LOADS:
            row = {"slew": slew, "load": load}
            for key in ("delay_rise", "delay_fall", "transition_rise", "transition_fall",
                        "energy_rise", "energy_fall", "input_rise", "input_fall"):
                row[key] = value(slew, load)
            points.append(row)
    return {"points": points}


@pytest.mark.parametrize("value", [lambda slew, load: slew + 100 * load, lambda slew, load: 100 * slew + load])
def test_tables_run_rows_by_input_transition_and_columns_by_load(value):
    tables = characterise.tables(grid_result(value))
    for i, slew in enumerate(characterise.SLEWS):
        for j, load in enumerate(characterise.LOADS):
            assert tables["cell_rise"][i][j] == pytest.approx(value(slew, load))
    assert len(tables["fall_power"]) == len(characterise.SLEWS)


def test_pin_capacitance_needs_both_edges_alike():
    result = grid_result(lambda slew, load: 0.0025)
    assert characterise.pin_capacitance(result) == pytest.approx((0.0025, 0.0025))
    for row in result["points"]:
        row["input_fall"] = 0.0026
    with pytest.raises(CharacteriseError, match="gives back"):
        characterise.pin_capacitance(result)


def test_window_follows_the_delay():
    assert characterise.window("cell", 0.06, estimate=1.0) == pytest.approx(0.1 + 1.0)
    assert characterise.window("column", 0.06, estimate=2.0) == pytest.approx(0.1 + 2.3 + 0.5)
    for kind in ("cell", "column"):
        with pytest.raises(CharacteriseError, match="needs the delay"):
            characterise.window(kind, 0.06)


def probe(rise, fall):
    """First-session figures whose slowest point has these (delay, transition) pairs in ns, no leakage."""
    points = []
    for slew, load in characterise.PROBE_POINTS:
        points.append({"slew": slew, "load": load, "delay_rise": rise[0], "transition_rise": rise[1],
                       "delay_fall": fall[0], "transition_fall": fall[1]})
    return {"points": points, "leakage_nw": {"low": 0.0, "high": 0.0}}


def charges(settled_at, short=0.99, vdd=1.8):
    """Ladders whose every edge gives 10 fJ at HALF, and short times that before settled_at ns past the ramp."""
    found = []
    for slew, load in characterise.PROBE_POINTS:
        point = {}
        for edge in ("rise", "fall"):
            loaded = load * 1e-12 * vdd ** 2 if edge == "rise" else 0.0
            point[edge] = [-(10e-15 * (short if after < settled_at else 1.0) + loaded) / vdd
                           for after in characterise.ladder()]
        found.append(point)
    return found


@pytest.mark.parametrize("rise, fall", [((1.0, 0.1), (0.8, 0.05)), ((0.8, 0.05), (1.0, 0.1))])
def test_window_takes_the_slower_edge_of_the_slowest_point(rise, fall):
    assert characterise.settling(probe(rise, fall), charges(0.0), 1.8) == pytest.approx(1.4)


def test_window_waits_for_the_energy_to_settle():
    timing = probe((0.2, 0.05), (0.2, 0.05))
    assert characterise.settling(timing, charges(2.0), 1.8) == pytest.approx(2.0)
    assert characterise.settling(timing, charges(characterise.HALF), 1.8) == characterise.HALF


def test_energy_just_inside_and_just_past_its_agreement():
    timing = probe((0.2, 0.05), (0.2, 0.05))
    inside = charges(characterise.HALF, short=1 + characterise.ENERGY_AGREE * 0.99)
    assert characterise.settling(timing, inside, 1.8) == pytest.approx(0.4)
    past = charges(characterise.HALF, short=1 + characterise.ENERGY_AGREE * 1.01)
    inside[1]["fall"] = past[1]["fall"]
    assert characterise.settling(timing, inside, 1.8) == characterise.HALF


def test_timing_past_half_a_period_fails():
    half = characterise.HALF
    with pytest.raises(CharacteriseError, match="more than"):
        characterise.settling(probe((half - characterise.TAIL * 0.1 + 0.001, 0.1), (0.1, 0.01)), charges(0.0), 1.8)


def ladder_text(edges=("rise", "fall"), count=None):
    count = len(characterise.ladder()) if count is None else count
    return "".join(f"ladder {edge} {index} " + " ".join(["-1.0e-14"] * count) + "\n"
                   for index in range(2) for edge in edges)


def test_ladders_are_read_by_point_and_edge():
    found = characterise.read_ladders(ladder_text(), 2)
    assert found[1]["fall"][-1] == pytest.approx(-1e-14) and len(found[0]["rise"]) == len(characterise.ladder())


@pytest.mark.parametrize("text, match", [(ladder_text(count=3), "not one ladder"),
                                         (ladder_text(edges=("rise",)), "no ladder of the fall"),
                                         (ladder_text().replace("-1.0e-14", "x", 1), "cannot read"),
                                         (ladder_text() + ladder_text(edges=("rise",)), "not one ladder")])
def test_short_missing_garbled_or_repeated_ladders_fail(text, match):
    with pytest.raises(CharacteriseError, match=match):
        characterise.read_ladders(text, 2)


def test_column_estimate_takes_the_input_edge_at_entry_and_the_load_at_exit():
    def result(delay):
        return {"points": [{"slew": slew, "load": load, "delay_rise": delay(slew, load), "delay_fall": 0.0}
                           for slew in characterise.SLEWS for load in characterise.LOADS]}
    slice_result = result(lambda slew, load: 0.16)
    buffer_result = result(lambda slew, load: slew + 10 * load)
    estimate = characterise.column_estimate(slice_result, buffer_result)
    # 8 slices, entry buffer at (0.64 ns, 2.5 fF), exit buffer at (0.04 ns, 20 fF)
    assert estimate(0.64, 0.02) == pytest.approx(8 * 0.16 + (0.64 + 0.025) + (0.04 + 0.2))


def test_deck_sets_every_grid_point():
    text = characterise.deck(CASES / "worked.out", "uprise_dly4_std_1", "ss_100C_1v60",
                             characterise.grid("cell", lambda slew, load: 1.0), 1)
    assert text.count("\ntran 1p ") == 2 * len(characterise.SLEWS) * len(characterise.LOADS)
    assert text.count("alter @va[pulse] = [ 1.6 0 5.000000e-11 ") == len(characterise.SLEWS) * len(characterise.LOADS)
    assert "alter cload = 0.02p" in text and "vvpwr vpwr 0 1.6" in text
    assert "\necho fall 23 $&delay_fall $&slew_fall $&charge_fall $&input_fall\n" in text


# ============================================================================
# Columns
# ============================================================================

def simulated(value, corner_offset=0.0):
    """Simulated points of a column's grid, the far corner moved by corner_offset."""
    points = []
    for slew, load, _ in characterise.grid("column", estimate=lambda slew, load: 2.0):
        row = {"slew": slew, "load": load}
        for key in characterise.QUANTITIES:
            row[key] = value(slew, load) if not key.startswith("transition") else 0.05 + load
        if (slew, load) == (characterise.SLEWS[-1], characterise.LOADS[-1]):
            row["delay_rise"] += corner_offset
        points.append(row)
    return {"points": points}


def entry(value):
    """An entry buffer's full grid: every quantity value(slew, load)."""
    return {"points": [{"slew": slew, "load": load, **{key: value(slew, load) for key in characterise.QUANTITIES}}
                       for slew in characterise.SLEWS for load in characterise.LOADS]}


SLICE_A = 0.0030


def test_column_grid_is_its_column_of_loads_and_far_corner():
    pairs = [(slew, load) for slew, load, _ in characterise.grid("column", estimate=lambda slew, load: 2.0)]
    assert pairs[:len(characterise.LOADS)] == [(characterise.REFERENCE[0], load) for load in characterise.LOADS]
    assert pairs[-1] == (characterise.SLEWS[-1], characterise.LOADS[-1])
    assert len(pairs) == len(characterise.LOADS) + 1


def test_entry_row_is_the_buffers_change_with_the_input_edge_at_the_slices_load():
    added = characterise.entry_row(entry(lambda slew, load: 0.1 + slew / 3 + 10 * load), SLICE_A)
    for slew in characterise.SLEWS:
        assert added["delay_rise"][slew] == pytest.approx((slew - characterise.REFERENCE[0]) / 3)
        assert added["transition_fall"][slew] == 0.0


@pytest.mark.parametrize("value", [lambda slew, load: 1.5 + slew / 3 + 20 * load,
                                   lambda slew, load: 1.5 + 20 * slew + load / 3])
def test_separable_column_composes_every_point(value):
    result = characterise.compose(simulated(value), characterise.entry_row(entry(value), SLICE_A))
    assert len(result["points"]) == len(characterise.SLEWS) * len(characterise.LOADS)
    for row in result["points"]:
        assert row["delay_fall"] == pytest.approx(value(row["slew"], row["load"]))
        assert row["transition_rise"] == pytest.approx(0.05 + row["load"])


@pytest.mark.parametrize("offset, passes", [(0.004, True), (-0.004, True), (0.0125, False), (-0.0125, False)])
def test_far_corner_must_agree_with_the_composed_value(offset, passes):
    value = lambda slew, load: 1.5 + slew / 3 + 20 * load
    # the far corner composes to 1.5 + 0.64/3 + 0.4 = 2.113 ns, so 0.5 % is about 0.0106 ns
    added = characterise.entry_row(entry(value), SLICE_A)
    if passes:
        characterise.compose(simulated(value, offset), added)
    else:
        with pytest.raises(CharacteriseError, match="delay_rise .* more than 0.5% apart"):
            characterise.compose(simulated(value, offset), added)
