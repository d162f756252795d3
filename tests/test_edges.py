# ----------------------------------------------------------------------------
# test_edges.py : edge figures, ngspice output and the bench deck
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uprise.study import edges
from uprise.study.edges import EdgeError

CASES = Path(__file__).parent / "cases" / "edges"
NAMES = edges.tap_names(["A", "X"])


def column(tplh, tphl, peaks=None, edges=None):
    """Taps from per-slice delays in ps, input rising at 50 ps and falling at 5050 ps.

    edges gives each tap's 20-80 % rise and fall times in ps, 40 and 30 ps by default.
    """
    rise, fall = [50.0], [5050.0]
    for up, down in zip(tplh, tphl):
        rise.append(rise[-1] + up)
        fall.append(fall[-1] + down)
    peaks = peaks or [1.8] * len(rise)
    edges = edges or [(40.0, 30.0)] * len(rise)
    result = []
    for name, up, down, peak, (slope_up, slope_down) in zip(NAMES, rise, fall, peaks, edges):
        kept = peak > 0.9
        result.append({"name": name, "peak": peak, "trough": 0.0,
                       "rise": up * 1e-12 if kept else None, "fall": down * 1e-12 if kept else None,
                       "up": slope_up * 1e-12 if kept else None, "down": slope_down * 1e-12 if kept else None,
                       "first": up * 1e-12 if kept else None})
    return result


def read(name):
    return edges.taps(edges.read_measurements((CASES / name).read_text()), NAMES)


# ============================================================================
# Figures
# ============================================================================

def test_worked_column():
    # Slice 3 rises 20 ps late. The means are 820/8 ps rising and 720/8 ps
    # falling, and the pulse narrows from 5000 ps at A to 4900 ps at X.
    result = edges.figures(read("worked.out"), 1.8)
    assert [round(row["tplh"], 6) for row in result["slices"]] == [100, 100, 120, 100, 100, 100, 100, 100]
    assert [round(row["diff"], 6) for row in result["slices"]] == [10, 10, 30, 10, 10, 10, 10, 10]
    assert result["tplh"] == pytest.approx(102.5)
    assert result["tphl"] == pytest.approx(90.0)
    assert result["rise_minus_fall"] == pytest.approx(12.5)
    assert result["pulse_change"] == pytest.approx(-100.0)
    assert result["identity_error"] == pytest.approx(0.0, abs=1e-6)
    assert result["imbalance"] == pytest.approx(30 / 105 * 100)
    assert result["worst_slice"] == 3
    assert result["lost_at"] == 0

    # inner taps rise in 40 ps and fall in 30 ps, A in 60 ps both ways, X in 44 and 33 ps
    assert result["slices"][0]["input_up"] == pytest.approx(60)
    assert result["slices"][1]["input_down"] == pytest.approx(30)
    assert result["entry_ratio_up"] == pytest.approx(1.5)
    assert result["entry_ratio_down"] == pytest.approx(2.0)
    assert result["exit_ratio_up"] == pytest.approx(1.1)
    assert result["exit_ratio_down"] == pytest.approx(1.1)
    assert result["entry_within"] == 0


@pytest.mark.parametrize("second, sixth, worst", [(90, 80, 6), (80, 90, 2)])
def test_worst_slice_in_both_orders(second, sixth, worst):
    tphl = [100] * 8
    tphl[1], tphl[5] = second, sixth
    result = edges.figures(column([100] * 8, tphl), 1.8)
    assert result["worst_slice"] == worst
    assert result["imbalance"] == pytest.approx(20 / 90 * 100)


@pytest.mark.parametrize("peak, lost_at", [(0.899, 5), (0.901, 0)])
def test_pulse_lost_just_under_half_vdd(peak, lost_at):
    peaks = [1.8] * 5 + [peak] * 4
    result = edges.figures(column([100] * 8, [90] * 8, peaks), 1.8)
    assert result["lost_at"] == lost_at
    if lost_at:
        assert set(result) == {"slices", "lost_at"}
        assert len(result["slices"]) == 4
        assert "lost_at = 5" in edges.report(result)


@pytest.mark.parametrize("up, down, within", [(44.0, 30.0, 1), (44.01, 30.0, 0), (40.0, 26.99, 0),
                                               (36.0, 27.0, 1), (35.99, 30.0, 0)])
def test_entry_edge_just_inside_and_just_past_ten_percent(up, down, within):
    edges_in = [(up, down)] + [(40.0, 30.0)] * 8
    result = edges.figures(column([100] * 8, [90] * 8, edges=edges_in), 1.8)
    assert result["entry_within"] == within


@pytest.mark.parametrize("first, last", [(30.0, 50.0), (50.0, 30.0)])
def test_entry_and_exit_are_read_from_their_own_ends(first, last):
    edges_in = [(first, first)] + [(40.0, 40.0)] * 7 + [(last, last)]
    result = edges.figures(column([100] * 8, [100] * 8, edges=edges_in), 1.8)
    assert result["entry_ratio_up"] == pytest.approx(first / 40)
    assert result["exit_ratio_down"] == pytest.approx(last / 40)


