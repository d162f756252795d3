# ----------------------------------------------------------------------------
# test_pulses.py : pulse widths through extracted cells and their views
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uprise import pulses
from uprise.pulses import Case, PulseError, Result

CASES = Path(__file__).parent / "cases" / "pulses"
ROOT = Path(__file__).parents[1]
CELL = "uprise_dly4_std_1"
RISE, FALL = 0.1721, 0.1763


def outcome(circuit, view, expect="carried", miss="", width=120.0, liberty=124.2):
    return Result(Case(CELL, width, expect, miss), circuit, view, None, None, liberty)


# ============================================================================
# Waveforms
# ============================================================================

def test_crossings_are_interpolated_with_their_sense():
    found = pulses.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.8, 1.8, 0.0], 0.9)
    assert found == [(0.5, True), (2.5, False)]


def test_a_level_met_exactly_counts_as_reached():
    assert pulses.crossings([0.0, 1.0, 2.0], [0.0, 0.9, 0.0], 0.9) == [(1.0, True), (1.0, False)]


def test_one_rise_then_one_fall_is_a_pulse_and_none_is_lost():
    assert pulses.pulse([(1.0, True), (3.0, False)], "X") == (1.0, 3.0)
    assert pulses.pulse([], "X") is None


@pytest.mark.parametrize("edges, senses", [
    ([(1.0, False), (3.0, True)], "down up"),
    ([(1.0, True)], "up"),
    ([(1.0, True), (2.0, False), (3.0, True), (4.0, False)], "up down up down"),
])
def test_any_other_run_of_edges_fails(edges, senses):
    with pytest.raises(PulseError, match=f"X moves {senses}, not once up"):
        pulses.pulse(edges, "X")


def test_wave_of_ngspice_gives_both_pulses():
    times, a, x = pulses.read_wave((CASES / "wave.txt").read_text(), "wave.txt")
    applied, found = pulses.circuit_edges(times, a, x, 1.8, 200)
    assert applied == pytest.approx((1.5e-10, 3.5e-10))
    assert found == pytest.approx((2.5e-10, 4.5e-10))


@pytest.mark.parametrize("name, words", [
    ("wave_header.txt", "does not start with the header"),
    ("wave_nan.txt", "cannot read line 4"),
    ("wave_time.txt", "no rising time scale"),
])
def test_garbled_wave_fails(name, words):
    with pytest.raises(PulseError, match=words):
        pulses.read_wave((CASES / name).read_text(), name)


def test_missing_or_empty_wave_fails():
    with pytest.raises(PulseError, match="header"):
        pulses.read_wave("", "wave.txt")
    with pytest.raises(PulseError, match="no rising time scale"):
        pulses.read_wave(" time v(a) v(x)\n 0 0 0\n", "wave.txt")


def test_pulse_at_a_that_differs_from_the_case_fails():
    times, a, x = pulses.read_wave((CASES / "wave.txt").read_text(), "wave.txt")
    with pytest.raises(PulseError, match="does not carry the 201 ps pulse"):
        pulses.circuit_edges(times, a, x, 1.8, 201)


def test_x_still_high_at_the_end_of_the_window_fails():
    times, a, x = pulses.read_wave((CASES / "wave.txt").read_text(), "wave.txt")
    with pytest.raises(PulseError, match="still high"):
        pulses.circuit_edges(times[:-2], a[:-2], x[:-2], 1.8, 200)


# ============================================================================
# Trace of the view
# ============================================================================

def test_trace_gives_the_pulse_after_x_has_settled():
    assert pulses.read_trace((CASES / "trace.txt").read_text(), 0.7, 1.7) == (0.8721, 0.9963)


@pytest.mark.parametrize("name, words", [
    ("trace_short.txt", "did not reach the end"),
    ("trace_unsettled.txt", "not 0 before the pulse"),
    ("trace_x.txt", "goes to x or z"),
    ("trace_garbled.txt", "cannot read the view's output line"),
])
def test_garbled_or_incomplete_trace_fails(name, words):
    with pytest.raises(PulseError, match=words):
        pulses.read_trace((CASES / name).read_text(), 0.7, 1.7)


