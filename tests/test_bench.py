# ----------------------------------------------------------------------------
# test_bench.py : study bench netlists, figures and second readings
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from uprise import spice, topologies
from uprise.study import bench
from uprise.study.bench import BenchError
from uprise.study.edges import EdgeError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "bench"
VDD = 1.8


def values(tplh, tphl, peaks=None, copies=("u", "l"), edges_ps=(40.0, 36.0)):
    """ngspice's measures of the bench for per-slice delays in ps, A rising at 50 ps and falling at 5050 ps."""
    rise, fall = [50.0], [5050.0]
    for up, down in zip(tplh, tphl):
        rise.append(rise[-1] + up)
        fall.append(fall[-1] + down)
    peaks = peaks or [VDD] * len(rise)
    result = {"charge": -5e-13, "leakage": 1e-9}
    if "l" in copies:
        result.update({"load_up": 3.4e-15 * VDD, "load_down": -3.4e-15 * VDD})
    for copy in copies:
        # ngspice's own reading of slice 4 and of the edges of its input tap
        result.update({f"{copy}_check_tplh": tplh[3] * 1e-12 if len(tplh) > 3 else 0.0,
                       f"{copy}_check_tphl": tphl[3] * 1e-12 if len(tphl) > 3 else 0.0,
                       f"{copy}_low_rise": 0.0, f"{copy}_high_rise": edges_ps[0] * 1e-12,
                       f"{copy}_high_fall": 0.0, f"{copy}_low_fall": edges_ps[1] * 1e-12})
    for copy in copies:
        for index, (up, down, peak) in enumerate(zip(rise, fall, peaks)):
            result[f"{copy}_peak{index}"] = peak
            result[f"{copy}_trough{index}"] = 0.0
            if peak > VDD / 2:
                result.update({f"{copy}_rise{index}": up * 1e-12, f"{copy}_fall{index}": down * 1e-12,
                               f"{copy}_up{index}": edges_ps[0] * 1e-12, f"{copy}_down{index}": edges_ps[1] * 1e-12,
                               f"{copy}_first{index}": up * 1e-12})
    return result


def figures(found):
    return bench.figures(found, VDD, 26.588, 5.52 * 3.40, 80.0)


# ============================================================================
# Netlists
# ============================================================================

def test_netlist_without_a_resistor_is_refused():
    bench.require_resistors((CASES / "column.spice").read_text())
    with pytest.raises(BenchError, match="no resistor"):
        bench.require_resistors((CASES / "c_only.spice").read_text())


def test_taps_become_ports_after_the_column_ports():
    text = bench.with_taps((CASES / "column.spice").read_text(), "uprise_col8_std_1", "dut")
    assert text.startswith(".subckt dut A VGND VPWR X t0 t1 t2 t3 t4 t5 t6 t7 t8\n")
    assert text.rstrip().endswith(".ends dut")
    assert "Rw9 t8 X 10" in text


@pytest.mark.parametrize("name, cell, match", [("no_t4.spice", "uprise_col8_std_1", "no net t4"),
                                               ("column.spice", "uprise_col8_nokit_1", "no .subckt")])
def test_column_without_its_taps_or_subckt_is_refused(name, cell, match):
    with pytest.raises(BenchError, match=match):
        bench.with_taps((CASES / name).read_text(), cell, "dut")


def test_kit_chain_puts_eight_cells_between_two_buffers():
    text = bench.kit_chain((CASES / "kit.spice").read_text(), "sky130_fd_sc_hd__dlygate4sd1_1",
                           "uprise_clkbuf_1", "dut")
    lines = text.splitlines()
    assert lines[1] == "xbuf1 A VGND VPWR t0 uprise_clkbuf_1"
    assert lines[2] == "xcell1 t0 VGND VGND VPWR VPWR t1 sky130_fd_sc_hd__dlygate4sd1_1"
    assert lines[9] == "xcell8 t7 VGND VGND VPWR VPWR t8 sky130_fd_sc_hd__dlygate4sd1_1"
    assert lines[10] == "xbuf2 t8 VGND VPWR X uprise_clkbuf_1"
    with pytest.raises(BenchError, match="no .subckt sky130_fd_sc_hd__nokit_1"):
        bench.kit_chain((CASES / "kit.spice").read_text(), "sky130_fd_sc_hd__nokit_1", "uprise_clkbuf_1", "dut")


# ============================================================================
# Figures
# ============================================================================

