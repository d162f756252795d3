# ----------------------------------------------------------------------------
# test_cost.py : CPU seconds per check and cell
# ----------------------------------------------------------------------------
import json
import subprocess

import pytest

from uprise import cost
from uprise.cost import CostError

CONFIG = """include = "signoff/uprise.limits.toml"

[library]
cells      = ["uprise_endcap_1",
              "uprise_dly4_std_1"]
layout     = "build/mag/{cell}.mag"
"""


def test_one_cell_config_lists_that_cell_alone(tmp_path):
    config = tmp_path / "uprise.toml"
    config.write_text(CONFIG)
    path = cost.one_cell_config(config, "uprise_dly4_std_1", tmp_path)
    text = open(path).read()
    assert 'cells      = ["uprise_dly4_std_1"]' in text
    assert "uprise_endcap_1" not in text and 'layout     = "build/mag/{cell}.mag"' in text


def test_config_without_a_cells_list_fails(tmp_path):
    config = tmp_path / "uprise.toml"
    config.write_text(CONFIG.replace("cells", "names"))
    with pytest.raises(CostError, match="no cells list"):
        cost.one_cell_config(config, "uprise_dly4_std_1", tmp_path)


def test_jobs_cover_every_cell_and_bench(tmp_path):
    config = tmp_path / "uprise.toml"
    config.write_text(CONFIG)
    found = cost.jobs(config, ["drc", "arcs"], ["std_1"], ["a", "b", "c"], tmp_path)
    assert [(check, item) for check, item, _, _ in found] == [
        ("drc", "a"), ("drc", "b"), ("drc", "c"), ("arcs", "a"), ("arcs", "b"), ("arcs", "c"), ("spec", "std_1")]
    assert found[-1][3] == ["--only", "spec", "--items=std_1_*"]


def test_benches_come_from_the_configuration(tmp_path):
    config = tmp_path / "uprise.toml"
    config.write_text(CONFIG + '[[bench]]\nname = "std_1"\n[[bench]]\nname = "endcap"\n'
                               '[[fault]]\nname = "x_off_abutment"\n')
    assert cost.entries(config, "bench") == ["std_1", "endcap"]
    config.write_text(CONFIG + "[[bench\n")
    with pytest.raises(CostError, match="cannot read"):
        cost.entries(config, "bench")


def fake_run(stderr, report=None):
    def run(command, capture_output, text):
        if report is not None:
            folder = command[command.index("--out") + 1]
            with open(f"{folder}/report.json", "w") as handle:
                json.dump(report, handle)
        return subprocess.CompletedProcess(command, 0, "", stderr)
    return run


def test_cpu_is_user_plus_system_time(tmp_path, monkeypatch):
    (tmp_path / "drc" / "a").mkdir(parents=True)
    monkeypatch.setattr(cost.subprocess, "run", fake_run("PASS\n12.5 0.75 30.0\n", {"checks": {"drc": {"status": "pass"}}}))
    row = cost.measure(("drc", "a", "x.toml", ["--only", "drc"]), 3, tmp_path)
    assert row == {"check": "drc", "item": "a", "cpu_s": 13.2, "wall_s": 30.0, "verdict": "pass"}


def test_garbled_time_or_missing_report_fails(tmp_path, monkeypatch):
    job = ("drc", "a", "x.toml", ["--only", "drc"])
    (tmp_path / "drc" / "a").mkdir(parents=True)
    monkeypatch.setattr(cost.subprocess, "run", fake_run("12.5 seconds\n", {"checks": {}}))
    with pytest.raises(CostError, match="no time line"):
        cost.measure(job, 0, tmp_path)
    monkeypatch.setattr(cost.subprocess, "run", fake_run("12.5 0.75 30.0\n"))
    with pytest.raises(CostError, match="wrote no report"):
        cost.measure(job, 0, tmp_path)
    monkeypatch.setattr(cost.subprocess, "run", fake_run("12.5 0.75 30.0\n", {"checks": {"lvs": {}}}))
    with pytest.raises(CostError, match="holds no drc"):
        cost.measure(job, 0, tmp_path)


def test_characterisation_sums_both_corners_of_a_cell(tmp_path, monkeypatch):
    printed = ("characterise: 1 of 3 done, uprise_dly4_std_1 at tt_025C_1v80, 7 s\n"
               "characterise: 2 of 3 done, uprise_dly4_std_1 at ss_100C_1v60, 9 s\n"
               "characterise: 3 of 3 done, uprise_endcap_1 at tt_025C_1v80, 1 s\nwrote lib\n")
    monkeypatch.setattr(cost.subprocess, "run", lambda command, capture_output, text:
                        subprocess.CompletedProcess(command, 0, printed, ""))
    rows = {row["item"]: row["cpu_s"] for row in cost.characterisation(0, tmp_path)}
    assert rows == {"uprise_dly4_std_1": 16.0, "uprise_endcap_1": 1.0}


@pytest.mark.parametrize("printed, status, match", [
    ("characterise: 1 of 3 done, uprise_dly4_std_1 at tt_025C_1v80, 7.5 s\n", 0, "cannot read"),
    ("wrote lib\n", 0, "printed no session"),
    ("", 1, "status 1")])
def test_characterisation_garbled_empty_or_failed_fails(tmp_path, monkeypatch, printed, status, match):
    monkeypatch.setattr(cost.subprocess, "run", lambda command, capture_output, text:
                        subprocess.CompletedProcess(command, status, printed, "boom"))
    with pytest.raises(CostError, match=match):
        cost.characterisation(0, tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(CostError, match="not on PATH"):
        cost.measure(("drc", "a", "x.toml", ["--only", "drc"]), 0, tmp_path)
