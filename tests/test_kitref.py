# ----------------------------------------------------------------------------
# test_kitref.py : the kit's delay cells on the study bench
# ----------------------------------------------------------------------------
import json
import shutil
import sys
from pathlib import Path

import pytest

from uprise.study import edges, kitref
from uprise.study.kitref import KitrefError

CASES = Path(__file__).parent / "cases" / "kitref"
FIXTURES = Path(__file__).parent / "fixtures" / "kitref"
ROOT = Path(__file__).parents[1]
TT, SS = kitref.CORNERS
BAD_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"

# Stands in for signoff sim: the bench's output is the case file named by
# $CASE, and a bench named in $FAIL fails as signoff reports it. The header
# is the one that signoff wrote for the corner.
FAKE_SIGNOFF = f"""#!/bin/sh
if [ "$3" = "$FAIL" ]; then
    echo "$3 $5: the command of bench $3 exited with 1: bench: no netlist"
    exit 1
fi
mkdir -p "$7/spec/$3/$5"
cp "$CASE" "$7/spec/$3/$5/command.log"
cp "{FIXTURES}/header.$5.spice" "$7/spec/$3/$5/header.spice"
echo "* cells of bench $3" > "$7/spec/$3/$5/cells.spice"
echo "$3 $5: figures"
"""

# Stands in for the study bench on the binned models: it keeps its arguments
# and prints $BINNED, or fails with status $BENCH_STATUS.
FAKE_BENCH = f"""#!{sys.executable}
import os, sys
with open(os.environ["CALLS"], "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + "\\n")
status = int(os.environ.get("BENCH_STATUS", "0"))
if status:
    sys.exit("bench: ngspice printed no down8, yet tap t8 crosses VDD/2")
print(open(os.environ["BINNED"]).read(), end="")
"""


def model_report(fatal=(), leave_out=None, undecided=False):
    """A report of make models: one size in every kit cell, and a fatal bin in the (cell, corner) pairs named."""
    cells = {kitref.PREFIX + bench: ["X0"] for bench in kitref.CELLS if bench != leave_out}
    corners = {}
    for corner in kitref.CORNERS:
        devices = [{"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1, "cells": cells,
                    "status": None if undecided else "pass", "fatal": [], "warnings": []}]
        for cell, where in fatal:
            if where == corner:
                devices.append({"model": "sky130_fd_pr__pfet_01v8_hvt", "w": 0.42, "l": 0.5, "nf": 1,
                                "cells": {cell: ["X1", "X6"]}, "status": "fatal", "warnings": [],
                                "fatal": ["Dsub = -0.0586198 is negative", "Pclm = -0.145303 is not positive"]})
        corners[corner] = {"sessions": 1, "devices": devices}
    return {"generator": "python -m uprise.models", "corners": corners}


def write_models(root, report):
    path = root / kitref.MODELS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))
    return path


def read_case(name, bench="dlygate4sd1_1", corner=TT):
    path = CASES / name
    return kitref.row(bench, corner, kitref.figures(path.read_text(), path), path)


def config_text(old=None, new=None):
    text = (ROOT / kitref.CONFIG).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("CASE", str(CASES / "worked.txt"))
    monkeypatch.setenv("FAIL", "")
    return monkeypatch


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root holding the configuration, its limits and the buffer's netlist."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / kitref.CONFIG, tmp_path / kitref.CONFIG)
    shutil.copy(ROOT / "signoff/uprise.limits.toml", tmp_path / "signoff/uprise.limits.toml")
    buffer = tmp_path / kitref.BUFFER
    buffer.parent.mkdir(parents=True)
    buffer.write_text("* uprise_clkbuf_1\n")
    write_models(tmp_path, model_report())
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    script = tmp_path / "bench"
    script.write_text(FAKE_BENCH)
    script.chmod(0o755)
    monkeypatch.setattr(kitref, "BENCH", (str(script),))
    monkeypatch.setenv("CALLS", str(tmp_path / "calls.txt"))
    monkeypatch.setenv("BINNED", str(CASES / "binned.txt"))
    monkeypatch.setenv("BENCH_STATUS", "0")
    return tmp_path / "calls.txt"


