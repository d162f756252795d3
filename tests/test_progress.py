# ----------------------------------------------------------------------------
# test_progress.py : one line as each run of a pool ends
# ----------------------------------------------------------------------------
import re

import pytest

from uprise import spice


def test_each_run_prints_its_count_name_corner_and_time(capsys):
    progress = spice.Progress("kitref", 2)
    assert progress.timed(lambda value: value * 2, "dlygate4sd1_1", "tt_025C_1v80", 21) == 42
    assert progress.timed(lambda: None, "dlygate4sd1_1", "ss_100C_1v60") is None
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"kitref: 1 of 2 done, dlygate4sd1_1 at tt_025C_1v80, \d+ s", lines[0])
    assert re.fullmatch(r"kitref: 2 of 2 done, dlygate4sd1_1 at ss_100C_1v60, \d+ s", lines[1])


def test_a_failed_run_is_counted_said_and_raised(capsys):
    progress = spice.Progress("characterise", 3)

    def broken():
        raise RuntimeError("ngspice exited with status 1")

    with pytest.raises(RuntimeError, match="status 1"):
        progress.timed(broken, "uprise_dly4_std_1", "ss_100C_1v60")
    assert "1 of 3 done, failed, uprise_dly4_std_1 at ss_100C_1v60" in capsys.readouterr().out
