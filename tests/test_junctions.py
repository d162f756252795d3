# ----------------------------------------------------------------------------
# test_junctions.py : entry and exit ratios of the final columns
# ----------------------------------------------------------------------------
import pytest

from uprise import topologies
from uprise.study import junctions
from uprise.study.junctions import JunctionError

CORNER = "tt_025C_1v80"


def results(lost_at=0, slice_pin=2.5, buffer_pin=2.55):
    column = {"lost_at": lost_at, "entry_ratio_up": 1.02, "entry_ratio_down": 0.98,
              "exit_ratio_up": 1.01, "exit_ratio_down": 1.0,
              "slices": [{"slice": 1, "tplh": 160.0, "tphl": 161.0, "diff": -1.0,
                          "input_up": 40.0, "input_down": 36.0}]}
    found = {}
    for topology in topologies.slices(topologies.built()):
        found[("pin", topologies.column_buffer(topology).name, CORNER)] = {"cap_ff": buffer_pin}
        found[("edges", topology.name, CORNER)] = column
        found[("pin", topology.name, CORNER)] = {"cap_ff": slice_pin}
    return found


@pytest.mark.parametrize("slice_pin, buffer_pin", [(2.5, 2.75), (2.75, 2.5)])
def test_exit_load_is_the_buffer_pin_over_the_slice_pin(slice_pin, buffer_pin):
    rows = junctions.table(results(slice_pin=slice_pin, buffer_pin=buffer_pin), [CORNER])
    assert [row["column"] for row in rows] == [topology.column for topology in topologies.slices(topologies.built())]
    assert rows[0]["exit_load"] == pytest.approx(buffer_pin / slice_pin)
    assert "uprise_col8_cap_1" in junctions.report(rows)


def test_lost_pulse_fails():
    with pytest.raises(JunctionError, match="lost at tap 3"):
        junctions.table(results(lost_at=3), [CORNER])


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        junctions.main(["--corners", "tt_025C_1v80,nokit_corner"])


def test_jobs_cover_every_column_and_pin_at_every_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A/libs.tech/combined").mkdir(parents=True)
    (tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice").write_text(
        "* models\n" + "".join(f".lib {process}\n.param corner_factor=1\n.endl {process}\n" for process in ("tt", "ss")))
    work = junctions.jobs(tmp_path, tmp_path, list(junctions.CORNERS))
    kinds = sorted((kind, name, corner) for kind, name, corner, _, _ in work)
    slices = topologies.slices(topologies.built())
    buffers = {topologies.column_buffer(topology).name for topology in slices}
    assert len(kinds) == 2 * (2 * len(slices) + len(buffers))
    assert {("pin", name, "ss_100C_1v60") for name in buffers} <= set(kinds)
    assert ".param corner_factor=1" in (tmp_path / "ss_100C_1v60.spice").read_text() and ".temp 100" in (
        tmp_path / "ss_100C_1v60.spice").read_text()
