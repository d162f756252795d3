# ----------------------------------------------------------------------------
# views.py : command line of the view writers
# ----------------------------------------------------------------------------
import argparse
from pathlib import Path

from uprise import topologies

SETS = {"library": topologies.built, "trial": topologies.trials}


def write(prog, default, suffix, produce, argv=None):
    """Writes each (name, text) that produce yields for the chosen set into --out."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--out", default=default)
    parser.add_argument("--set", choices=sorted(SETS), default="library",
                        help="library cells, or the trial cells of the frame")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in produce(SETS[args.set]()):
        (out / f"{name}{suffix}").write_text(text)
        print(f"wrote {out / name}{suffix}")
