# ----------------------------------------------------------------------------
# kitref.py : the kit's hd delay cells on the study bench
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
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
MODELS  = "build/models/models.json"
BINNED  = "sky130A/libs.tech/ngspice/sky130.lib.spice"
BENCH   = (sys.executable, "-m", "uprise.study.bench")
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
    """Corner by corner, shortest mean delay first, then lost chains, then rows that are not valid."""
    def key(item):
        lost = item["mean_delay"] is None
        group = 2 if not item.get("valid", True) else int(lost)
        return CORNERS.index(item["corner"]), group, 0.0 if lost else item["mean_delay"]

    return sorted(rows, key=key)


# ============================================================================
# Model check
# ============================================================================

def read_models(path):
    """Fatal model bins of every kit cell and corner, from the report of make models."""
    path = Path(path)
    if not path.is_file():
        raise KitrefError(f"no model check report at {path}; run make models first")
    try:
        report = json.loads(path.read_text())
        corners = report["corners"]
        judged = {corner: corners[corner]["devices"] for corner in CORNERS}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitrefError(f"cannot read {path}: {error!r}") from None

    fatal = {}
    for corner, devices in judged.items():
        seen = set()
        for item in devices:
            if item.get("status") not in ("pass", "fatal"):
                raise KitrefError(f"{path} leaves {item.get('model')} undecided at {corner}")
            seen.update(item.get("cells", {}))
            if item["status"] == "fatal":
                for cell in item["cells"]:
                    fatal.setdefault((cell, corner), []).append(item)
        for bench in CELLS:
            if PREFIX + bench not in seen:
                raise KitrefError(f"{path} does not judge {PREFIX}{bench} at {corner}")
    return fatal


def invalid_reason(items, corner):
    sizes = [f"{item['model']} at W {item['w']:g} um, L {item['l']:g} um ({', '.join(item['fatal'])})"
             for item in items]
    return (f"the {corner} bin of {' and of '.join(sizes)} fails ngspice's model check, "
            "which the bench's runs turn off with ng_nomodcheck")


def mark(rows, fatal):
    """valid on every row, and the reason on each row whose cell has a fatal bin at that corner."""
    for item in rows:
        items = fatal.get((item["cell"], item["corner"]))
        item["valid"] = not items
        if items:
            item["invalid_reason"] = invalid_reason(items, item["corner"])
    return rows


# ============================================================================
# Binned reading
# ============================================================================

RESCAP = re.compile(r"rescap/res_([a-z]+)__cap_([a-z]+)\.spice\s*$", re.M)
SET    = {"temp": re.compile(r"^\.temp\s+(\S+)\s*$", re.M),
          "vdd":  re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.M | re.I),
          "seed": re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.M | re.I)}


def binned_header(signoff_header, corner):
    """The corner's section of the kit's binned library, with the res and cap of signoff's header.

    signoff's header names its res and cap (high at ss_100C_1v60) in the
    combined library's rescap file. The binned section of a process corner
    holds the typical ones, so they are swapped for signoff's. The RC netlists
    use plain R and C elements, which the swap leaves alone.
    """
    path = Path(signoff_header)
    if not path.is_file():
        raise KitrefError(f"no signoff header at {path}")
    text = path.read_text()
    found = RESCAP.search(text)
    if not found:
        raise KitrefError(f"{path} names no rescap file, so its res and cap are not known")
    values = {}
    for name, pattern in SET.items():
        match = pattern.search(text)
        if not match:
            raise KitrefError(f"{path} sets no {name}")
        values[name] = match.group(1)

    library = spice.kit_file(BINNED, "binned model library", KitrefError)
    process = spice.CORNERS[corner][0]
    section = re.search(rf"^\.lib\s+{process}\s*$(.*?)^\.endl\s+{process}\s*$", library.read_text(), re.M | re.S)
    if not section:
        raise KitrefError(f"{library} holds no section {process}")

    lines, swapped = [f"* {corner}, binned models of {library.name} section {process}, res {found.group(1)}, "
                      f"cap {found.group(2)}"], 0
    for line in section.group(1).strip().splitlines():
        include = re.match(r'^\.include\s+"?([^"\s]+)"?\s*$', line)
        if not include:
            lines.append(line)
            continue
        name = include.group(1)
        if re.search(r"^r\+c/res_[a-z]+__cap_[a-z]+", name):
            name = re.sub(r"res_[a-z]+__cap_[a-z]+", f"res_{found.group(1)}__cap_{found.group(2)}", name)
            swapped += 1
        lines.append(f'.include "{library.parent / name}"')
    if not swapped:
        raise KitrefError(f"section {process} of {library} includes no r+c file")
    lines += [f".option seed={values['seed']}", f".temp {values['temp']}", f".param vdd={values['vdd']}", ""]
    return "\n".join(lines), float(values["vdd"])


