# ----------------------------------------------------------------------------
# test_irsim.py : IRSIM seed table and its ngspice re-measure
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uprise.study import irsim
from uprise.study.irsim import IrsimError

CASES = Path(__file__).parent / "cases" / "irsim"

# a good sweep: 1.8 V at both ends, 600 uA and 200 uA read twice
VALUES = {"idn_op": 6e-4, "idn_dc": 6e-4, "vds_n": 1.8, "idp_op": 2e-4, "idp_dc": 2e-4, "vsd_p": 1.8}


# ============================================================================
# Reader
# ============================================================================

def test_static_lines_of_the_two_devices_only():
    assert irsim.read(CASES / "good.prm") == {"n": pytest.approx(3422.109), "p": pytest.approx(6634.841)}


@pytest.mark.parametrize("name, match", [
    ("no_pfet.prm", "no 'resistance sky130_fd_pr__pfet_01v8 static' line"),
    ("garbled.prm", "cannot read a number in garbled.prm line 19"),
    ("absent.prm", "no IRSIM parameter file at"),
])
def test_missing_line_garbled_number_or_missing_file_fails(name, match):
    with pytest.raises(IrsimError, match=match):
        irsim.read(CASES / name)


def test_nearest_file_by_process_then_temperature_then_supply(tmp_path):
    for name in ("sky130A_tt_nom_27.prm", "sky130A_tt_low_27.prm", "sky130A_tt_nom_125.prm",
                 "sky130A_ss_nom_125.prm", "sky130A_ss_low_125.prm", "sky130A_ss_nom_27.prm"):
        (tmp_path / name).touch()
    assert irsim.nearest(tmp_path, "tt", 25, 1.80) == "sky130A_tt_nom_27.prm"
    assert irsim.nearest(tmp_path, "ss", 100, 1.60) == "sky130A_ss_low_125.prm"
    with pytest.raises(IrsimError, match="no IRSIM file of process ff"):
        irsim.nearest(tmp_path, "ff", 25, 1.80)


def test_wrong_kit_fails_on_the_command_line(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="irsim: no IRSIM parameter folder at .*nokit"):
        irsim.main(["--out", str(tmp_path / "out")])


# ============================================================================
# Figures
# ============================================================================

def corner():
    return irsim.Corner("tt_025C_1v80", "study", "tt", 25, 1.80, "sky130A_tt_nom_27.prm")


@pytest.mark.parametrize("irsim_n, irsim_p, current_n, current_p, irsim_pn, spice_pn", [
    (2000.0, 5000.0, 6e-4, 2e-4, 2.5, 3.0),
    (5000.0, 2000.0, 2e-4, 6e-4, 0.4, 1 / 3),
])
def test_pn_is_rp_over_rn(irsim_n, irsim_p, current_n, current_p, irsim_pn, spice_pn):
    values = dict(VALUES, idn_op=current_n, idn_dc=current_n, idp_op=current_p, idp_dc=current_p)
    line = irsim.row(corner(), {"n": irsim_n, "p": irsim_p}, irsim.figures(values, 1.8))
    assert line["spice_n"] == pytest.approx(1.8 / current_n)
    assert line["spice_p"] == pytest.approx(1.8 / current_p)
    assert line["irsim_pn"] == pytest.approx(irsim_pn)
    assert line["spice_pn"] == pytest.approx(spice_pn)
    assert "sky130A_tt_nom_27.prm" in irsim.report([line])


@pytest.mark.parametrize("name", ["idn_dc", "idp_dc"])
@pytest.mark.parametrize("apart, passes", [(0.000999, True), (0.001001, False), (-0.000999, True),
                                           (-0.001001, False)])
def test_second_reading_within_a_tenth_of_a_percent(name, apart, passes):
    values = dict(VALUES)
    values[name] *= 1 + apart
    if passes:
        assert irsim.figures(values, 1.8)["n"] == pytest.approx(3000.0)
    else:
        with pytest.raises(IrsimError, match="end of the drain sweep"):
            irsim.figures(values, 1.8)


def test_sweep_that_stops_short_of_vdd_fails():
    with pytest.raises(IrsimError, match="not at VDD"):
        irsim.figures(dict(VALUES, vsd_p=1.782), 1.8)


# ============================================================================
# ngspice
# ============================================================================

def test_seed_corner_in_ngspice(tmp_path):
    seed = irsim.corners(irsim.kit_folder())[0]
    assert (seed.name, seed.prm) == ("tt_n40C_1v80", irsim.SEED)
    kit = irsim.read(irsim.kit_folder() / irsim.SEED)
    measured = irsim.measure(seed, tmp_path)

    # The kit works its static resistance out of inverter delays, and the pfet
    # reads about 1.6 times that figure as VDD/Idsat. A factor of 1.75 either
    # way still catches swapped devices (the nfet would read 3.1 times) or a
    # factor of 2 in units, which is all this test is for.
    for key in ("n", "p"):
        assert 1 / 1.75 < measured[key] / kit[key] < 1.75
