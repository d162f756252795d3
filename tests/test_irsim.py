# ----------------------------------------------------------------------------
# test_irsim.py : IRSIM seed table and its ngspice re-measure
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from uprise.study import irsim
from uprise.study.irsim import IrsimError

CASES = Path(__file__).parent / "cases" / "irsim"

# a good sweep: 1.8 V at every drain, each current read twice
VALUES = {
    "idn_op":     6e-4,   "idn_dc":     6e-4,   "vds_n":     1.8,
    "idp_op":     2e-4,   "idp_dc":     2e-4,   "vsd_p":     1.8,
    "idn_lvt_op": 8e-4,   "idn_lvt_dc": 8e-4,   "vds_n_lvt": 1.8,
    "idp_hvt_op": 5e-5,   "idp_hvt_dc": 5e-5,   "vsd_p_hvt": 1.8,
    "idp_lvt_op": 1.5e-4, "idp_lvt_dc": 1.5e-4, "vsd_p_lvt": 1.8,
}
FLAVOURS = {"n_lvt": 2000.0, "p_hvt": 27000.0, "p_lvt": 4600.0}


# ============================================================================
# Reader
# ============================================================================

def test_static_lines_of_the_five_devices_at_their_own_sizes():
    assert irsim.read(CASES / "good.prm") == {
        "n":     pytest.approx(3422.109),
        "p":     pytest.approx(6634.841),
        "n_lvt": pytest.approx(2084.185),
        "p_hvt": pytest.approx(27951.10),
        "p_lvt": pytest.approx(4642.489),
    }


@pytest.mark.parametrize("name, match", [
    ("no_pfet.prm", "no 'resistance sky130_fd_pr__pfet_01v8 static' line"),
    ("no_hvt.prm", "no 'resistance sky130_fd_pr__pfet_01v8_hvt static' line"),
    ("garbled.prm", "cannot read a number in garbled.prm line 19"),
    ("garbled_lvt.prm", "cannot read a number in garbled_lvt.prm line 29"),
    ("absent.prm", "no IRSIM parameter file at"),
])
def test_missing_line_garbled_number_or_missing_file_fails(name, match):
    with pytest.raises(IrsimError, match=match):
        irsim.read(CASES / name)


@pytest.mark.parametrize("name, match", [
    ("hvt_short.prm", r"hvt_short\.prm line 34: .* is for W = 1, L = 0\.15 um, not 1 x 0\.45 um"),
    ("pfet_lvt_short.prm", r"pfet_lvt_short\.prm line 29: .* is for W = 1, L = 0\.15 um, not 1 x 0\.35 um"),
    ("nfet_lvt_long.prm", r"nfet_lvt_long\.prm line 14: .* is for W = 1, L = 0\.35 um, not 1 x 0\.15 um"),
])
def test_flavour_at_another_size_fails(name, match):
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


def test_every_device_is_vdd_over_its_current():
    assert irsim.figures(VALUES, 1.8) == {
        "n":     pytest.approx(3000.0),
        "p":     pytest.approx(9000.0),
        "n_lvt": pytest.approx(2250.0),
        "p_hvt": pytest.approx(36000.0),
        "p_lvt": pytest.approx(12000.0),
    }


@pytest.mark.parametrize("irsim_n, irsim_p, current_n, current_p, irsim_pn, spice_pn", [
    (2000.0, 5000.0, 6e-4, 2e-4, 2.5, 3.0),
    (5000.0, 2000.0, 2e-4, 6e-4, 0.4, 1 / 3),
])
def test_pn_is_rp_over_rn(irsim_n, irsim_p, current_n, current_p, irsim_pn, spice_pn):
    values = dict(VALUES, idn_op=current_n, idn_dc=current_n, idp_op=current_p, idp_dc=current_p)
    kit = dict(FLAVOURS, n=irsim_n, p=irsim_p)
    line = irsim.row(corner(), kit, irsim.figures(values, 1.8))
    assert line["spice_n"] == pytest.approx(1.8 / current_n)
    assert line["spice_p"] == pytest.approx(1.8 / current_p)
    assert line["irsim_pn"] == pytest.approx(irsim_pn)
    assert line["spice_pn"] == pytest.approx(spice_pn)
    assert "sky130A_tt_nom_27.prm" in irsim.report([line])


