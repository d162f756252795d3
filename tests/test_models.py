# ----------------------------------------------------------------------------
# test_models.py : model bins checked with ngspice's model check on
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

from uprise import models
from uprise.models import ModelError

CASES = Path(__file__).parent / "cases" / "models"
ROOT = Path(__file__).parents[1]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
BAD = ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.5, 1)
GOOD = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1)
KIT_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"
KEY = "kitref:sim:dlygate4sd3_1/ss_100C_1v60"
NAMES = [f"xd{index}" for index in range(19)]

# Stands in for ngspice: every instance of the deck named in $BAD is fatal,
# the first one found aborts the session, and a clean session prints one
# current per instance.
FAKE_NGSPICE = f"""#!{sys.executable}
import os, re, sys
deck = open("deck.sp").read()
present = re.findall(r"^xd(\\d+) ", deck, re.M)
bad = [index for index in present if index in os.environ.get("BAD", "").split()]
if bad:
    name = "xd" + bad[0]
    sys.stderr.write(f"\\nChecking parameters for BSIM 4.5 model {{name}}:phighvt_model.45\\n"
                     "Fatal: Dsub = -0.0586198 is negative.\\n"
                     "Fatal error: detected during BSIM4v5.5.0 parameter checking for \\n"
                     f"    model {{name}}:phighvt_model.45 of device instance m.{{name}}.mpfet\\n\\n"
                     "op simulation(s) aborted\\n")
    sys.exit(1)
if os.environ.get("SILENT"):
    sys.exit(0)
for index in present:
    print(f"i(vd{{index}}) = -1.0e-04")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("BAD", "")
    monkeypatch.delenv("SILENT", raising=False)
    return monkeypatch


def keys(count):
    return [("sky130_fd_pr__nfet_01v8", 0.42, round(0.15 + 0.01 * index, 2), 1) for index in range(count)]


def fatal_item(cells, corner=SS):
    return {"corner": corner, "model": BAD[0], "w": BAD[1], "l": BAD[2], "nf": BAD[3],
            "cells": {cell: ["X1", "X6"] for cell in cells}, "status": "fatal",
            "fatal": ["Dsub = -0.0586198 is negative"], "warnings": []}


# ============================================================================
# Sizes
# ============================================================================

@pytest.mark.parametrize("text, value", [("420000u", 0.42), ("1e+06u", 1.0), ("'0.42'", 0.42), ("0.15", 0.15),
                                         ("650n", 6.5e-7)])
def test_sizes_read_in_the_kits_unit(text, value):
    assert models.spice_number(text, "case") == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.4x2", "-0.42", "0", "w", ""])
def test_garbled_size_fails(text):
    with pytest.raises(ModelError, match="case is"):
        models.spice_number(text, "case")


def test_library_sizes_from_the_committed_schematics():
    found = models.schematic_devices(ROOT / models.SCHEMATICS)
    pfets = {1.04, 1.085, 1.09, 1.10, 1.11, 1.125, 1.20, 1.205, 1.22, 1.235, 1.26, 1.27, 1.30, 1.33}
    assert set(found) == ({("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1), ("sky130_fd_pr__nfet_01v8", 0.42, 1.2, 1),
                           ("sky130_fd_pr__pfet_01v8", 1.255, 1.2, 1), ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, 1),
                           ("sky130_fd_pr__pfet_01v8_hvt", 1.30, 0.15, 1), ("sky130_fd_pr__pfet_01v8_hvt", 1.31, 0.15, 1),
                           ("sky130_fd_pr__pfet_01v8_hvt", 1.38, 0.15, 1)}
                          | {("sky130_fd_pr__pfet_01v8", width, 0.15, 1) for width in pfets})
    assert found[("sky130_fd_pr__pfet_01v8", 1.27, 0.15, 1)] == {"uprise_clkbuf_stk_1": ["xmp2a", "xmp2b"]}


def test_kit_sizes_of_every_study_cell():
    found = models.kit_devices(models.kit_path())
    assert found[BAD] == {KIT_CELL: ["X1", "X6"]}
    cells = {cell for table in found.values() for cell in table}
    assert cells == set(models.KIT_CELLS)
    assert len(models.KIT_CELLS) == 15


@pytest.mark.parametrize("folder, match", [("garbled_size", "w of xmn1 is '0.4x2'"),
                                           ("undefined_call", "calls uprise_nokit, which no schematic defines"),
                                           ("absent", "no schematics")])
def test_garbled_schematic_fails(folder, match):
    with pytest.raises(ModelError, match=match):
        models.schematic_devices(CASES / folder)


def test_kit_cell_that_is_not_in_the_kit_fails():
    with pytest.raises(ModelError, match="holds no sky130_fd_sc_hd__nokit"):
        models.kit_devices(models.kit_path(), ("sky130_fd_sc_hd__nokit",))


# ============================================================================
# Output of ngspice
# ============================================================================

def read_case(name):
    return (CASES / name).read_text()


def test_fatal_session_names_its_instance():
    fatal, warnings = models.judge("", read_case("fatal.err"), 1, NAMES)
    assert fatal == {"xd13": ["Dsub = -0.0586198 is negative", "Pclm = -0.145303 is not positive"]}
    assert len(warnings["xd13"]) == 3


def test_clean_session_with_a_warning_passes():
    names = [name for name in NAMES if name != "xd13"]
    fatal, warnings = models.judge(read_case("clean.out"), read_case("clean.err"), 0, names)
    assert fatal == {}
    assert warnings == {"xd0": ["Eta0 = -0.0286127 is negative"]}


@pytest.mark.parametrize("stdout, stderr, status, match", [
    ("", "", 0, "printed no current of xd0"),
    ("", read_case("garbled_fatal.err"), 1, "cannot read ngspice's line 4 on stderr: 'Fatal Pclm"),
    (read_case("garbled_current.out"), "", 0, "cannot read ngspice's line 20 on stdout: 'i\\(vd4\\) = -1.72928e-O4'"),
    ("", read_case("unnamed.err"), 1, "without naming the instance"),
    (read_case("clean.out"), "", 1, "exited with status 1 and named no fatal"),
    ("", "Error: unknown subckt: xd1 n1 n1 0 0 sky130_fd_pr__nfet_nokit w=0.42 l=0.15\n", 1, "cannot read ngspice's line 1"),
])
def test_output_that_decides_nothing_fails(stdout, stderr, status, match):
    with pytest.raises(ModelError, match=match):
        models.judge(stdout, stderr, status, NAMES)


def test_current_of_an_instance_left_out_fails():
    with pytest.raises(ModelError, match="printed no current of xd13"):
        models.judge(read_case("clean.out"), read_case("clean.err"), 0, NAMES)


def test_fatal_instance_outside_the_deck_fails():
    with pytest.raises(ModelError, match="belongs to no instance of the deck"):
        models.judge("", read_case("fatal.err"), 1, ["xd0", "xd1"])


# ============================================================================
# Sessions
# ============================================================================

def test_every_size_judged_after_each_fatal_one(tmp_path, fake_ngspice):
    fake_ngspice.setenv("BAD", "1 3")
    sessions, results = models.check_corner(keys(5), SS, tmp_path, models.library_file())
    assert sessions == 3
    assert [results[key]["status"] for key in keys(5)] == ["pass", "fatal", "pass", "fatal", "pass"]
    assert results[keys(5)[3]]["fatal"] == ["Dsub = -0.0586198 is negative"]
    assert "xd1" not in (tmp_path / SS / "session2" / "deck.sp").read_text()


def test_session_that_prints_nothing_fails(tmp_path, fake_ngspice):
    fake_ngspice.setenv("SILENT", "1")
    with pytest.raises(ModelError, match="printed no current of xd0"):
        models.check_corner(keys(2), TT, tmp_path, models.library_file())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(ModelError, match="ngspice is not on PATH"):
        models.check_corner(keys(1), TT, tmp_path, models.library_file())


# The tests below run ngspice on the kit's combined models.

def test_known_bad_bin_fails_at_ss_and_a_good_bin_passes(tmp_path):
    sessions, results = models.check_corner([BAD, GOOD], SS, tmp_path, models.library_file())
    assert sessions == 2
    assert results[BAD]["status"] == "fatal"
    assert results[BAD]["fatal"] == ["Dsub = -0.0586198 is negative", "Pclm = -0.145303 is not positive"]
    assert results[GOOD]["status"] == "pass"
    failures, opened = models.verdict([fatal_item(["uprise_case"])], [(KEY, "tool: case")])
    assert failures and not opened


def test_same_size_passes_at_tt(tmp_path):
    sessions, results = models.check_corner([BAD, GOOD], TT, tmp_path, models.library_file())
    assert sessions == 1
    assert {result["status"] for result in results.values()} == {"pass"}
    assert "ng_nomodcheck" not in (tmp_path / TT / "session1" / ".spiceinit").read_text()


def test_missing_model_fails(tmp_path):
    with pytest.raises(ModelError, match="unknown subckt"):
        models.check_corner([("sky130_fd_pr__nfet_nokit", 0.42, 0.15, 1)], TT, tmp_path, models.library_file())


def test_model_that_cannot_be_biased_fails(tmp_path):
    with pytest.raises(ModelError, match="neither an nfet nor a pfet"):
        models.check_corner([("sky130_fd_pr__nokit", 0.42, 0.15, 1)], TT, tmp_path, models.library_file())


# ============================================================================
# Pending rows
# ============================================================================

def test_tool_row_holds_a_kit_fatal_open():
    failures, opened = models.verdict([fatal_item([KIT_CELL])], [(KEY, "tool: header turns the check off")])
    assert failures == []
    assert opened == [{"key": KEY, "cell": KIT_CELL, "corner": SS,
                       "size": "sky130_fd_pr__pfet_01v8_hvt W 0.42 um L 0.5 um"}]


def test_committed_pending_list_holds_the_known_bin_open():
    rows = models.read_pending(ROOT / models.PENDING)
    assert [key for key, _ in rows] == [KEY]
    assert models.verdict([fatal_item([KIT_CELL])], rows) == ([], [{
        "key": KEY, "cell": KIT_CELL, "corner": SS, "size": "sky130_fd_pr__pfet_01v8_hvt W 0.42 um L 0.5 um"}])


@pytest.mark.parametrize("fatal, rows, match", [
    ([], [(KEY, "tool: header turns the check off")], f"pending row {KEY} is stale"),
    ([fatal_item([KIT_CELL], TT)], [(KEY, "tool: header turns the check off")], "no 'tool:' row kitref:sim:dlygate4sd3_1/tt_025C_1v80"),
    ([fatal_item([KIT_CELL])], [(KEY, "the header turns the check off")], "no 'tool:' row"),
    ([fatal_item([KIT_CELL])], [], "no 'tool:' row"),
    ([fatal_item([KIT_CELL, "uprise_dly4_std_1"])], [(KEY, "tool: case")], "in uprise_dly4_std_1 at .*, a library cell"),
])
def test_fatal_without_its_row_or_a_stale_row_fails(fatal, rows, match):
    failures, _ = models.verdict(fatal, rows)
    assert any(re.search(match, failure) for failure in failures), failures


def test_pending_list_missing_or_without_reason_fails(tmp_path):
    with pytest.raises(ModelError, match="no pending list"):
        models.read_pending(tmp_path / "pending")
    (tmp_path / "pending").write_text(f"{KEY}\n")
    with pytest.raises(ModelError, match="gives no reason"):
        models.read_pending(tmp_path / "pending")
