# ----------------------------------------------------------------------------
# test_solver.py : own decks on KLU against ngspice's sparse solver
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uprise import solver
from uprise.solver import SolverError

CASES = Path(__file__).parent / "cases" / "solver"


def read(name):
    return solver.values((CASES / name).read_text(), name)


def test_named_and_echoed_values_are_read():
    found = read("klu.out")
    assert found["leakage_low"] == pytest.approx(1.23456e-12)
    assert found["rise 0 #0"] == pytest.approx(1.65264e-10)
    assert found["fall 0 #3"] == pytest.approx(-1.3e-15)
    assert found["ladder rise 0 #1"] == pytest.approx(-1.1e-14)
    assert found["i(vd0)"] == pytest.approx(-9.96349e-05)
    assert len(found) == 12


def test_equal_runs_differ_by_nothing():
    rows = solver.compare(read("klu.out"), read("sparse.out"))
    assert all(row[3] == 0 for row in rows)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_comes_first_either_way(order):
    klu, sparse = read("klu.out"), read("sparse.out")
    moved = [klu, sparse][order]
    moved["rise 0 #0"] *= 1 + 2 * solver.LIMIT
    moved["fall 0 #0"] *= 1 + solver.LIMIT / 2
    rows = solver.compare(klu, sparse)
    assert rows[0][0] == "rise 0 #0" and rows[1][0] == "fall 0 #0"
    assert rows[0][3] > solver.LIMIT > rows[1][3]


def test_garbled_or_empty_output_fails_and_a_repeated_name_is_counted():
    with pytest.raises(SolverError, match="cannot read"):
        read("garbled.out")
    with pytest.raises(SolverError, match="printed no value"):
        solver.values("Circuit: * nothing\n", "empty")
    assert solver.values("delay = 1e-10\ndelay = 2e-10\n", "again") == {"delay": 1e-10, "delay #2": 2e-10}


def test_runs_that_print_different_values_fail():
    klu, sparse = read("klu.out"), read("sparse.out")
    del sparse["leakage_low"]
    with pytest.raises(SolverError, match="different values: leakage_low"):
        solver.compare(klu, sparse)


def test_folder_without_klu_or_deck_fails(tmp_path):
    with pytest.raises(SolverError, match="holds no deck.sp"):
        solver.rerun(tmp_path)
    for name, text in (("deck.sp", "* deck\n.end\n"), (".spiceinit", "set num_threads=1\n"), ("ngspice.log", "")):
        (tmp_path / name).write_text(text)
    with pytest.raises(SolverError, match="does not select KLU"):
        solver.rerun(tmp_path)



def test_missing_ngspice_fails(tmp_path, monkeypatch):
    for name, text in (("deck.sp", "* deck\n.end\n"), (".spiceinit", "option klu\n"), ("ngspice.log", "")):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(SolverError, match="ngspice is not on PATH"):
        solver.rerun(tmp_path)
