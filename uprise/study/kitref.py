# ----------------------------------------------------------------------------
# kitref.py : the kit's hd delay cells on the study bench
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uprise import spice
from uprise.study import edges


class KitrefError(RuntimeError):
    pass


# ============================================================================
# Configuration
# ============================================================================

CONFIG  = "signoff/kitref.toml"
PREFIX  = "sky130_fd_sc_hd__"
BUFFER  = "build/extracted/uprise_clkbuf_1.spice"
CORNERS = tuple(spice.CORNERS)
CELLS   = ("dlygate4sd1_1", "dlygate4sd2_1", "dlygate4sd3_1",
           "dlymetal6s2s_1", "dlymetal6s4s_1", "dlymetal6s6s_1",
           "clkdlybuf4s15_1", "clkdlybuf4s15_2", "clkdlybuf4s18_1", "clkdlybuf4s18_2",
           "clkdlybuf4s25_1", "clkdlybuf4s25_2", "clkdlybuf4s50_1", "clkdlybuf4s50_2")


def command(bench):
    return f"python3 -m uprise.study.bench {PREFIX}{bench}"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise KitrefError(f"no configuration at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitrefError(f"cannot read {path}: {error}") from None


def corner_names(path, root):
    """Names of every [[corner]] of a configuration and the files that it includes."""
    data = read_toml(path)
    names = [corner.get("name") for corner in data.get("corner", [])]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        names += corner_names(Path(root) / name, root)
    return names


def check(path, root="."):
    """Every kit cell must have its bench, and the configuration both corners."""
    data = read_toml(path)
    benches = {bench.get("name"): bench for bench in data.get("bench", [])}
    for name in CELLS:
        bench = benches.get(name)
        if bench is None:
            raise KitrefError(f"{path} has no bench {name}")
        if bench.get("command") != command(name) or bench.get("cell") != PREFIX + name:
            raise KitrefError(f"bench {name} of {path} must run '{command(name)}' on cell {PREFIX}{name}")
    declared = corner_names(path, root)
    for corner in CORNERS:
        if corner not in declared:
            raise KitrefError(f"{path} has no corner {corner}")


# ============================================================================
# Bench output
# ============================================================================

FIGURE   = re.compile(r"^(\w+)\s*=\s*(\S+)$")
REQUIRED = ("tplh", "tphl", "imbalance", "pulse_change", "energy")


def figures(text, source):
    """Every line that the bench printed must read as name = number."""
    values = {}
    for index, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        try:
            if not match:
                raise ValueError(line)
            value = spice.number(match.group(2))
        except ValueError:
            raise KitrefError(f"cannot read line {index} of {source}: {line!r}") from None
        if match.group(1) in values:
            raise KitrefError(f"{source} gives {match.group(1)} twice")
        values[match.group(1)] = value
    return values


def row(bench, corner, values, source):
    """A chain that reached t8, or one that lost its pulse at a tap."""
    if "lost_at" not in values and "tplh" not in values:
        raise KitrefError(f"{source} printed neither lost_at nor tplh")

    lost = values.get("lost_at", 0)
    if lost != int(lost) or lost < 0:
        raise KitrefError(f"{source} gives lost_at = {lost:g}, not a tap number")
    result = {"cell": PREFIX + bench, "bench": bench, "corner": corner, "lost_at": int(lost)}
    if lost:
        if "tplh" in values:
            raise KitrefError(f"{source} gives both lost_at = {int(lost)} and tplh")
        return {**result, "mean_delay": None, "figures": values}

    for name in REQUIRED:
        if name not in values:
            raise KitrefError(f"{source} printed no {name}")
    return {**result, "mean_delay": (values["tplh"] + values["tphl"]) / 2, "figures": values}


def ordered(rows):
    """Corner by corner, shortest mean delay first, lost chains last."""
    def key(item):
        lost = item["mean_delay"] is None
        return CORNERS.index(item["corner"]), lost, 0.0 if lost else item["mean_delay"]

    return sorted(rows, key=key)


# ============================================================================
# Runs
# ============================================================================

def simulate(config, bench, corner, out):
    """One signoff sim of one bench at one corner, in its own folder.

    Every run gets its own --out folder, because signoff sim empties its
    folder first and would otherwise clear the other corner of the same bench
    while it runs.
    """
    folder = out / "runs" / f"{bench}.{corner}"
    arguments = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    try:
        done = subprocess.run(arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise KitrefError("signoff is not on PATH") from None
    (out / f"{bench}.{corner}.signoff.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = (done.stdout + done.stderr).strip().splitlines()
        raise KitrefError(f"signoff sim {bench} at {corner} failed with status {done.returncode}: "
                          f"{said[0] if said else 'it printed nothing'}")

    log = folder / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise KitrefError(f"signoff sim {bench} at {corner} left no {log}")
    text = log.read_text()
    kept = out / f"{bench}.{corner}.txt"
    kept.write_text(text)
    return row(bench, corner, figures(text, kept), kept)


def run(config, out, workers):
    config, out = Path(config), Path(out)
    check(config)
    if not Path(BUFFER).is_file():
        raise KitrefError(f"no {BUFFER}, which the bench places at both ends; run make extract")
    out.mkdir(parents=True, exist_ok=True)

    pairs = [(bench, corner) for bench in CELLS for corner in CORNERS]
    progress = spice.Progress("kitref", len(pairs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(progress.timed, simulate, bench, corner, config, bench, corner, out)
                   for bench, corner in pairs]
        try:
            rows = [future.result() for future in futures]
        except KitrefError:
            pool.shutdown(cancel_futures=True)
            raise
    return ordered(rows)


# ============================================================================
# Report
# ============================================================================

COLUMNS = (("cell", "cell", "<32", None), ("corner", "corner", "<14", None),
           ("tplh ps", "tplh", ">8", ".1f"), ("tphl ps", "tphl", ">8", ".1f"),
           ("mean ps", "mean_delay", ">8", ".1f"), ("imbal %", "imbalance", ">8", ".2f"),
           ("pulse ps", "pulse_change", ">9", ".1f"), ("energy fJ", "energy", ">9", ".2f"),
           ("lost_at", "lost_at", ">7", "d"))


def cell_text(item, key, form):
    value = item.get(key, item["figures"].get(key))
    if value is None:
        return "-"
    return f"{value:{form}}" if form else str(value)


def report(rows):
    lines = [" ".join(f"{title:{align}}" for title, _, align, _ in COLUMNS)]
    for item in rows:
        lines.append(" ".join(f"{cell_text(item, key, form):{align}}" for _, key, align, form in COLUMNS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.kitref")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/kitref")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        rows = run(args.config, args.out, args.workers)
    except KitrefError as error:
        raise SystemExit(f"kitref: {error}") from None
    Path(args.out, "kitref.json").write_text(json.dumps(edges.rounded(rows), indent=2) + "\n")
    print(report(rows))


if __name__ == "__main__":
    main()