def binned(bench, corner, out):
    """The chain that signoff sim extracted, on the study bench with the binned models.

    The binned ss chain of dlygate4sd3_1 reaches its second fall at t8 after
    the bench's own stop, so these runs last to the end of the third period.
    """
    run = out / "runs" / f"{bench}.{corner}" / "spec" / bench / corner
    netlist = run / "cells.spice"
    if not netlist.is_file():
        raise KitrefError(f"signoff sim {bench} at {corner} left no {netlist}")
    text, vdd = binned_header(run / "header.spice", corner)
    folder = out / "binned" / f"{bench}.{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(text)
    arguments = [*BENCH, PREFIX + bench, "--netlist", str(netlist), "--header", str(folder / "header.spice"),
                 "--vdd", f"{vdd:g}", "--corner", corner, "--out", str(folder), "--stop", f"{edges.STOP:g}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    kept = out / f"{bench}.{corner}.binned.txt"
    kept.write_text(done.stdout)
    if done.returncode != 0:
        said = (done.stderr + done.stdout).strip().splitlines()
        raise KitrefError(f"the binned run of {bench} at {corner} failed with status {done.returncode}: "
                          f"{said[-1] if said else 'it printed nothing'}")
    return row(bench, corner, figures(done.stdout, kept), kept)["figures"]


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


def pool_run(tool, function, pairs, workers, arguments):
    progress = spice.Progress(tool, len(pairs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(progress.timed, function, bench, corner, *arguments(bench, corner))
                   for bench, corner in pairs]
        try:
            return [future.result() for future in futures]
        except KitrefError:
            pool.shutdown(cancel_futures=True)
            raise


def run(config, out, workers, models=MODELS):
    config, out = Path(config), Path(out)
    check(config)
    if not Path(BUFFER).is_file():
        raise KitrefError(f"no {BUFFER}, which the bench places at both ends; run make extract")
    fatal = read_models(models)
    out.mkdir(parents=True, exist_ok=True)

    pairs = [(bench, corner) for bench in CELLS for corner in CORNERS]
    rows = mark(pool_run("kitref", simulate, pairs, workers, lambda bench, corner: (config, bench, corner, out)),
                fatal)

    # binned reading at both corners of every cell with a row that is not valid
    cells = sorted({item["bench"] for item in rows if not item["valid"]}, key=CELLS.index)
    pairs = [(bench, corner) for bench in cells for corner in CORNERS]
    readings = pool_run("kitref binned", binned, pairs, workers, lambda bench, corner: (bench, corner, out))
    found = dict(zip(pairs, readings))
    for item in rows:
        if (item["bench"], item["corner"]) in found:
            item["binned"] = found[(item["bench"], item["corner"])]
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


def binned_row(item):
    values = item["binned"]
    mean = None if values.get("lost_at") else (values["tplh"] + values["tphl"]) / 2
    return {"cell": "  binned models", "corner": item["corner"], "lost_at": int(values.get("lost_at", 0)),
            "mean_delay": mean, "figures": values}


def report(rows):
    """The table of the run, a row that is not valid shown as such beside its binned reading."""
    lines = [" ".join(f"{title:{align}}" for title, _, align, _ in COLUMNS)]
    for item in rows:
        if item.get("valid", True):
            lines.append(" ".join(f"{cell_text(item, key, form):{align}}" for _, key, align, form in COLUMNS))
        else:
            lines.append(f"{item['cell']:<32} {item['corner']:<14} not valid")
        if "binned" in item:
            shown = binned_row(item)
            lines.append(" ".join(f"{cell_text(shown, key, form):{align}}" for _, key, align, form in COLUMNS))
    for item in rows:
        if not item.get("valid", True):
            lines.append(f"not valid: {item['cell']} at {item['corner']}: {item['invalid_reason']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.kitref")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/kitref")
    parser.add_argument("--models", default=MODELS, help="the report of make models")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        rows = run(args.config, args.out, args.workers, args.models)
    except KitrefError as error:
        raise SystemExit(f"kitref: {error}") from None
    Path(args.out, "kitref.json").write_text(json.dumps(edges.rounded(rows), indent=2) + "\n")
    print(report(rows))


if __name__ == "__main__":
    main()
