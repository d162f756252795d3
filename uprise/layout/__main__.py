# ----------------------------------------------------------------------------
# __main__.py : writes the .mag of every cell and column
# ----------------------------------------------------------------------------
from uprise import topologies, views
from uprise.layout import chain, column


def cells(selection):
    for topology in selection:
        yield chain.generate(topology)
        if topology.kind == "slice":
            yield column.col8(topology)


def names(selection=None):
    for cell in cells(selection or topologies.built()):
        yield cell.name


def main(argv=None):
    views.write("python -m uprise.layout", "build/mag", ".mag",
                lambda selection: ((cell.name, cell.text()) for cell in cells(selection)), argv)


if __name__ == "__main__":
    main()
