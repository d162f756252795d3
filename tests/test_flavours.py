# ----------------------------------------------------------------------------
# test_flavours.py : b - a per fF of the device mixes
# ----------------------------------------------------------------------------
import pytest

from test_bench import VDD, values
from uprise import liberty, topologies
from uprise.study import bench, flavours
from uprise.study.flavours import FlavourError


def found(bare, ideal, loaded=None):
    """The bench's measures, each copy given by its per-slice (tplh, tphl) in ps."""
    copies = ("u", "l", "c") if loaded else ("u", "c")
    result = values(*bare, copies=("u",))
    for copy, delays in (("c", ideal), ("l", loaded)):
        if delays:
            result.update({key: value for key, value in values(*delays, copies=(copy,)).items()
                           if key.startswith(f"{copy}_")})
    if loaded:
        result.update({"load_up": 3.0e-15 * VDD, "load_down": -3.0e-15 * VDD})
    return result, copies


FLAT = ([160.0] * 8, [160.0] * 8)


# ============================================================================
# Mixes and netlists
# ============================================================================

def test_drawn_mixes_follow_the_table():
    by_name = {mix.name: mix for mix in flavours.mixes()}
    assert (by_name["hvt"].pfet, by_name["hvt"].nfet) == ("pfet_01v8_hvt", "nfet_01v8")
    assert (by_name["lvt"].pfet, by_name["lvt"].nfet) == ("pfet_01v8", "nfet_01v8_lvt")
    assert by_name["hvt"].wp == topologies.get("hvt_1").stages[0].wp
    assert by_name["plvt"].topology is None and by_name["plvt"].lp == 0.35


def test_a_slice_of_unlike_stages_is_no_mix():
    with pytest.raises(FlavourError, match="four like inverters"):
        flavours.drawn("std", "std_2")


def test_schematic_column_places_ten_chains_on_the_taps():
    text = flavours.schematic_column(flavours.PROBE)
    assert len([line for line in text.splitlines() if line.startswith("x") and line.endswith(" chain")]) == 10
    assert "sky130_fd_pr__pfet_01v8_lvt w=1.38 l=0.35" in text
    assert "xbuf1 A VGND VPWR t0 chain" in text and "xbuf2 t8 VGND VPWR X chain" in text


def test_extracted_column_must_be_there(tmp_path):
    with pytest.raises(FlavourError, match="no netlist"):
        flavours.extracted_column(flavours.mixes()[1], tmp_path)


def test_ideal_copy_and_its_capacitance_go_together():
    with pytest.raises(bench.BenchError, match="ideal"):
        bench.deck(".subckt dut\n.ends\n", VDD, "models.spice", ("u", "c"))
    deck = bench.deck(".subckt dut\n.ends\n", VDD, "models.spice", ("u", "c"), ideal=2e-15)
    assert deck.count("cideal_t") == 7 and "cideal_t1 c_t1 0 2e-15" in deck


# ============================================================================
# Figures
# ============================================================================

def test_b_minus_a_per_ff_by_hand():
    # slices 2 to 7 rise 1.2 ps later with 2 fF on every tap: 0.6 ps per fF
    late = ([160.0] + [161.2] * 6 + [160.0], [160.0] * 8)
    measures, copies = found(FLAT, late)
    result = flavours.reading(measures, VDD, copies)
    assert result["per_ff"] == pytest.approx(0.6)
    assert result["per_ff_percent"] == pytest.approx(0.6 / 160 * 100)


def test_prediction_of_the_tap_loaded_copy_by_hand():
    # bare -0.2 ps, 0.5 ps per fF and 3 fF of tap load predict +1.3 ps
    bare = ([159.8] * 8, [160.0] * 8)
    ideal = ([160.8] * 8, [160.0] * 8)
    loaded = ([161.4] * 8, [160.0] * 8)
    measures, copies = found(bare, ideal, loaded)
    result = flavours.reading(measures, VDD, copies)
    assert result["tap_load"] == pytest.approx(3.0)
    assert result["predicted"] == pytest.approx(-0.2 + 0.5 * 3.0)
    assert result["loaded"] == pytest.approx(1.4)


def test_missing_copy_or_leakage_fails():
    measures, copies = found(FLAT, FLAT)
    del measures["c_rise3"]
    with pytest.raises(FlavourError):
        flavours.reading(measures, VDD, copies)
    measures, copies = found(FLAT, FLAT)
    del measures["leakage"]
    with pytest.raises(FlavourError, match="leakage"):
        flavours.reading(measures, VDD, copies)


