# ----------------------------------------------------------------------------
# __main__.py : writes build/mag for every cell and column
# ----------------------------------------------------------------------------
import argparse
from pathlib import Path

from uprise import topologies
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
    parser = argparse.ArgumentParser(prog="python -m uprise.layout")
    parser.add_argument("--out", default="build/mag")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells():
        (out / f"{cell.name}.mag").write_text(cell.text())
        print(f"wrote {out / cell.name}.mag")


if __name__ == "__main__":
    main()
