# ----------------------------------------------------------------------------
# views.py : command line of the view writers
# ----------------------------------------------------------------------------
import argparse
from pathlib import Path

from uprise import topologies

SETS = {"library": topologies.built, "trial": topologies.trials, "sizing": topologies.sizing}


def write(prog, default, suffix, produce, argv=None, trial=None):
    """Writes each (name, text) that produce yields for the chosen set into --out.

    trial, where given, yields more (name, text) of the trial set, such as the
    abutment stacks of the layout.
    """
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--out", default=default)
    parser.add_argument("--set", choices=sorted(SETS), default="library",
                        help="library cells, the trial cells of the frame, or the points of the sizing sweep")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    items = list(produce(SETS[args.set]()))
    if args.set == "trial" and trial is not None:
        items += list(trial())
    for name, text in items:
        (out / f"{name}{suffix}").write_text(text)
        print(f"wrote {out / name}{suffix}")