# ============================================================================
# Bench output
# ============================================================================

def test_worked_output():
    row = read_case("worked.txt")
    assert row["cell"] == "sky130_fd_sc_hd__dlygate4sd1_1"
    assert row["lost_at"] == 0
    assert row["mean_delay"] == pytest.approx(230.0)
    assert row["figures"]["imbalance"] == pytest.approx(20.5)
    assert row["figures"]["energy"] == pytest.approx(44.5)
    assert row["figures"]["slice8_tphl"] == pytest.approx(249.0)


def test_lost_pulse_is_a_row_with_its_tap():
    row = read_case("lost.txt", corner=SS)
    assert row["lost_at"] == 5
    assert row["mean_delay"] is None
    assert "tplh" not in row["figures"]
    line = kitref.report([row]).splitlines()[1].split()
    assert line[0] == "sky130_fd_sc_hd__dlygate4sd1_1"
    assert line[1] == SS
    assert line[-1] == "5"
    assert line[2:-1] == ["-"] * 6


@pytest.mark.parametrize("name, match", [("garbled.txt", r"cannot read line 3 of .*garbled.txt: 'tphl = 25o.1'"),
                                         ("missing.txt", "printed no energy")])
def test_garbled_or_missing_figure_fails(name, match):
    with pytest.raises(KitrefError, match=match):
        read_case(name)


@pytest.mark.parametrize("text, match", [("balanced = 0\n", "neither lost_at nor tplh"),
                                         ("", "neither lost_at nor tplh"),
                                         ("lost_at = 5\ntplh = 210\n", "both lost_at = 5 and tplh"),
                                         ("lost_at = 2.5\n", "not a tap number"),
                                         ("tplh = 210\ntplh = 211\n", "tplh twice"),
                                         ("tplh = nan\n", "cannot read line 1"),
                                         ("tplh 210\n", "cannot read line 1")])
def test_output_that_is_no_run_fails(text, match):
    with pytest.raises(KitrefError, match=match):
        kitref.row("dlygate4sd1_1", TT, kitref.figures(text, "case"), "case")


@pytest.mark.parametrize("swap", [False, True])
def test_rows_go_by_corner_then_mean_delay_with_lost_chains_last(swap):
    fast = read_case("worked.txt", "clkdlybuf4s15_1", TT)
    slow = dict(read_case("worked.txt", "dlygate4sd3_1", TT), mean_delay=612.0)
    lost = read_case("lost.txt", "clkdlybuf4s50_1", TT)
    typical = [lost, slow, fast] if swap else [fast, lost, slow]
    slow_ss = dict(read_case("worked.txt", "dlygate4sd3_1", SS), mean_delay=990.0)
    fast_ss = dict(read_case("worked.txt", "clkdlybuf4s15_1", SS), mean_delay=380.0)
    rows = [slow_ss, *typical, fast_ss] if swap else [fast_ss, *typical, slow_ss]
    order = [(row["bench"], row["corner"]) for row in kitref.ordered(rows)]
    assert order == [("clkdlybuf4s15_1", TT), ("dlygate4sd3_1", TT), ("clkdlybuf4s50_1", TT),
                     ("clkdlybuf4s15_1", SS), ("dlygate4sd3_1", SS)]


# ============================================================================
# Configuration
# ============================================================================

def test_configuration_holds_every_cell_and_both_corners():
    kitref.check(ROOT / kitref.CONFIG, ROOT)


@pytest.mark.parametrize("old, new, match", [
    ('name    = "clkdlybuf4s50_2"', 'name    = "nokit"', "no bench clkdlybuf4s50_2"),
    ('cell    = "sky130_fd_sc_hd__dlygate4sd2_1"', 'cell    = "sky130_fd_sc_hd__nokit"', "bench dlygate4sd2_1 .* must run"),
    ("uprise.study.bench sky130_fd_sc_hd__dlymetal6s4s_1", "uprise.study.bench sky130_fd_sc_hd__nokit", "bench dlymetal6s4s_1 .* must run"),
    ('include = "signoff/uprise.limits.toml"', "", f"no corner {TT}"),
])
def test_configuration_without_a_bench_or_corner_fails(tmp_path, old, new, match):
    path = tmp_path / "kitref.toml"
    path.write_text(config_text(old, new))
    with pytest.raises(KitrefError, match=match):
        kitref.check(path, ROOT)


