# ----------------------------------------------------------------------------
# test_montecarlo.py : mismatch samples and their statistics
# ----------------------------------------------------------------------------
import json
import math
import tomllib
from pathlib import Path

import pytest

from uprise import topologies
from uprise.study import bench, mismatch, montecarlo, readings, sensitivity
from uprise.study.montecarlo import MonteCarloError

ROOT = Path(__file__).parent.parent


def sample(diffs, tplh=100.0, tphl=100.0, pulse=None):
    return {"diffs": list(diffs), "tplh": tplh, "tphl": tphl,
            "pulse_change": -sum(diffs) if pulse is None else pulse}


# ============================================================================
# Statistics
# ============================================================================

def test_statistics_worked_by_hand():
    # slice 1 reads +1 and +3 ps, every other slice -1 and +1 ps; delay 100 ps
    first = sample([1.0] + [-1.0] * 7)
    second = sample([3.0] + [1.0] * 7)
    found = montecarlo.statistics([first, second])
    assert found["samples"] == 2 and found["delay"] == pytest.approx(100.0)
    assert found["slice_means"] == pytest.approx([2.0] + [0.0] * 7)
    # each slice's pair lies 2 ps apart, so every sigma is sqrt(2)
    assert found["slice_sigmas"] == pytest.approx([math.sqrt(2)] * 8)
    assert found["mean"] == pytest.approx(0.25)
    assert found["sigma"] == pytest.approx(math.sqrt(2))
    assert found["systematic"] == pytest.approx(2.0)
    assert found["random"] == pytest.approx(math.sqrt(8) * math.sqrt(2))
    # pulse changes of -(-6) = 6 and -10 ps: sigma 16 / sqrt(2)
    assert found["pulse_sigma"] == pytest.approx(16 / math.sqrt(2))
    assert found["systematic_error"] == pytest.approx(16 / math.sqrt(2) / math.sqrt(2))
    assert found["ratio"] == pytest.approx((16 / math.sqrt(2)) / (math.sqrt(8) * math.sqrt(2)))
    # the worst slice is slice 1: 2 + 3 sqrt(2) ps over 100 ps
    assert found["worst_3sigma"] == pytest.approx(2 + 3 * math.sqrt(2))


@pytest.mark.parametrize("late", [0, 7])
def test_worst_slice_in_either_place(late):
    diffs = [[0.0] * 8, [0.0] * 8]
    diffs[0][late], diffs[1][late] = 4.0, 6.0
    found = montecarlo.statistics([sample(row) for row in diffs])
    assert found["worst_3sigma"] == pytest.approx(5.0 + 3 * math.sqrt(2))


def test_one_sample_gives_no_sigma():
    with pytest.raises(MonteCarloError, match="no sigma"):
        montecarlo.statistics([sample([0.0] * 8)])
    with pytest.raises(MonteCarloError, match="least"):
        montecarlo.blocks(1)


def test_blocks_cover_the_count_with_their_own_seeds():
    assert montecarlo.blocks(50) == [(1, 10), (2, 10), (3, 10), (4, 10), (5, 10)]
    assert montecarlo.blocks(23) == [(1, 10), (2, 10), (3, 3)]
    assert montecarlo.seeds(3, 3) == [30001, 30002, 30003]


@pytest.mark.parametrize("ratio, held", [(0.6001, True), (0.5999, False), (1.4999, True), (1.5001, False)])
def test_ratio_just_inside_and_outside_its_band(ratio, held):
    figures = {"ratio": ratio}
    if held:
        montecarlo.check_ratio("std_1", figures)
    else:
        with pytest.raises(MonteCarloError, match="outside 0.6 to 1.5"):
            montecarlo.check_ratio("std_1", figures)


def test_shared_mismatch_and_a_halved_sigma_fall_outside_the_band():
    # every slice of a sample moves alike: the pulse spreads 8 times a slice, not sqrt(8)
    shared = [sample([value] * 8) for value in (-2.0, 0.0, 2.0)]
    with pytest.raises(MonteCarloError):
        montecarlo.check_ratio("shared", montecarlo.statistics(shared))
    # uncorrelated slices, from the columns 1 to 8 of a Hadamard matrix of 16, give exactly 1
    rows = [[(-1) ** bin(s & k).count("1") for k in range(1, 9)] for s in range(16)]
    figures = montecarlo.statistics([sample(row) for row in rows])
    assert figures["ratio"] == pytest.approx(1.0)
    montecarlo.check_ratio("uncorrelated", figures)
    # and their pulse change read at half its size gives 0.5
    halved = montecarlo.statistics([sample(row, pulse=-sum(row) / 2) for row in rows])
    assert halved["ratio"] == pytest.approx(0.5)
    with pytest.raises(MonteCarloError):
        montecarlo.check_ratio("halved", halved)


