# ----------------------------------------------------------------------------
# test_liberty.py : Liberty writer, reader and grid lookup
# ----------------------------------------------------------------------------
import pytest

from uprise import liberty
from uprise.liberty import LibertyError

SLEWS = [0.02, 0.04, 0.08]
LOADS = [0.0025, 0.005]


def cell(value):
    tables = {name: [[value(slew, load) for load in LOADS] for slew in SLEWS]
              for name in liberty.TABLES + liberty.POWER}
    return liberty.Cell("uprise_dly4_std_1", 26.588, {"!A": 1.0, "A": 1.2}, (0.00255, 0.00254), tables)


def library(value):
    cells = [cell(value), liberty.Cell("uprise_endcap_1", 26.588, {"": 1e-6})]
    return liberty.write("uprise__tt_025C_1v80", "tt_025C_1v80", "tt", 25, 1.8, SLEWS, LOADS, cells, "test library")


@pytest.mark.parametrize("value", [lambda slew, load: slew + 100 * load, lambda slew, load: 100 * slew + load])
def test_written_tables_read_back_by_input_transition_then_load(value):
    read = liberty.read(library(value))
    tables = read["cells"]["uprise_dly4_std_1"]["pins"]["X"]["tables"]
    for slew in SLEWS:
        for load in LOADS:
            assert liberty.lookup(tables["cell_rise"], slew, load) == pytest.approx(value(slew, load))
    assert tables["fall_power"]["index_1"] == SLEWS and tables["fall_power"]["index_2"] == LOADS


def test_library_figures_read_back():
    read = liberty.read(library(lambda slew, load: 0.1))
    assert read["corner"] == "tt_025C_1v80"
    std = read["cells"]["uprise_dly4_std_1"]
    assert std["area"] == pytest.approx(26.588)
    assert std["leakage"] == pytest.approx(1.1)
    assert std["pins"]["A"] == {"direction": "input", "capacitance": pytest.approx(0.002545)}
    assert read["cells"]["uprise_endcap_1"]["pins"] == {}


@pytest.mark.parametrize("slew, load", [(0.019, 0.0025), (0.081, 0.0025), (0.04, 0.00249), (0.04, 0.00501)])
def test_point_just_past_each_table_edge_is_refused(slew, load):
    tables = liberty.read(library(lambda s, l: 0.1))["cells"]["uprise_dly4_std_1"]["pins"]["X"]["tables"]
    with pytest.raises(LibertyError, match="not a grid point"):
        liberty.lookup(tables["cell_fall"], slew, load)


def test_table_of_the_wrong_shape_is_refused():
    with pytest.raises(LibertyError, match="2 rows"):
        liberty.table("cell_rise", "delay_template", SLEWS, LOADS, [[0.1, 0.2], [0.1, 0.2]], 0)


@pytest.mark.parametrize("change, match", [
    (("values (\"0.1, 0.1\"", "values (\"0.1, 0.l\""), "cannot read the numbers"),
    (("index_2 (\"0.0025, 0.005\");\n                    values", "values"), "no index_2"),
    (("cell_leakage_power", "cell_leakage"), "no cell_leakage_power"),
])
def test_garbled_liberty_fails(change, match):
    text = library(lambda slew, load: 0.1)
    assert change[0] in text
    with pytest.raises(LibertyError, match=match):
        liberty.read(text.replace(change[0], change[1], 1))


def test_unclosed_group_and_a_second_library_fail():
    text = library(lambda slew, load: 0.1)
    with pytest.raises(LibertyError, match="not closed"):
        liberty.read(text.rstrip().rstrip("}"))
    with pytest.raises(LibertyError, match="2 libraries"):
        liberty.read(text + text)


def test_area_of_cells_and_columns():
    assert liberty.area("uprise_clkbuf_1") == pytest.approx(26.588)
    assert liberty.area("uprise_col8_stk_1") == pytest.approx(319.056)
    with pytest.raises(LibertyError, match="not a cell"):
        liberty.area("uprise_dly4_nokit_1")
