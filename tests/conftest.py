# ----------------------------------------------------------------------------
# conftest.py : shared Liberty of the library for view tests
# ----------------------------------------------------------------------------
import pytest

from uprise import characterise, liberty, spice, topologies


def read_library(corner, delay):
    """The library's cells at one corner, every table value delay(slew, load), read back."""
    slews, loads = characterise.SLEWS, characterise.LOADS
    cells = []
    for topology in topologies.built():
        if topology.kind == "endcap":
            cells.append(liberty.Cell(topology.cell, 26.588, {"": 2e-6}))
            continue
        names = [topology.cell] + ([topology.column] if topology.kind == "slice" else [])
        for name in names:
            tables = {table: [[delay(slew, load) for load in loads] for slew in slews]
                      for table in liberty.TABLES + liberty.POWER}
            cells.append(liberty.Cell(name, liberty.area(name), {"!A": 1.0, "A": 3.0}, (0.00255, 0.00255), tables))
    process, temp, vdd = spice.CORNERS[corner]
    return liberty.read(liberty.write(f"uprise__{corner}", corner, process, temp, vdd, slews, loads, cells, "test"))


@pytest.fixture
def library():
    return read_library
