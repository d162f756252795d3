# ----------------------------------------------------------------------------
# test_kitref.py : the kit's delay cells on the study bench
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from uprise.study import kitref
from uprise.study.kitref import KitrefError

CASES = Path(__file__).parent / "cases" / "kitref"
ROOT = Path(__file__).parents[1]
TT, SS = kitref.CORNERS

# Stands in for signoff sim: the bench's output is the case file named by
# $CASE, and a bench named in $FAIL fails as signoff reports it.
FAKE_SIGNOFF = """#!/bin/sh
if [ "$3" = "$FAIL" ]; then
    echo "$3 $5: the command of bench $3 exited with 1: bench: no netlist"
    exit 1
fi
mkdir -p "$7/spec/$3/$5"
cp "$CASE" "$7/spec/$3/$5/command.log"
echo "$3 $5: figures"
"""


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
    monkeypatch.chdir(tmp_path)
    return tmp_path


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