def test_crossing_tap_without_its_crossing_fails():
    taps = column([100] * 8, [90] * 8)
    taps[4]["fall"] = None
    with pytest.raises(EdgeError, match="fall4"):
        edges.figures(taps, 1.8)


@pytest.mark.parametrize("offset, settled", [(-1e-12, True), (0.0, False), (1e-12, False)])
def test_first_rise_must_come_before_the_period_that_is_read(offset, settled):
    taps = column([100] * 8, [90] * 8)
    taps[8]["first"] = edges.START + offset
    if settled:
        assert edges.figures(taps, 1.8)["lost_at"] == 0
    else:
        with pytest.raises(EdgeError, match="after the settling period"):
            edges.figures(taps, 1.8)
    taps[8]["first"] = None
    with pytest.raises(EdgeError, match="first8"):
        edges.figures(taps, 1.8)


# ============================================================================
# ngspice output
# ============================================================================

def test_garbled_output_fails():
    with pytest.raises(EdgeError, match="cannot read ngspice output line 25"):
        read("garbled.out")


def test_missing_measurement_fails():
    with pytest.raises(EdgeError, match="no rise5"):
        edges.figures(read("missing.out"), 1.8)


def test_output_without_measurements_fails():
    with pytest.raises(EdgeError, match="0 blocks"):
        edges.read_measurements("Total analysis time (seconds) = 1\n")


# ============================================================================
# Deck and command line
# ============================================================================

def test_deck_probes_ports_outside_and_taps_inside(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    with pytest.raises(EdgeError, match="no model library"):
        edges.deck(CASES / "column.spice", "uprise_col8_std_1", ["A", "X"], 1.8)
    text = edges.deck(CASES / "column.spice", "uprise_col8_std_1", ["A", "X"], 1.8, header=CASES / "worked.out")
    assert "targ v(a) val=0.9 rise=2" in text and "targ v(x) val=0.9 fall=2" in text
    assert "targ v(xdut.t7) val=0.9 rise=2" in text
    assert f".tran 2e-12 {edges.STOP:g} 0 2e-12" in text
    assert "xdut  a vgnd vpwr x uprise_col8_std_1" in text
    with pytest.raises(EdgeError, match="no net t0"):
        edges.deck(CASES / "column.spice", "uprise_col8_std_1", ["t0", "t8"], 1.8, header=CASES / "worked.out")


def test_command_line_failures(monkeypatch, tmp_path):
    netlist = str(CASES / "column.spice")
    with pytest.raises(SystemExit, match="no netlist"):
        edges.main([str(CASES / "absent.spice"), "--cell", "uprise_col8_std_1", "--out", str(tmp_path)])
    with pytest.raises(SystemExit, match="no .subckt uprise_col8_absent"):
        edges.main([netlist, "--cell", "uprise_col8_absent", "--out", str(tmp_path), "--header", netlist, "--vdd", "1.8"])
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        edges.main([netlist, "--cell", "uprise_col8_std_1", "--out", str(tmp_path)])
    assert not (tmp_path / "deck.sp").exists()


def test_second_reading_agrees_or_fails():
    result = edges.figures(column([100] * 8, [90] * 8), 1.8)
    crossings = {"low_rise": 10e-12, "high_rise": 50e-12, "high_fall": 20e-12, "low_fall": 50e-12}
    values = {"check_tplh": 100e-12, "check_tphl": 90.004e-12, **crossings}
    assert edges.second_reading(values, result) == pytest.approx(0.004, abs=1e-6)
    with pytest.raises(EdgeError, match="tphl"):
        edges.second_reading({**values, "check_tphl": 100e-12}, result)
    with pytest.raises(EdgeError, match="tplh"):
        edges.second_reading({**values, "check_tplh": 100.02e-12}, result)
    with pytest.raises(EdgeError, match="no check_tphl"):
        edges.second_reading({"check_tplh": 100e-12, **crossings}, result)


@pytest.mark.parametrize("name, value, edge", [("high_rise", 50.02e-12, "input_up"),
                                               ("low_fall", 49.98e-12, "input_down")])
def test_second_reading_of_the_edges_fails_past_a_hundredth_of_a_ps(name, value, edge):
    result = edges.figures(column([100] * 8, [90] * 8), 1.8)
    values = {"check_tplh": 100e-12, "check_tphl": 90e-12,
              "low_rise": 10e-12, "high_rise": 50e-12, "high_fall": 20e-12, "low_fall": 50e-12}
    with pytest.raises(EdgeError, match=edge):
        edges.second_reading({**values, name: value}, result)
    del values["low_rise"]
    with pytest.raises(EdgeError, match="no low_rise"):
        edges.second_reading(values, result)


def test_ports_on_a_continuation_line_are_read():
    text = ".SUBCKT uprise_col8_std_1\n+ A VGND VPWR X \n.ENDS\n"
    assert edges.subckt_ports(text, "uprise_col8_std_1") == ["A", "VGND", "VPWR", "X"]
    with pytest.raises(EdgeError, match="not A VGND VPWR X"):
        edges.subckt_ports(".SUBCKT uprise_col8_std_1\n+ A VGND X \n.ENDS\n", "uprise_col8_std_1")