def test_missing_configuration_or_included_limits_fail(tmp_path):
    with pytest.raises(KitrefError, match="no configuration"):
        kitref.check(tmp_path / "absent.toml", ROOT)
    path = tmp_path / "kitref.toml"
    path.write_text(config_text())
    with pytest.raises(KitrefError, match="no configuration at .*uprise.limits.toml"):
        kitref.check(path, tmp_path)


# ============================================================================
# Runs
# ============================================================================

def test_every_bench_runs_at_both_corners(project, fake_signoff):
    rows = kitref.run(kitref.CONFIG, "build/kitref", 4)
    assert len(rows) == 2 * len(kitref.CELLS)
    assert [row["corner"] for row in rows] == [TT] * len(kitref.CELLS) + [SS] * len(kitref.CELLS)
    for bench in kitref.CELLS:
        for corner in kitref.CORNERS:
            kept = project / "build/kitref" / f"{bench}.{corner}.txt"
            assert kept.read_text() == (CASES / "worked.txt").read_text()
            assert (project / "build/kitref" / f"{bench}.{corner}.signoff.txt").is_file()


def test_lost_chain_is_recorded_and_not_a_failure(project, fake_signoff):
    fake_signoff.setenv("CASE", str(CASES / "lost.txt"))
    rows = kitref.run(kitref.CONFIG, "build/kitref", 2)
    assert {row["lost_at"] for row in rows} == {5}


@pytest.mark.parametrize("case, match", [("worked.txt", "signoff sim clkdlybuf4s25_2 at .* failed with status 1"),
                                         ("garbled.txt", "cannot read line 3")])
def test_failed_run_or_unread_line_stops_the_table(project, fake_signoff, capsys, case, match):
    fake_signoff.setenv("FAIL", "clkdlybuf4s25_2")
    fake_signoff.setenv("CASE", str(CASES / case))
    with pytest.raises(SystemExit, match=f"^kitref: .*{match}"):
        kitref.main(["--workers", "2"])
    assert not (project / "build/kitref/kitref.json").exists()


def test_missing_buffer_netlist_fails_before_any_run(project, fake_signoff):
    (project / kitref.BUFFER).unlink()
    with pytest.raises(KitrefError, match="run make extract"):
        kitref.run(kitref.CONFIG, "build/kitref", 2)
    assert not (project / "build/kitref").exists()


def test_missing_signoff_fails(project, monkeypatch):
    monkeypatch.setenv("PATH", str(project / "nothing"))
    with pytest.raises(KitrefError, match="signoff is not on PATH"):
        kitref.run(kitref.CONFIG, "build/kitref", 1)


# ============================================================================
# Model check and binned reading
# ============================================================================

def test_row_with_a_fatal_bin_is_not_valid_and_read_on_binned_models(project, fake_signoff, fake_bench):
    write_models(project, model_report([(BAD_CELL, SS)]))
    rows = kitref.run(kitref.CONFIG, "build/kitref", 2)
    found = {(row["bench"], row["corner"]): row for row in rows}

    bad = found[("dlygate4sd3_1", SS)]
    assert bad["valid"] is False
    assert bad["invalid_reason"].startswith("the ss_100C_1v60 bin of sky130_fd_pr__pfet_01v8_hvt at W 0.42 um, "
                                            "L 0.5 um (Dsub = -0.0586198 is negative, Pclm")
    assert bad["invalid_reason"].endswith("which the bench's runs turn off with ng_nomodcheck")
    for corner in kitref.CORNERS:
        assert found[("dlygate4sd3_1", corner)]["binned"]["tplh"] == pytest.approx(1140)
    assert found[("dlygate4sd3_1", TT)]["valid"] is True
    assert "invalid_reason" not in found[("dlygate4sd3_1", TT)]
    others = [row for key, row in found.items() if key[0] != "dlygate4sd3_1"]
    assert all(row["valid"] and "binned" not in row for row in others)
    assert rows[-1] is bad

    calls = fake_bench.read_text().splitlines()
    assert len(calls) == 2
    assert all(f"--stop {edges.STOP:g}" in call and BAD_CELL in call for call in calls)
    header = (project / "build/kitref/binned/dlygate4sd3_1.ss_100C_1v60/header.spice").read_text()
    assert "ngspice/corners/ss.spice" in header and "r+c/res_high__cap_high__lin.spice" in header
    assert ".temp 100" in header and ".param vdd=1.6" in header and "combined" not in header


