# ----------------------------------------------------------------------------
# __main__.py : writes build/mag for every cell and column
# ----------------------------------------------------------------------------
from uprise import topologies, views
from uprise.layout import column, slice


def cells():
    for topology in topologies.built():
        yield slice.generate(topology)
        yield column.col8(topology)


def names():
    for topology in topologies.built():
        yield topology.cell
        yield topology.column


def main(argv=None):
    views.write("python -m uprise.layout", "build/mag", ".mag", ((cell.name, cell.text()) for cell in cells()), argv)


if __name__ == "__main__":
    main()
