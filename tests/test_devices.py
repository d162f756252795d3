# ----------------------------------------------------------------------------
# test_devices.py : drain current spread of the library's device sizes
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from uprise.study import devices
from uprise.study.devices import DeviceError

ROOT = Path(__file__).parent.parent
SS = "ss_100C_1v60"


# ============================================================================
# Figures
# ============================================================================

def test_spread_worked_by_hand():
    # mean 2, sample sigma 1
    assert devices.spread([1.0, 2.0, 3.0]) == pytest.approx((2.0, 0.5))
    with pytest.raises(DeviceError, match="no spread"):
        devices.spread([1.0])


def test_threshold_shift_from_gm_over_i():
    # 2 uA less over 10 mV on 100 uA: gm/I = 2 /V, so 10 % of current is 50 mV
    gm_over_i, shift = devices.threshold(0.10, 100e-6, 98e-6, 0.010)
    assert gm_over_i == pytest.approx(2.0) and shift == pytest.approx(0.050)


@pytest.mark.parametrize("less", [100e-6, 101e-6])
def test_current_that_does_not_fall_with_the_drive_fails(less):
    with pytest.raises(DeviceError, match="does not fall"):
        devices.threshold(0.10, 100e-6, less)


def test_currents_read_each_source_once():
    text = "i(vd0) = -1.00e-04\ni(vd1) = -1.10e-04\nnoise line\n"
    assert devices.currents(text, ["vd0", "vd1"], "log") == pytest.approx([1.0e-4, 1.1e-4])


@pytest.mark.parametrize("text, match", [
    ("i(vd0) = -1.00e-04\n", "printed no i\\(vd1\\)"),
    ("i(vd0) = -1.00e-04\ni(vd1) = -1.l0e-04\n", "as '-1.l0e-04'"),
    ("i(vd0) = -1.00e-04\ni(vd0) = -1.00e-04\ni(vd1) = 1e-4\n", "twice"),
    ("i(vd0) = -1.00e-04\ni(vd1) = 0.000000e+00\n", "= 0"),
])
def test_missing_garbled_doubled_or_zero_current_fails(text, match):
    with pytest.raises(DeviceError, match=match):
        devices.currents(text, ["vd0", "vd1"], "log")


def test_lookup_of_a_size_that_the_table_lacks_fails():
    table = [{"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1, "corner": SS, "threshold_mv": 77.0}]
    assert devices.lookup(table, "sky130_fd_pr__nfet_01v8", 0.42, 0.15, SS)["threshold_mv"] == 77.0
    for args in (("sky130_fd_pr__nfet_01v8", 0.65, 0.15, SS), ("sky130_fd_pr__pfet_01v8", 0.42, 0.15, SS),
                 ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, "tt_025C_1v80")):
        with pytest.raises(DeviceError, match="has no"):
            devices.lookup(table, *args)


# ============================================================================
# Decks
# ============================================================================

def test_mismatch_deck_holds_every_instance_under_the_mismatch_section():
    deck = devices.mismatch_deck(("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1), SS, count=200, seed=7)
    lines = deck.splitlines()
    assert sum(line.startswith("x") for line in lines) == 200
    assert sum(line.startswith("print i(vd") for line in lines) == 200
    assert ".option seed=7" in lines and ".temp 100" in lines
    assert ".param MC_MM_SWITCH=1" in lines
    assert "x0 d0 supply 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1" in lines
    pfet = devices.mismatch_deck(("sky130_fd_pr__pfet_01v8", 1.22, 0.15, 1), SS, count=2)
    assert "x1 d1 0 supply supply sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 nf=1" in pfet.splitlines()


def test_nominal_deck_has_no_mismatch_and_both_drives():
    deck = devices.nominal_deck([("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1)], SS)
    assert "MC_MM_SWITCH=1" not in deck
    assert "vless less 0 1.59" in deck and "x0_less d0_less less 0 0 sky130_fd_pr__nfet_01v8" in deck


def test_device_that_is_neither_fet_fails():
    with pytest.raises(DeviceError, match="neither"):
        devices.nodes("sky130_fd_pr__res_generic_po", "d", "g", "supply")


# ============================================================================
# Committed table
# ============================================================================

def test_table_written_and_read_back(tmp_path):
    row = {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1, "corner": SS, "count": 200,
           "current_ua": 98.8, "sigma_percent": 10.99, "gm_over_i": 1.426, "threshold_mv": 77.11}
    path = tmp_path / "devices.csv"
    path.write_text(devices.write_table([row], "the run"))
    assert devices.read_table(path) == ("the run", [row])


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("# Generated", "# Made"), "naming the run"),
    (lambda text: text.replace("model,w", "model,width"), "header"),
    (lambda text: text.replace("10.9900", "10.99OO"), "cannot read"),
    (lambda text: text.replace(",200,", ",,"), "cannot read"),
    (lambda text: text.replace(SS, "ff_n40C_1v95"), "not a study corner"),
    (lambda text: text.replace("\nmodel,", "\n# a note\nmodel,"), "a comment"),
    (lambda text: text.split("\n")[0] + "\n" + text.split("\n")[1] + "\n", "no device"),
])
def test_garbled_table_fails(tmp_path, change, match):
    row = {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1, "corner": SS, "count": 200,
           "current_ua": 98.8, "sigma_percent": 10.99, "gm_over_i": 1.426, "threshold_mv": 77.11}
    path = tmp_path / "devices.csv"
    path.write_text(change(devices.write_table([row], "the run")))
    with pytest.raises(DeviceError, match=match):
        devices.read_table(path)
    with pytest.raises(DeviceError, match="no device table"):
        devices.read_table(tmp_path / "absent.csv")


# ============================================================================
# Hand check
# ============================================================================

def card_sigma(slope, w, l, factors=1.0):
    """The kit card's threshold mismatch: slope / sqrt(W L), times the card's size factors where it has them."""
    return slope / math.sqrt(w * l) * factors


def test_threshold_shifts_of_the_committed_table_against_the_model_card():
    """std_1's devices at ss: the shift that gives the current's sigma, beside the card's sigma of vth0.

    The nfet_01v8 card multiplies its mismatch term by its size factors,
    (0.008 x 8 / L + 0.992)(0.035 x 7 / W + 0.965)(0.001 x 56 / (W L) + 0.999),
    4.147 at 0.42 x 0.15; the pfet_01v8 card adds its term bare. The nfet's
    current moves as a gate shift about 1.4 times its card sigma would, so the
    band is 0.8 to 1.5, which a factor of 2 either way leaves.
    """
    _, table = devices.read_table(ROOT / "doc" / "devices.csv")
    factors = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / (0.42 * 0.15) + 0.999)
    nfet = card_sigma(3.356e-3, 0.42, 0.15, factors) * 1e3
    pfet = card_sigma(5.856e-3, 1.22, 0.15) * 1e3
    assert nfet == pytest.approx(55.45, abs=0.05) and pfet == pytest.approx(13.69, abs=0.01)
    for model, w, card in (("sky130_fd_pr__nfet_01v8", 0.42, nfet), ("sky130_fd_pr__pfet_01v8", 1.22, pfet)):
        measured = devices.lookup(table, model, w, 0.15, SS)["threshold_mv"]
        assert 0.8 <= measured / card <= 1.5, f"{model}: {measured:.2f} mV against the card's {card:.2f} mV"