def test_worked_column_by_hand():
    # slice 4 rises 10 ps late; every other slice takes 160 ps both ways
    tplh = [160.0] * 8
    tplh[3] = 170.0
    result = figures(values(tplh, [160.0] * 8))
    assert result["tplh"] == pytest.approx(161.25)
    assert result["rise_minus_fall"] == pytest.approx(1.25)
    assert result["pulse_change"] == pytest.approx(-10.0)
    assert result["duty_change"] == pytest.approx(-0.1)
    assert result["identity_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["imbalance"] == pytest.approx(10 / 165 * 100)
    assert result["worst_slice"] == 4
    assert result["balanced"] == 0
    assert result["balance_area"] == pytest.approx(10 / 165 * 100 * 5.52 * 3.40)
    assert result["delay_per_um2"] == pytest.approx((161.25 + 160) / 2 / 26.588)
    # 0.5 pC from 1.8 V less 1 nA over 10 ns, less 80 fJ of buffers, over eight slices
    assert result["energy"] == pytest.approx((0.5e-12 * 1.8 - 1e-9 * 1.8 * 10e-9) * 1e15 / 8 - 10.0)
    assert result["slice4_tplh"] == pytest.approx(170.0)


@pytest.mark.parametrize("late, balanced", [(8.20, 1), (8.21, 0)])
def test_balance_just_under_and_over_five_percent(late, balanced):
    # |diff| / mean reaches 5 % at 8.2051 ps on a 160 ps slice
    tplh = [160.0] * 8
    tplh[5] = 160.0 + late
    result = figures(values(tplh, [160.0] * 8))
    assert result["balanced"] == balanced
    assert bench.slices_over(result) == ([] if balanced else [6])


@pytest.mark.parametrize("second, sixth, over", [(170.0, 161.0, [2]), (161.0, 170.0, [6])])
def test_slices_over_the_limit_in_both_orders(second, sixth, over):
    tplh = [160.0] * 8
    tplh[1], tplh[5] = second, sixth
    result = figures(values(tplh, [160.0] * 8))
    assert bench.slices_over(result) == over
    assert result["worst_slice"] == over[0]


def test_tap_loaded_copy_is_read_where_it_ran():
    found = values([160.0] * 8, [160.0] * 8, copies=("u",))
    assert "imbalance_loaded" not in figures(found)
    assert figures(values([160.0] * 8, [160.0] * 8))["imbalance_loaded"] == pytest.approx(0.0)


def test_lost_pulse_is_a_figure():
    peaks = [VDD] * 5 + [0.5] * 4
    result = figures(values([160.0] * 8, [150.0] * 8, peaks))
    assert result["lost_at"] == 5
    assert "tplh" not in result and "energy" not in result
    assert [name for name in result if name.endswith("_tplh")] == [f"slice{k}_tplh" for k in range(1, 5)]


def test_missing_measures_and_slice_count_fail():
    found = values([160.0] * 8, [160.0] * 8)
    del found["charge"]
    with pytest.raises(BenchError, match="no charge"):
        figures(found)
    found = values([160.0] * 7, [160.0] * 7)
    with pytest.raises(EdgeError, match="no u_peak8"):
        figures(found)


# ============================================================================
# Areas and second readings
# ============================================================================

def test_own_width_is_the_first_site_multiple_of_the_chain():
    assert [bench.own_width(topologies.get(name)) for name in ("std_1", "stk_1", "cap_1")] == [5.52, 6.9, 7.36]


@pytest.mark.parametrize("name, match", [("narrow.lef", "not the 7.82"), ("nosize.lef", "no SIZE"),
                                         ("absent.lef", "no LEF")])
def test_lef_area_is_the_frame(name, match):
    assert bench.lef_area(CASES / "frame.lef") == pytest.approx(7.82 * 3.40)
    with pytest.raises(BenchError, match=match):
        bench.lef_area(CASES / name)


def test_second_readings_against_the_liberty(library):
    # every table value is 0.016: 16 ps of delay, 16 fJ of energy
    tt = library("tt_025C_1v80", lambda slew, load: 0.016)
    tt["vdd"] = VDD
    result = bench.figures(values([160.0] * 8, [160.0] * 8), VDD, 26.588, 5.52 * 3.40, 80.0,
                           (tt, "uprise_dly4_std_1"))
    assert result["delay_liberty_ratio"] == pytest.approx(160.0 / 16.0)
    table_energy = 2 * 16.0 + 0.00255 * VDD ** 2 * 1e3
    assert result["energy_liberty_ratio"] == pytest.approx(result["energy"] / table_energy)
    # two buffers' rise and fall energy, and the C V^2 of a slice's A and of the 5 fF on X
    assert bench.buffer_energy(tt, "uprise_clkbuf_1") == pytest.approx(4 * 16.0 + (0.00255 + 0.005) * VDD ** 2 * 1e3)


def hand_rows():
    rows = tomllib.loads((ROOT / "signoff/uprise.toml").read_text())["spec"]
    return {row["figure"]: row for row in rows if row["figure"].endswith(".energy_hand_ratio")}


def test_energy_against_the_hand_calculation():
    found = values([160.0] * 8, [160.0] * 8)
    parts = {"wiring": 10.0, "gate": 50.0, "overlap": 20.0, "junction": 20.0}
    result = bench.figures(found, VDD, 26.588, 5.52 * 3.40, 80.0, hand=parts)
    assert result["energy_hand"] == pytest.approx(100.0)
    assert result["energy_hand_junction"] == pytest.approx(20.0)
    assert result["energy_hand_ratio"] == pytest.approx(result["energy"] / 100.0)
    with pytest.raises(BenchError, match="gives 0 fJ"):
        bench.figures(found, VDD, 26.588, 5.52 * 3.40, 80.0, hand=dict.fromkeys(parts, 0.0))


def test_hand_rows_bind_every_topology_at_both_corners():
    rows = hand_rows()
    names = sorted(topology.name for topology in topologies.slices(topologies.built()))
    assert sorted(rows) == [f"{name}.energy_hand_ratio" for name in names]
    for row in rows.values():
        assert (row["min"], row["max"]) == (0.75, 1.25)
        assert "corners" not in row and not row.get("stretch")


@pytest.mark.parametrize("ratio, held", [(0.7501, True), (0.7499, False), (1.2499, True), (1.2501, False)])
def test_hand_ratio_just_inside_and_just_past_the_band(ratio, held):
    found = values([160.0] * 8, [160.0] * 8)
    measured = figures(found)["energy"]
    parts = {"wiring": measured / ratio, "gate": 0.0, "overlap": 0.0, "junction": 0.0}
    result = bench.figures(found, VDD, 26.588, 5.52 * 3.40, 80.0, hand=parts)
    assert result["energy_hand_ratio"] == pytest.approx(ratio)
    for row in hand_rows().values():
        assert (row["min"] <= result["energy_hand_ratio"] <= row["max"]) == held


def test_column_without_its_slice_nodes_has_no_hand_figure():
    with pytest.raises(BenchError, match="hand energy: .* has no net xx1_n1"):
        bench.hand_parts((CASES / "column.spice").read_text(), topologies.get("std_1"), "tt_025C_1v80", VDD)


def test_unknown_topology_and_missing_netlist_fail(tmp_path):
    with pytest.raises(BenchError, match="no topology 'nokit_1'"):
        bench.measure("nokit_1", CASES / "column.spice", VDD, "tt_025C_1v80", tmp_path)
    with pytest.raises(BenchError, match="no netlist"):
        bench.measure("std_1", CASES / "absent.spice", VDD, "tt_025C_1v80", tmp_path)
    with pytest.raises(BenchError, match="no resistor"):
        bench.measure("std_1", CASES / "c_only.spice", VDD, "tt_025C_1v80", tmp_path)


@pytest.mark.parametrize("stop", [bench.STOP, 40e-9])
def test_run_lasts_to_its_stop(stop):
    text = bench.deck(".subckt dut A VGND VPWR X\n.ends dut\n", VDD, copies=("u",), stop=stop)
    assert f".tran {bench.STEP:g} {stop:g} 0 {bench.STEP:g}" in text
    assert f"from={bench.START:g} to={stop:g}" in text


def test_stop_before_the_benches_own_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        bench.main(["std_1", "--netlist", "n.spice", "--vdd", "1.8", "--corner", "tt_025C_1v80",
                    "--out", str(tmp_path), "--stop", f"{bench.STOP * 0.99:g}"])
    assert "--stop must be at least" in capsys.readouterr().err


# ============================================================================
# A pulse too short to pass
# ============================================================================

def test_column_driven_with_a_pulse_too_short_to_pass_reports_where_it_is_lost(tmp_path):
    """The committed schematic of the std_1 column, A high for 45 ps between 20 ps ramps.

    The entry buffer passes the pulse to t0 (1.87 V) and slice 1 to t1 (1.60 V),
    and slice 2 swallows it.
    """
    schematic = (Path(__file__).parent.parent / "views/spice/uprise_col8_std_1.spice").read_text()
    dut = schematic + "\n" + bench.with_taps(schematic, "uprise_col8_std_1", "dut")
    text = bench.deck(dut, VDD, copies=("u",), high=45e-12, ramp=20e-12)
    found = spice.read_measurements(spice.run(tmp_path, text, BenchError), BenchError)
    result = figures(found)
    assert result["lost_at"] == 2
    assert [name for name in result if name.endswith("_tplh")] == ["slice1_tplh"]
    assert "tplh" not in result and "imbalance" not in result


# ============================================================================
# Tap load
# ============================================================================

def test_tap_charge_just_inside_the_agreement_is_read():
    found = values([160.0] * 8, [160.0] * 8)
    found["load_down"] = -3.4e-15 * 0.991 * VDD
    assert figures(found)["tap_load"] == pytest.approx(3.4)


def test_tap_load_and_imbalance_per_ff():
    # the loaded copy's slice 2 falls 6.6 ps late against a bare copy in balance
    found = values([160.0] * 8, [160.0] * 8)
    late = values([160.0] * 8, [160.0, 166.6] + [160.0] * 6)
    found.update({key: value for key, value in late.items() if key.startswith("l_")})
    result = figures(found)
    assert result["tap_load"] == pytest.approx(3.4)
    assert result["imbalance_loaded"] == pytest.approx(6.6 / 163.3 * 100)
    # slices 2 to 7 move by -6.6 ps in all, 1.1 ps on average, on a 160 ps slice
    assert result["imbalance_per_ff"] == pytest.approx(1.1 / 160 * 100 / 3.4)
    # the loaded inner slices: rise minus fall -6.6 / 6 ps, delay 160 + 3.3 / 6 ps
    assert result["rise_minus_fall_loaded"] == pytest.approx(-1.1)
    assert result["delay_loaded"] == pytest.approx(160.55)


@pytest.mark.parametrize("sign", [1, -1])
def test_imbalance_per_ff_is_the_size_of_the_move_either_way(sign):
    found = values([160.0] * 8, [160.0] * 8)
    moved = values([160.0] + [160.0 + sign * 0.5] * 6 + [160.0], [160.0] * 8)
    found.update({key: value for key, value in moved.items() if key.startswith("l_")})
    assert figures(found)["imbalance_per_ff"] == pytest.approx(0.5 / 160 * 100 / 3.4)


@pytest.mark.parametrize("change, match", [({"load_up": None}, "printed no load_up"),
                                           ({"load_down": 1e-15}, "gave back"),
                                           ({"load_up": -1e-15}, "gave back"),
                                           ({"load_down": -3.4e-15 * 0.989 * VDD}, "gave back")])
def test_missing_backward_or_unequal_tap_charge_fails(change, match):
    found = values([160.0] * 8, [160.0] * 8)
    for key, value in change.items():
        if value is None:
            del found[key]
        else:
            found[key] = value
    with pytest.raises(BenchError, match=match):
        figures(found)


def test_kit_inverter_pin_capacitance_from_its_liberty():
    assert bench.kit_pin_capacitance("tt_025C_1v80") == pytest.approx(2.302)
    assert bench.kit_pin_capacitance("ss_100C_1v60") == pytest.approx(2.24)
    with pytest.raises(BenchError, match="holds no sky130_fd_sc_hd__nokit_1"):
        bench.kit_pin_capacitance("tt_025C_1v80", cell="sky130_fd_sc_hd__nokit_1")
    with pytest.raises(BenchError, match="no kit Liberty of nokit"):
        bench.kit_pin_capacitance("nokit")


def test_a_copy_of_the_tap_load_hangs_on_the_clock():
    text = bench.deck("* dut", VDD, header="header.spice", copies=("u", "l"))
    assert "xinv_t4 l_t4 vgnd vgnd vpwr_i vpwr_i inv_t4 sky130_fd_sc_hd__inv_1" in text
    assert "vload_meter a load_meter 0" in text
    assert "xinv_meter load_meter vgnd vgnd vpwr_i vpwr_i inv_meter sky130_fd_sc_hd__inv_1" in text
    half = bench.START + bench.PERIOD / 2
    assert f".meas tran load_up integ i(vload_meter) from={bench.START:g} to={half:g}" in text
    assert f".meas tran load_down integ i(vload_meter) from={half:g} to={bench.START + bench.PERIOD:g}" in text
    assert "load_up" not in bench.deck("* dut", VDD, header="header.spice", copies=("u",))


def test_slope_of_x_from_the_liberty_by_hand(library):
    # delay 0.1 ns + 5 ns/pF of load + 0.2 x input transition: 5 ps/fF at any transition
    tt = library("tt_025C_1v80", lambda slew, load: 0.1 + 5 * load + 0.2 * slew)
    tables = tt["cells"]["uprise_dly4_std_1"]["pins"]["X"]["tables"]
    assert bench.x_slope(tables) == pytest.approx(5.0)
    assert bench.x_slope(tables, slew=0.64) == pytest.approx(5.0)
    halved = library("tt_025C_1v80", lambda slew, load: 0.1 + 2.5 * load)
    assert bench.x_slope(halved["cells"]["uprise_dly4_std_1"]["pins"]["X"]["tables"]) == pytest.approx(2.5)