def test_report_gives_each_flavour_at_its_own_size():
    line = irsim.row(corner(), dict(FLAVOURS, n=2000.0, p=5000.0), irsim.figures(VALUES, 1.8))
    text = irsim.report([line])
    assert re.search(r"sky130_fd_pr__nfet_01v8_lvt +1 x 0\.15 +2000\.0 +2250\.0 +1\.125$", text, re.M)
    assert re.search(r"sky130_fd_pr__pfet_01v8_hvt +1 x 0\.45 +27000\.0 +36000\.0 +1\.333$", text, re.M)
    assert re.search(r"sky130_fd_pr__pfet_01v8_lvt +1 x 0\.35 +4600\.0 +12000\.0 +2\.609$", text, re.M)


@pytest.mark.parametrize("name, device", [
    ("idn_dc", "sky130_fd_pr__nfet_01v8"),
    ("idp_dc", "sky130_fd_pr__pfet_01v8"),
    ("idn_lvt_dc", "sky130_fd_pr__nfet_01v8_lvt"),
    ("idp_hvt_dc", "sky130_fd_pr__pfet_01v8_hvt"),
    ("idp_lvt_dc", "sky130_fd_pr__pfet_01v8_lvt"),
])
@pytest.mark.parametrize("apart, passes", [(0.000999, True), (0.001001, False), (-0.000999, True),
                                           (-0.001001, False)])
def test_second_reading_within_a_tenth_of_a_percent(name, device, apart, passes):
    values = dict(VALUES)
    values[name] *= 1 + apart
    if passes:
        assert irsim.figures(values, 1.8)["n"] == pytest.approx(3000.0)
    else:
        with pytest.raises(IrsimError, match=f"{device} reads .* end of the drain sweep"):
            irsim.figures(values, 1.8)


def test_sweep_that_stops_short_of_vdd_fails():
    with pytest.raises(IrsimError, match="not at VDD"):
        irsim.figures(dict(VALUES, vsd_p=1.782), 1.8)


@pytest.mark.parametrize("name", ["vds_n", "vsd_p", "vds_n_lvt", "vsd_p_hvt", "vsd_p_lvt"])
@pytest.mark.parametrize("off, passes", [(0.99e-6, True), (1.01e-6, False), (-0.99e-6, True),
                                         (-1.01e-6, False)])
def test_sweep_end_within_a_microvolt_of_vdd(name, off, passes):
    values = dict(VALUES)
    values[name] += off
    if passes:
        assert irsim.figures(values, 1.8)["p"] == pytest.approx(9000.0)
    else:
        with pytest.raises(IrsimError, match=f"ends at {name} = .* not at VDD"):
            irsim.figures(values, 1.8)


# ============================================================================
# ngspice
# ============================================================================

def test_one_deck_holds_every_device_at_its_file_size():
    text = irsim.deck(corner())
    instances = re.findall(r"^x\w+\s.*\s(sky130_fd_pr__\w+) w=(\S+) l=(\S+)$", text, re.M)
    assert sorted(instances) == [
        ("sky130_fd_pr__nfet_01v8", "1", "0.15"),
        ("sky130_fd_pr__nfet_01v8_lvt", "1", "0.15"),
        ("sky130_fd_pr__pfet_01v8", "1", "0.15"),
        ("sky130_fd_pr__pfet_01v8_hvt", "1", "0.45"),
        ("sky130_fd_pr__pfet_01v8_lvt", "1", "0.35"),
    ]
    assert len(re.findall(r"^dc ", text, re.M)) == 5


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

    # pfet_01v8_lvt reads 2.3 times its IRSIM figure, so the flavours are held
    # to their order instead. That catches the plain nfet in the lvt one's
    # place and the two flavoured pfets swapped. The deck test holds the sizes.
    assert measured["n_lvt"] < measured["n"]
    assert measured["p"] < measured["p_hvt"]
    assert measured["p_lvt"] < measured["p_hvt"]