# ============================================================================
# Samples
# ============================================================================

def test_missing_or_garbled_sample_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="left no"):
        montecarlo.read_sample(tmp_path / "mismatch.json", 10001)
    path = tmp_path / "mismatch.json"
    path.write_text('{"diffs": [1.0, 2.0')
    with pytest.raises(MonteCarloError, match="cannot read"):
        montecarlo.read_sample(path, 10001)
    good = sample([0.5] * 8)
    path.write_text(json.dumps(good))
    assert montecarlo.read_sample(path, 10001) == good
    for change in ({"diffs": [0.5] * 7}, {"tplh": "1O0"}, {"pulse_change": None}, {"tphl": float("nan")}):
        path.write_text(json.dumps({**good, **change}))
        with pytest.raises(MonteCarloError, match="sample 10001"):
            montecarlo.read_sample(path, 10001)


def test_failed_run_fails(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 1, "", "FAIL"

    monkeypatch.setattr(montecarlo.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(MonteCarloError, match="exited with 1"):
        montecarlo.run_block("std_1", 1, 2, tmp_path)


def test_a_run_that_left_a_sample_out_fails(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "", ""

    def fake(arguments, **kwargs):
        folder = Path(arguments[arguments.index("--out") + 1]) / "spec" / "mc_std_1" / "ss_100C_1v60_sample_10001"
        folder.mkdir(parents=True)
        (folder / "mismatch.json").write_text(json.dumps(sample([0.0] * 8)))
        return Done()

    monkeypatch.setattr(montecarlo.subprocess, "run", fake)
    assert len(montecarlo.run_block("std_1", 1, 1, tmp_path)) == 1
    with pytest.raises(MonteCarloError, match="sample 10002 left no"):
        montecarlo.run_block("std_1", 1, 2, tmp_path / "again")


# ============================================================================
# Configuration and report
# ============================================================================

def test_configuration_holds_one_bench_per_built_topology_and_kit_cell():
    config = tomllib.loads((ROOT / montecarlo.CONFIG).read_text())
    names = [topology.name for topology in topologies.slices(topologies.built())]
    assert [bench["name"] for bench in config["bench"]] == [f"mc_{name}" for name in names + list(montecarlo.KIT)]
    assert config["library"]["cells"] == [topologies.get(name).column for name in names]
    for bench, name in zip(config["bench"], names + list(montecarlo.KIT)):
        assert bench["command"] == f"python3 -m uprise.study.mismatch {montecarlo.bench_target(name)}"
    # kit cells take the kit's layout and schematic, with RC
    cells = {cell["name"]: cell for cell in config["cell"]}
    assert sorted(cells) == sorted(f"sky130_fd_sc_hd__{name}" for name in montecarlo.KIT)
    for cell in cells.values():
        assert cell["layout"] == "" and cell["schematic"] == "" and cell["parasitics"] == "rc"


def test_document_and_table_name_the_run():
    figures = montecarlo.statistics([sample([1.0] + [-1.0] * 7), sample([3.0] + [1.0] * 7)])
    text = montecarlo.document({"std_1": figures}, "the run", 1500.0, 8)
    assert text.startswith(montecarlo.HEADER) and "in the run." in " ".join(text.split())
    assert "The run took 25.0 minutes on 8 cores." in " ".join(text.split())
    lines = montecarlo.summary_table({"std_1": figures}, "the run").splitlines()
    assert lines[0] == "# Generated by uprise/study/montecarlo.py from the run; do not edit"
    assert lines[1] == ",".join(readings.MISMATCH_FIELDS)
    assert lines[2].startswith("std_1,topology,2,100.0000,0.2500,1.4142")


def test_mismatch_bench_runs_the_bare_copy_at_its_own_step():
    deck = bench.deck(".subckt dut\n.ends\n", 1.6, "header.spice", ("u",), step=mismatch.STEP)
    assert ".tran 5e-12 2.5e-08 0 2e-11" in deck and "xl " not in deck


# ============================================================================
# Kit cells and runs that are not complete
# ============================================================================

def test_kit_cells_go_to_the_bench_by_their_full_name():
    assert montecarlo.bench_target("clkdlybuf4s15_1") == "sky130_fd_sc_hd__clkdlybuf4s15_1"
    assert montecarlo.bench_target("std_1") == "std_1"
    assert montecarlo.kind("dlygate4sd2_1") == "kit" and montecarlo.kind("lvt_1") == "topology"


def test_a_failed_block_leaves_the_other_columns_their_figures(tmp_path, monkeypatch):
    def fake(name, seed, count, out):
        if name == "lvt_1" and seed == 2:
            raise MonteCarloError("signoff sim of lvt_1, seed 2, exited with 1")
        return [dict(sample([0.5 * seed] + [-0.5 * seed] * 7), seed=seed * 10000 + k) for k in range(1, count + 1)]

    monkeypatch.setattr(montecarlo, "run_block", fake)
    monkeypatch.setattr(montecarlo, "slowest_first", lambda names, lib: list(names))
    results, found, errors = montecarlo.run(["std_1", "lvt_1", "clkdlybuf4s15_1"], 20, tmp_path, 2, "lib")
    assert sorted(results) == ["clkdlybuf4s15_1", "std_1"] and results["std_1"]["samples"] == 20
    assert errors == {"lvt_1": "signoff sim of lvt_1, seed 2, exited with 1"}
    table = montecarlo.summary_table(results, "the run", errors).splitlines()
    assert table[1] == "# not complete: lvt_1: signoff sim of lvt_1, seed 2, exited with 1."
    assert table[4].startswith("clkdlybuf4s15_1,kit,20,")
    text = " ".join(montecarlo.document(results, "the run", 60.0, 2, errors).split())
    assert "This run is not complete, so the study ranks nothing from it." in text


def test_kit_cells_run_after_the_topologies(tmp_path):
    lib = ROOT / "views" / "lib" / "uprise__ss_100C_1v60.lib"
    order = montecarlo.slowest_first(["dlygate4sd2_1", "std_1", "clkdlybuf4s15_1", "stk_1"], lib)
    assert order == ["stk_1", "std_1", "clkdlybuf4s15_1", "dlygate4sd2_1"]


# ============================================================================
# Samples and the second reading
# ============================================================================

def samples(count=3):
    return [dict(sample([0.1 * k, -0.2 * k] + [0.05] * 6, tplh=275.0 + k, tphl=274.0), seed=10000 + k)
            for k in range(1, count + 1)]


def test_samples_written_and_read_back(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text(montecarlo.samples_table(samples(), "the run"))
    run, found = montecarlo.read_samples(path)
    assert run == "the run" and len(found) == 3
    assert found[1]["seed"] == 10002 and found[1]["diffs"][:2] == pytest.approx([0.2, -0.4])
    assert found[2]["pulse_change"] == pytest.approx(-sum(samples()[2]["diffs"]))


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("# Generated", "# Made"), "naming the run"),
    (lambda text: text.replace("seed,d1", "seed,slice1"), "header"),
    (lambda text: text.replace("276.0000", "27G.0000"), "cannot read"),
    (lambda text: text.replace(",274.0000", ""), "cannot read"),
    (lambda text: text.replace("274.0000", "nan"), "gives nan"),
])
def test_garbled_samples_fail(tmp_path, change, match):
    path = tmp_path / "samples.csv"
    path.write_text(change(montecarlo.samples_table(samples(), "the run")))
    with pytest.raises(MonteCarloError, match=match):
        montecarlo.read_samples(path)
    with pytest.raises(MonteCarloError, match="no samples"):
        montecarlo.read_samples(tmp_path / "absent.csv")


def test_second_reading_holds_the_sampler_against_the_device_shifts():
    # slices spread by sqrt(2) ps and the prediction is sqrt(2) too; a halved sampler sigma misses
    figures = montecarlo.statistics([sample([1.0] + [-1.0] * 7, pulse=6.0), sample([3.0] + [1.0] * 7, pulse=-2.0)])
    rows = [{"sensitivity_ps": 1.0}, {"sensitivity_ps": 1.0}]
    reading = montecarlo.second_reading(figures, 0.0, rows)
    assert reading["ratios"]["slice_sigma"] == pytest.approx(1.0)
    assert reading["predicted"]["pulse_sigma"] == pytest.approx(math.sqrt(8) * math.sqrt(2))
    assert reading["ratios"]["pulse_sigma"] == pytest.approx((8 / math.sqrt(2)) / (math.sqrt(8) * math.sqrt(2)))
    halved = montecarlo.second_reading(figures, 0.0, [{"sensitivity_ps": 2.0}, {"sensitivity_ps": 2.0}])
    assert len(halved["misses"]) == 2


def test_committed_samples_hold_the_committed_second_reading():
    reading = montecarlo.recheck(ROOT / montecarlo.SAMPLES, ROOT / sensitivity.TABLE)
    for key in ("slice_sigma", "pulse_sigma"):
        assert 1 / 1.4 <= reading["ratios"][key] <= 1.4
