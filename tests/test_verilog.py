# ----------------------------------------------------------------------------
# test_verilog.py : Verilog views with specify delays from Liberty
# ----------------------------------------------------------------------------
import re

import pytest

from uprise import topologies, verilog
from uprise.liberty import LibertyError


def test_specify_holds_cell_rise_and_cell_fall_at_the_stated_point(library):
    # rise 0.04 + 10 x 0.0025 = 0.065 ns, fall twice the load term
    tt = library("tt_025C_1v80", lambda slew, load: slew + 10 * load)
    views = dict(verilog.views(topologies.built(), tt))
    assert "(A => X) = (0.0650, 0.0650);" in views["uprise_dly4_std_1"]
    assert "0.04 ns input transition and 0.0025 pF" in views["uprise_col8_cap_1"]
    assert "specify" not in views["uprise_endcap_1"]
    assert re.search(r"module uprise_endcap_1 \(VGND, VPWR\);", views["uprise_endcap_1"])


def test_cell_missing_from_the_liberty_fails(library):
    tt = library("tt_025C_1v80", lambda slew, load: 0.1)
    del tt["cells"]["uprise_col8_stk_1"]
    with pytest.raises(LibertyError, match="no cell uprise_col8_stk_1"):
        dict(verilog.views(topologies.built(), tt))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="verilog: no Liberty"):
        verilog.main(["--liberty", str(tmp_path / "absent.lib"), "--out", str(tmp_path)])
