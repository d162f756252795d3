# ----------------------------------------------------------------------------
# views.py : command line of the view writers
# ----------------------------------------------------------------------------
import argparse
from pathlib import Path


def write(prog, default, suffix, views, argv=None):
    """Writes each (name, text) of views into --out, one file per cell."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--out", default=default)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in views:
        (out / f"{name}{suffix}").write_text(text)
        print(f"wrote {out / name}{suffix}")
