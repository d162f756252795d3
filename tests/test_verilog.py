# ----------------------------------------------------------------------------
# test_verilog.py : Verilog views with transport delays from Liberty
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from uprise import liberty, pulses, topologies, verilog
from uprise.liberty import LibertyError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "verilog"
VIEWS = ROOT / "views" / "verilog"
TIMED = sorted(name for name in pulses.library_cells())
TRANSPORT = re.compile(r"early <= #(\d+\.\d{4}) A;")
SLOWER = re.compile(r"buf #\((\d+\.\d{4}), (\d+\.\d{4})\) \(X, early\);")


def view_delays(text):
    """cell_rise and cell_fall that a view's transport and buffer delays add up to, ns."""
    faster, slower = TRANSPORT.findall(text), SLOWER.findall(text)
    assert len(faster) == 1 and len(slower) == 1
    return tuple(round(float(faster[0]) + float(extra), 4) for extra in slower[0])


@pytest.fixture(scope="module")
def committed():
    return liberty.read((ROOT / verilog.LIBERTY).read_text())


# ============================================================================
# Generator
# ============================================================================

def test_view_holds_cell_rise_and_cell_fall_at_the_stated_point(library):
    # rise 0.04 + 10 x 0.0025 = 0.065 ns, and fall the same
    tt = library("tt_025C_1v80", lambda slew, load: slew + 10 * load)
    views = dict(verilog.views(topologies.built(), tt))
    assert "early <= #0.0650 A;" in views["uprise_dly4_std_1"]
    assert "buf #(0.0000, 0.0000) (X, early);" in views["uprise_col8_cap_1"]
    assert "0.04 ns input transition and 0.0025 pF" in views["uprise_col8_cap_1"]
    assert "early" not in views["uprise_endcap_1"]
    assert re.search(r"module uprise_endcap_1 \(VGND, VPWR\);", views["uprise_endcap_1"])


@pytest.mark.parametrize("rise, fall, transport, extra", [
    (0.1721, 0.1763, "0.1721", "0.0000, 0.0042"),
    (0.1763, 0.1721, "0.1721", "0.0042, 0.0000"),
    (0.17214, 0.17636, "0.1721", "0.0000, 0.0043"),
])
def test_faster_edge_is_the_transport_delay_and_the_slower_waits_the_rest(rise, fall, transport, extra):
    text = verilog.module("uprise_dly4_std_1", "slice", rise, fall)
    assert f"early <= #{transport} A;" in text
    assert f"buf #({extra}) (X, early);" in text
    assert view_delays(text) == (round(rise, 4), round(fall, 4))


def test_views_hold_no_specify_path(library):
    tt = library("tt_025C_1v80", lambda slew, load: 0.1)
    for name, text in verilog.views(topologies.built(), tt):
        code = re.sub(r"//[^\n]*", "", text)
        assert "specify" not in code, name


def test_cell_missing_from_the_liberty_fails(library):
    tt = library("tt_025C_1v80", lambda slew, load: 0.1)
    del tt["cells"]["uprise_col8_stk_1"]
    with pytest.raises(LibertyError, match="no cell uprise_col8_stk_1"):
        dict(verilog.views(topologies.built(), tt))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="verilog: no Liberty"):
        verilog.main(["--liberty", str(tmp_path / "absent.lib"), "--out", str(tmp_path)])


# ============================================================================
# Committed views
# ============================================================================

# signoff's liberty check reads a view's delays only from specify paths, so
# this holds the committed views to the committed Liberty in its place.
@pytest.mark.parametrize("name", TIMED)
def test_committed_view_takes_its_delays_from_the_committed_liberty(committed, name):
    assert view_delays((VIEWS / f"{name}.v").read_text()) == tuple(
        round(value, 4) for value in verilog.delays(committed, name))


@pytest.mark.parametrize("name", TIMED)
def test_committed_view_follows_a_for_0_1_x_and_z(tmp_path, name):
    built = subprocess.run(["iverilog", f"-DDUT={name}", "-gspecify", "-o", str(tmp_path / "levels.vvp"),
                            str(CASES / "levels.v"), str(VIEWS / f"{name}.v")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "levels.vvp")], capture_output=True, text=True)
    assert re.findall(r"^A (\w) X (\w)$", ran.stdout, re.M) == [
        ("0", "0"), ("1", "1"), ("x", "x"), ("z", "x"), ("0", "0")]


def test_committed_std_1_view_widens_a_pulse_by_fall_less_rise(tmp_path, committed):
    # Hand calculation: 300 ps + (cell_fall - cell_rise) of the Liberty, here 300 + 4.2 ps
    name = "uprise_dly4_std_1"
    rise, fall = verilog.delays(committed, name)
    applied, found = pulses.run_view(VIEWS / f"{name}.v", name, pulses.Case(name, 300.0), rise, fall, tmp_path)
    assert (found[1] - found[0]) * 1000 == pytest.approx(300 + (fall - rise) * 1000, abs=0.05)
    assert (found[0] - applied[0]) * 1000 == pytest.approx(rise * 1000, abs=0.05)


@pytest.mark.parametrize("name", TIMED)
def test_committed_view_reads_cleanly_in_verilator(name):
    # A comment that starts with the tool's name is read as a directive there
    linted = subprocess.run(["verilator", "--lint-only", "--timing", "-Wall", str(VIEWS / f"{name}.v")],
                            capture_output=True, text=True)
    assert linted.returncode == 0 and "%" not in linted.stdout + linted.stderr, linted.stderr