def test_trace_that_ends_before_its_window_fails():
    with pytest.raises(PulseError, match="did not reach the end"):
        pulses.read_trace((CASES / "trace.txt").read_text(), 0.7, 1.8)


# ============================================================================
# Views under Icarus
# ============================================================================

def test_specify_form_loses_a_pulse_narrower_than_its_path_delay(tmp_path):
    case = Case(CELL, 120.0)
    applied, found = pulses.run_view(CASES / "specify" / f"{CELL}.v", CELL, case, RISE, FALL, tmp_path)
    assert found is None


def test_transport_form_widens_the_pulse_by_fall_less_rise(tmp_path):
    # 120 ps + (176.3 - 172.1) ps, and X rises 172.1 ps after A
    case = Case(CELL, 120.0)
    applied, found = pulses.run_view(CASES / "transport" / f"{CELL}.v", CELL, case, RISE, FALL, tmp_path)
    assert (found[1] - found[0]) * 1000 == pytest.approx(124.2, abs=0.05)
    assert (found[0] - applied[0]) * 1000 == pytest.approx(172.1, abs=0.05)


def slower_rise(tmp_path):
    view = tmp_path / "view.v"
    view.write_text((CASES / "transport" / f"{CELL}.v").read_text().replace("#(0.0000, 0.0042)", "#(0.0042, 0.0000)"))
    return view


def test_transport_form_with_the_slower_rise_narrows_the_pulse(tmp_path):
    applied, found = pulses.run_view(slower_rise(tmp_path), CELL, Case(CELL, 120.0), RISE, FALL, tmp_path / "run")
    assert (found[1] - found[0]) * 1000 == pytest.approx(115.8, abs=0.05)


def test_transport_form_loses_a_pulse_narrower_than_rise_less_fall(tmp_path):
    # The fall of a 3 ps pulse is due before its rise: X must stay low, not stick high
    applied, found = pulses.run_view(slower_rise(tmp_path), CELL, Case(CELL, 3.0), RISE, FALL, tmp_path / "run")
    assert found is None


def test_missing_view_fails(tmp_path):
    with pytest.raises(PulseError, match="no Verilog view"):
        pulses.run_view(tmp_path / "absent.v", CELL, Case(CELL, 120.0), RISE, FALL, tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PulseError, match="iverilog is not on PATH"):
        pulses.run_view(CASES / "transport" / f"{CELL}.v", CELL, Case(CELL, 120.0), RISE, FALL, tmp_path)


def test_view_that_does_not_compile_fails(tmp_path):
    view = tmp_path / "view.v"
    view.write_text("module uprise_dly4_std_1 (A, X); input A; output X; buf (X, A)\nendmodule\n")
    with pytest.raises(PulseError, match="iverilog failed"):
        pulses.run_view(view, CELL, Case(CELL, 120.0), RISE, FALL, tmp_path / "run")


# ============================================================================
# Circuit
# ============================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PulseError, match="no extracted netlist"):
        pulses.run_circuit(tmp_path / "absent.spice", CELL, "cell", Case(CELL, 120.0), 1.0, tmp_path)


def test_netlist_with_ports_out_of_order_fails(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} X VGND VPWR A\n.ends\n")
    with pytest.raises(PulseError, match="not A VGND VPWR X"):
        pulses.run_circuit(netlist, CELL, "cell", Case(CELL, 120.0), 1.0, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} A VGND VPWR X\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PulseError, match="ngspice is not on PATH"):
        pulses.run_circuit(netlist, CELL, "cell", Case(CELL, 120.0), 1.0, tmp_path / "run")


def test_deck_holds_the_pulse_at_its_vdd_2_width():
    # 120 ps between the half-way points is 53.3 ps at the top plus one 66.7 ps ramp
    text = pulses.deck(Path("x.spice"), CELL, Case(CELL, 120.0), 2, 1.5)
    assert "pulse(0 1.8 0.1n 0.066667n 0.066667n 0.053333n 1u)" in text
    assert "cload x    0 0.0025p" in text
    assert "tran 2p 1.5000n" in text


# ============================================================================
# Verdict
# ============================================================================

@pytest.mark.parametrize("view, passes", [
    (110.0 * 1.1 - 0.01, True), (110.0 * 1.1 + 0.01, False),
    (110.0 * 0.9 + 0.01, True), (110.0 * 0.9 - 0.01, False),
])
def test_view_within_a_tenth_of_the_circuit_either_way(view, passes):
    assert pulses.judge(outcome(110.0, view))[0] is passes