def rows(**per_ff):
    return {name: {"tt_025C_1v80": {"per_ff": tt, "per_ff_percent": tt},
                   "ss_100C_1v60": {"per_ff": ss, "per_ff_percent": ss}} for name, (tt, ss) in per_ff.items()}


@pytest.mark.parametrize("first, second, steadiest", [((0.1, 0.3), (0.1, 0.4), "a"),
                                                     ((0.1, 0.4), (0.1, 0.3), "b"),
                                                     ((0.3, 0.1), (0.1, 0.4), "a"),
                                                     ((0.1, 0.4), (0.3, 0.1), "b")])
def test_steadiest_mix_in_both_orders(first, second, steadiest):
    drifts = flavours.drift(rows(a=first, b=second))
    assert flavours.steadiest(drifts) == steadiest


def test_a_mix_missing_a_corner_fails():
    table = rows(a=(0.1, 0.3))
    del table["a"]["ss_100C_1v60"]
    with pytest.raises(FlavourError, match="not at"):
        flavours.drift(table)
    with pytest.raises(FlavourError, match="no mix"):
        flavours.steadiest({})


def test_leakage_from_the_liberty(tmp_path):
    cells = [liberty.Cell("uprise_dly4_hvt_1", 26.588, {"!A": 0.0100, "A": 0.0146})]
    path = tmp_path / "ss.lib"
    path.write_text(liberty.write("uprise__ss_100C_1v60", "ss_100C_1v60", "ss", 100, 1.6, [0.02], [0.0025],
                                  cells, "test library"))
    assert flavours.leakage(path, "uprise_dly4_hvt_1") == pytest.approx(0.0123)
    with pytest.raises(FlavourError, match="holds no"):
        flavours.leakage(path, "uprise_dly4_nokit_1")
    with pytest.raises(FlavourError, match="no Liberty"):
        flavours.leakage(tmp_path / "missing.lib", "uprise_dly4_hvt_1")


# ============================================================================
# Second reading from the Liberty
# ============================================================================

SLEWS = [0.02, 0.04, 0.08]
LOADS = [0.0025, 0.005, 0.01]


def library(rise=5.0, fall=4.0, slowing=0.0, slew_weight=0.0, pin=0.003):
    """A slice whose delays grow by rise and fall ns/pF, and whose rise transition grows by slowing ns/pF."""
    def grid(function):
        return [[function(slew, load) for load in LOADS] for slew in SLEWS]

    tables = {"cell_rise": grid(lambda slew, load: 0.1 + rise * load + slew_weight * slew),
              "cell_fall": grid(lambda slew, load: 0.1 + fall * load + slew_weight * slew),
              "rise_transition": grid(lambda slew, load: 0.03 + slowing * load),
              "fall_transition": grid(lambda slew, load: 0.03 + 0.0 * load)}
    tables.update({name: grid(lambda slew, load: 0.001) for name in liberty.POWER})
    cells = [liberty.Cell("uprise_dly4_hvt_1", 26.588, {"!A": 0.01, "A": 0.01}, (pin, pin), tables)]
    return liberty.read(liberty.write("uprise__tt_025C_1v80", "tt_025C_1v80", "tt", 25, 1.8, SLEWS, LOADS,
                                      cells, "test library"))


def test_liberty_b_minus_a_by_hand():
    # own load only: 5 - 4 ns/pF is 1 ps/fF
    assert flavours.liberty_per_ff(library(), "uprise_dly4_hvt_1") == pytest.approx(1.0)
    # the next slice's input: rise transition 2 ns/pF slower, delay 0.5 ns per ns of slew, adds 1 ps/fF
    found = library(rise=4.0, slowing=2.0, slew_weight=0.5)
    assert flavours.liberty_per_ff(found, "uprise_dly4_hvt_1") == pytest.approx(1.0)
    with pytest.raises(FlavourError, match="holds no"):
        flavours.liberty_per_ff(found, "uprise_dly4_nokit_1")


@pytest.mark.parametrize("measured, held", [(0.7001, True), (0.6999, False), (1.3999, True), (1.4001, False),
                                            (-1.0, False), (2.0, False)])
def test_second_reading_band_just_inside_and_outside(measured, held):
    if held:
        assert flavours.second_reading(measured, library(), "uprise_dly4_hvt_1")["liberty_ratio"] == \
            pytest.approx(measured)
    else:
        with pytest.raises(FlavourError, match="times the Liberty"):
            flavours.second_reading(measured, library(), "uprise_dly4_hvt_1")
