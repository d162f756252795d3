# ----------------------------------------------------------------------------
# __main__.py : writes the .mag of every cell and column
# ----------------------------------------------------------------------------
from uprise import topologies, views
from uprise.layout import chain, column, endcap


def generate(topology):
    return endcap.generate(topology) if topology.kind == "endcap" else chain.generate(topology)


def cells(selection):
    for topology in topologies.with_column_cells(selection):
        yield generate(topology)
        if topology.kind == "slice":
            yield column.col8(topology)


def names(selection=None):
    for cell in cells(selection or topologies.built()):
        yield cell.name


def stacks():
    """The abutment stacks; they place the library's .mag from the same folder."""
    for name, names in column.STACKS.items():
        yield name, column.stack(name, names).text()


def main(argv=None):
    views.write("python -m uprise.layout", "build/mag", ".mag",
                lambda selection: ((cell.name, cell.text()) for cell in cells(selection)), argv, stacks)


if __name__ == "__main__":
    main()