def test_failed_binned_run_stops_the_table(project, fake_signoff, fake_bench, monkeypatch):
    write_models(project, model_report([(BAD_CELL, SS)]))
    monkeypatch.setenv("BENCH_STATUS", "1")
    with pytest.raises(KitrefError, match="binned run of dlygate4sd3_1 at .* failed with status 1: bench: ngspice"):
        kitref.run(kitref.CONFIG, "build/kitref", 2)


@pytest.mark.parametrize("report, match", [
    (None, "no model check report .* run make models first"),
    ("{not json", "cannot read"),
    (model_report(leave_out="clkdlybuf4s50_2"), "does not judge sky130_fd_sc_hd__clkdlybuf4s50_2 at tt_025C_1v80"),
    (model_report(undecided=True), "leaves sky130_fd_pr__nfet_01v8 undecided"),
    ({"corners": {TT: {"devices": []}}}, "cannot read"),
])
def test_missing_or_incomplete_model_report_fails_before_any_run(project, fake_signoff, report, match):
    path = project / kitref.MODELS
    if report is None:
        path.unlink()
    else:
        path.write_text(report if isinstance(report, str) else json.dumps(report))
    with pytest.raises(KitrefError, match=match):
        kitref.run(kitref.CONFIG, "build/kitref", 2)
    assert not (project / "build/kitref").exists()


@pytest.mark.parametrize("corner, process, rescap", [(TT, "tt", "res_typical__cap_typical"),
                                                     (SS, "ss", "res_high__cap_high")])
def test_binned_header_takes_signoffs_res_cap_and_conditions(corner, process, rescap):
    text, vdd = kitref.binned_header(FIXTURES / f"header.{corner}.spice", corner)
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert [Path(line.split('"')[1]).relative_to(Path(line.split('"')[1]).parents[1]).as_posix()
            for line in includes] == [f"corners/{process}.spice", f"r+c/{rescap}.spice",
                                      f"r+c/{rescap}__lin.spice", f"{process}/specialized_cells.spice"]
    assert vdd == kitref.spice.CORNERS[corner][2]


@pytest.mark.parametrize("line, match", [(".temp 100", "sets no temp"), (".param vdd=1.6", "sets no vdd"),
                                         ("res_high__cap_high.spice", "names no rescap file")])
def test_signoff_header_without_its_conditions_fails(tmp_path, line, match):
    text = (FIXTURES / f"header.{SS}.spice").read_text()
    path = tmp_path / "header.spice"
    path.write_text("\n".join(row for row in text.splitlines() if not row.endswith(line)) + "\n")
    with pytest.raises(KitrefError, match=match):
        kitref.binned_header(path, SS)
    with pytest.raises(KitrefError, match="no signoff header"):
        kitref.binned_header(tmp_path / "absent.spice", SS)


def test_row_that_is_not_valid_prints_no_figure():
    row = kitref.mark([read_case("worked.txt", "dlygate4sd3_1", SS)],
                      {(BAD_CELL, SS): model_report([(BAD_CELL, SS)])["corners"][SS]["devices"][1:]})[0]
    row["binned"] = read_case("binned.txt", "dlygate4sd3_1", SS)["figures"]
    lines = kitref.report([row]).splitlines()
    assert lines[1].split() == [BAD_CELL, SS, "not", "valid"]
    assert lines[2].split()[:4] == ["binned", "models", SS, "1140.0"]
    assert lines[3].startswith(f"not valid: {BAD_CELL} at {SS}: the ss_100C_1v60 bin of")
    assert "210.0" not in "\n".join(lines)