def test_view_that_loses_a_carried_pulse_fails():
    assert pulses.judge(outcome(117.5, None)) == (False, "the view loses the pulse")


def test_carried_case_that_the_circuit_loses_fails():
    passes, words = pulses.judge(outcome(None, 124.2))
    assert not passes and "not one of a carried pulse" in words


def test_lost_case_holds_the_view_to_the_circuit():
    assert pulses.judge(outcome(None, None, "lost"))[0]
    assert "carries 84.2 ps of a pulse that the circuit loses" in pulses.judge(outcome(None, 84.2, "lost"))[1]
    assert "not one of a lost pulse" in pulses.judge(outcome(60.0, None, "lost"))[1]


@pytest.mark.parametrize("circuit, passes", [
    (404.2 + 0.99, True), (404.2 + 1.01, False), (404.2 - 0.99, True), (404.2 - 1.01, False),
])
def test_second_reading_holds_the_circuit_to_the_liberty_within_1_ps(circuit, passes):
    assert pulses.judge(outcome(circuit, circuit, "liberty", width=400.0, liberty=404.2))[0] is passes


def test_listed_miss_that_fails_is_printed_and_one_that_passes_fails():
    fails, words = pulses.verdict(outcome(202.9, 313.4, miss="narrowed by the stacks"))
    assert not fails and words.startswith("listed miss: the view's width is +110.5 ps off")
    fails, words = pulses.verdict(outcome(117.5, 124.2, miss="narrowed by the stacks"))
    assert fails and "take it off the list" in words


def test_result_takes_widths_and_delays_in_ps():
    found = pulses.result(Case(CELL, 120.0), RISE, FALL,
                          ((1.333e-10, 2.533e-10), (3.056e-10, 4.231e-10)), ((0.7, 0.82), (0.8721, 0.9963)))
    assert found.circuit == pytest.approx(117.5)
    assert found.view == pytest.approx(124.2)
    assert found.circuit_delay == pytest.approx(172.3)
    assert found.view_delay == pytest.approx(172.1)
    assert found.liberty == pytest.approx(124.2)


# ============================================================================
# Cases
# ============================================================================

def test_committed_cases_cover_every_cell_with_logic():
    kinds = pulses.library_cells()
    cases = pulses.read_cases(CASES / "cases.toml", kinds)
    assert {case.cell for case in cases} == set(kinds)
    assert {"uprise_endcap_1"} & {case.cell for case in cases} == set()


@pytest.mark.parametrize("text, words", [
    ("[[case]]\ncell = 'uprise_dly4_nokit_1'\nwidth = 120\n", "not a library cell with logic"),
    ("[[case]]\ncell = 'uprise_endcap_1'\nwidth = 120\n", "not a library cell with logic"),
    ("[[case]]\ncell = 'uprise_dly4_std_1'\nwidth = 60\n", "over the 66.7 ps ramp"),
    ("[[case]]\ncell = 'uprise_dly4_std_1'\nwidth = '120'\n", "must be a number"),
    ("[[case]]\ncell = 'uprise_dly4_std_1'\nwidth = 120\nexpect = 'kept'\n", "expects 'kept'"),
    ("[[case]]\ncell = 'uprise_dly4_std_1'\nwidth = 120\nwide = 1\n", "unknown keys wide"),
    ("[[case]]\ncell = 'uprise_dly4_std_1'\nwidth = 120\n[[case]]\ncell = 'uprise_dly4_std_1'\nwidth = 120\n",
     "twice"),
    ("[other]\n", "must hold"),
    ("[[case]\n", "cannot read"),
])
def test_garbled_cases_fail(tmp_path, text, words):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(PulseError, match=words):
        pulses.read_cases(path, pulses.library_cells())


def test_missing_cases_fail(tmp_path):
    with pytest.raises(PulseError, match="no cases"):
        pulses.read_cases(tmp_path / "absent.toml", pulses.library_cells())


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="pulses: no Liberty"):
        pulses.main(["--liberty", str(tmp_path / "absent.lib"), "--out", str(tmp_path)])
