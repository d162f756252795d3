# ----------------------------------------------------------------------------
# test_datasheet.py : datasheet tables from Liberty
# ----------------------------------------------------------------------------
import pytest

from uprise import datasheet, topologies
from uprise.liberty import LibertyError


def test_every_cell_has_a_table_read_at_the_reference_point(library):
    libraries = {"tt_025C_1v80": library("tt_025C_1v80", lambda slew, load: slew + 10 * load),
                 "ss_100C_1v60": library("ss_100C_1v60", lambda slew, load: 2 * (slew + 10 * load))}
    text = datasheet.write(libraries, "make liberty at commit nokit00")
    assert text.splitlines()[0] == datasheet.HEADER
    for topology in topologies.built():
        assert f" {topology.cell}\n" in text
    # 0.04 ns + 10 x 0.0025 pF = 65 ps at tt, twice that at ss
    assert "tpLH               ps    65.0          130.0" in text
    assert "A capacitance      fF    2.550         2.550" in text
    assert "leakage  nW    2e-06         2e-06" in text
    assert "make liberty at commit nokit00" in " ".join(text.split())


def test_missing_corner_and_missing_cell_fail(library):
    tt = library("tt_025C_1v80", lambda slew, load: 0.1)
    with pytest.raises(LibertyError, match="no Liberty of corner ss_100C_1v60"):
        datasheet.write({"tt_025C_1v80": tt}, "run")
    ss = library("ss_100C_1v60", lambda slew, load: 0.1)
    del ss["cells"]["uprise_clkbuf_1"]
    with pytest.raises(LibertyError, match="ss_100C_1v60 Liberty has no cell uprise_clkbuf_1"):
        datasheet.write({"tt_025C_1v80": tt, "ss_100C_1v60": ss}, "run")


def test_command_line_fails_without_the_liberty(tmp_path):
    with pytest.raises(SystemExit, match="datasheet: no Liberty"):
        datasheet.main(["--lib", str(tmp_path), "--run", "run", "--out", str(tmp_path / "datasheet.rst")])
