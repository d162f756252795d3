# ----------------------------------------------------------------------------
# test_sensitivity.py : slice spread from one-sigma device shifts
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from uprise.study import sensitivity
from uprise.study.sensitivity import SensitivityError

CASE = Path(__file__).parent / "cases" / "sensitivity" / "column.spice"
SS = "ss_100C_1v60"
COLUMN = "uprise_col8_std_1"


# ============================================================================
# Prediction
# ============================================================================

def test_quadrature_sum_worked_by_hand():
    rows = [{"sensitivity_ps": 3.0}, {"sensitivity_ps": -4.0}, {"sensitivity_ps": 0.0}]
    predicted = sensitivity.predict(rows)
    assert predicted["slice_sigma"] == pytest.approx(5.0)
    assert predicted["pulse_sigma"] == pytest.approx(5.0 * math.sqrt(8))
    with pytest.raises(SensitivityError, match="no device"):
        sensitivity.predict([])


@pytest.mark.parametrize("ratio, held", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False)])
def test_band_just_inside_and_past_either_way(ratio, held):
    predicted = {"slice_sigma": 10.0, "pulse_sigma": 28.0}
    measured = {"slice_sigma": 10.0 * ratio, "pulse_sigma": 28.0}
    ratios, misses = sensitivity.compare(predicted, measured)
    assert ratios["slice_sigma"] == pytest.approx(ratio)
    assert (not misses) == held
    ratios, misses = sensitivity.compare(predicted, {"slice_sigma": 10.0, "pulse_sigma": 28.0 * ratio})
    assert (not misses) == held


def test_doubled_or_halved_sigma_misses():
    predicted = {"slice_sigma": 19.5, "pulse_sigma": 19.5 * math.sqrt(8)}
    for factor in (2.0, 0.5):
        measured = {key: value * 0.9 * factor for key, value in predicted.items()}
        assert len(sensitivity.compare(predicted, measured)[1]) == 2


def test_prediction_of_nothing_fails():
    with pytest.raises(SensitivityError, match="predicted slice sigma is 0"):
        sensitivity.compare({"slice_sigma": 0.0, "pulse_sigma": 0.0}, {"slice_sigma": 1.0, "pulse_sigma": 1.0})


# ============================================================================
# Netlist
# ============================================================================

def test_slice_devices_are_found_by_their_own_nets():
    found = sensitivity.slice_devices(CASE.read_text(), COLUMN, 4)
    assert [item["device"] for item in found] == ["X7", "X17", "X21", "X25", "X34", "X39", "X55", "X66"]
    assert {(item["model"], item["w"], item["l"]) for item in found} == {
        ("sky130_fd_pr__pfet_01v8", 1.22, 0.15), ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)}
    # the neighbours' stages on t3 and t4 belong to slices 3 and 5
    assert [item["device"] for item in sensitivity.slice_devices(CASE.read_text(), COLUMN, 5)] == ["X70", "X71"]
    with pytest.raises(SensitivityError, match="no transistor"):
        sensitivity.slice_devices(CASE.read_text(), COLUMN, 7)
    with pytest.raises(SensitivityError, match="no .subckt"):
        sensitivity.slice_devices(CASE.read_text(), "uprise_col8_hvt_1", 4)


def test_slice_against_its_schematic():
    found = sensitivity.slice_devices(CASE.read_text(), COLUMN, 4)
    sensitivity.check_against_schematic(found, "uprise_dly4_std_1")
    with pytest.raises(SensitivityError, match="schematic of uprise_dly4_std_1"):
        sensitivity.check_against_schematic(found[1:], "uprise_dly4_std_1")
    wider = [dict(found[0], w=1.30)] + found[1:]
    with pytest.raises(SensitivityError, match="schematic of uprise_dly4_std_1"):
        sensitivity.check_against_schematic(wider, "uprise_dly4_std_1")


def test_shift_goes_in_series_with_one_gate():
    text = sensitivity.shifted(CASE.read_text(), "X21", -0.077)
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("X21 "))
    assert lines[index].split()[2] == "sens_gate"
    assert lines[index + 1] == "vsens sens_gate xx4_n3__a_644_3468t2 -0.077"
    assert text.count("sens_gate") == 2
    with pytest.raises(SensitivityError, match="no transistor X99"):
        sensitivity.shifted(CASE.read_text(), "X99", 0.01)


def test_weaker_lowers_an_nfet_gate_and_raises_a_pfet_gate():
    assert sensitivity.weaker("sky130_fd_pr__nfet_01v8", 0.05) == -0.05
    assert sensitivity.weaker("sky130_fd_pr__pfet_01v8_hvt", 0.05) == 0.05
    with pytest.raises(SensitivityError, match="neither"):
        sensitivity.weaker("sky130_fd_pr__cap_mim_m3_1", 0.05)


def test_device_missing_from_the_table_fails_before_any_run(tmp_path):
    table = [{"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1, "corner": SS, "threshold_mv": 77.0}]
    with pytest.raises(SensitivityError, match="has no sky130_fd_pr__pfet_01v8 W 1.22 L 0.15"):
        sensitivity.run("std_1", SS, 4, table, CASE, tmp_path, 1)
    assert not any(tmp_path.iterdir())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SensitivityError, match="no netlist"):
        sensitivity.run("std_1", SS, 4, [], tmp_path / "absent.spice", tmp_path, 1)


# ============================================================================
# Committed table
# ============================================================================

ROW = {"device": "X21", "model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "shift_mv": 77.11,
       "weak_ps": -9.808, "strong_ps": 8.316, "sensitivity_ps": -9.062}


def test_table_written_and_read_back(tmp_path):
    path = tmp_path / "sensitivity.csv"
    path.write_text(sensitivity.write_table([ROW], "the run"))
    assert sensitivity.read_table(path) == ("the run", [ROW])


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("# Generated", "# Made"), "naming the run"),
    (lambda text: text.replace("shift_mv", "shift"), "header"),
    (lambda text: text.replace("-9.0620", "-9.O620"), "cannot read"),
    (lambda text: text.replace(",77.1100", ""), "cannot read"),
    (lambda text: text.replace("-9.0620", "nan"), "cannot read"),
    (lambda text: text.replace("\ndevice,", "\n# a note\ndevice,"), "a comment"),
])
def test_garbled_table_fails(tmp_path, change, match):
    path = tmp_path / "sensitivity.csv"
    path.write_text(change(sensitivity.write_table([ROW], "the run")))
    with pytest.raises(SensitivityError, match=match):
        sensitivity.read_table(path)
    with pytest.raises(SensitivityError, match="no device sensitivities"):
        sensitivity.read_table(tmp_path / "absent.csv")
