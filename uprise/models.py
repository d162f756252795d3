# ----------------------------------------------------------------------------
# models.py : model bins of every device size, checked by ngspice
# ----------------------------------------------------------------------------
import argparse
import fnmatch
import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uprise import spice
from uprise.study import kitref
from uprise.study.bench import INVERTER, KIT_SPICE


class ModelError(RuntimeError):
    pass


# ============================================================================
# Configuration
# ============================================================================

SCHEMATICS = "views/spice"
PENDING    = "signoff/pending"
OUT        = "build/models"
GENERATOR  = "python -m uprise.models"
KIT_CELLS  = tuple(kitref.PREFIX + bench for bench in kitref.CELLS) + (INVERTER,)
PENDING_KEY = "kitref:sim:{bench}/{corner}"

# The project's own runs (SPICEINIT) and signoff's set ng_nomodcheck. This
# check leaves it out, because BSIM4's parameter check is what it reads.
CHECKINIT = """set ngbehavior=hsa
set num_threads=1
option klu
"""

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?$", re.I)


def spice_number(text, where):
    """A SPICE number in the kit's scaled unit, which is the micron (w=0.42 and w=420000u alike)."""
    text = text.strip("'\"")
    match = NUMBER.match(text)
    if not match:
        raise ModelError(f"{where} is {text!r}, not a number")
    value = float(match.group(1)) * SUFFIX[(match.group(2) or "").lower()]
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{where} is {text!r}, not a size")
    return value


# ============================================================================
# Devices
# ============================================================================

PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


def instances(text, source):
    """(subckt, instance, callee, parameters) of every x line inside a subckt."""
    cell = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ModelError(f"{source}: cannot read {line.strip()!r}")
            cell = words[1]
        elif head == ".ends":
            cell = None
        elif head.startswith("x"):
            if cell is None:
                raise ModelError(f"{source}: {words[0]} stands outside a subckt")
            first = re.search(r"\s\w+\s*=", line)
            bare = (line[:first.start()] if first else line).split()
            parameters = line[first.start():] if first else ""
            left = PARAMETER.sub("", parameters).strip()
            if len(bare) < 2 or left:
                raise ModelError(f"{source}: cannot read {line.strip()!r}")
            yield cell, bare[0], bare[-1], dict((name.lower(), value) for name, value in PARAMETER.findall(parameters))
        elif head.startswith("."):
            continue
        else:
            raise ModelError(f"{source}: {words[0]} in {cell or 'no subckt'} is not a subckt instance")


def device(callee, name, parameters, where):
    """The (model, W, L, nf) of one transistor, sizes in um rounded to 0.1 nm."""
    for key in ("w", "l"):
        if key not in parameters:
            raise ModelError(f"{where}: {name} gives no {key}")
    width = round(spice_number(parameters["w"], f"{where}: w of {name}"), 4)
    length = round(spice_number(parameters["l"], f"{where}: l of {name}"), 4)
    fingers = spice_number(parameters.get("nf", "1"), f"{where}: nf of {name}")
    if fingers != int(fingers):
        raise ModelError(f"{where}: nf of {name} is {fingers:g}, not a whole number")
    return callee.lower(), width, length, int(fingers)


def add(found, key, cell, name):
    names = found.setdefault(key, {}).setdefault(cell, [])
    if name not in names:
        names.append(name)


def schematic_devices(folder):
    """Every transistor of the committed schematics, keyed by size, with its cells."""
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise ModelError(f"no schematics in {folder}; run make schematics")
    found, calls, cells = {}, [], set()
    for path in files:
        text = path.read_text()
        cells |= {match.group(1) for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
        for cell, name, callee, parameters in instances(text, path):
            if callee.lower().startswith("sky130_fd_pr__"):
                add(found, device(callee, name, parameters, f"{path} {cell}"), cell, name)
            else:
                calls.append((path, cell, name, callee))
    for path, cell, name, callee in calls:
        if callee not in cells:
            raise ModelError(f"{path}: {name} of {cell} calls {callee}, which no schematic defines")
    if not found:
        raise ModelError(f"the schematics in {folder} hold no transistor")
    return found


def kit_path():
    return spice.kit_file(KIT_SPICE, "kit SPICE library", ModelError)


def kit_devices(path, cells=KIT_CELLS):
    """Every transistor of the named kit cells, read from the kit's SPICE library."""
    text = Path(path).read_text()
    found = {}
    for cell in cells:
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
        if not match:
            raise ModelError(f"the kit's SPICE library holds no {cell}")
        count = 0
        for _, name, callee, parameters in instances(match.group(0), cell):
            if not callee.lower().startswith("sky130_fd_pr__"):
                raise ModelError(f"{cell}: {name} calls {callee}, not a kit device")
            add(found, device(callee, name, parameters, cell), cell, name)
            count += 1
        if not count:
            raise ModelError(f"{cell} holds no transistor")
    return found


def merge(*tables):
    result = {}
    for table in tables:
        for key, cells in table.items():
            for cell, names in cells.items():
                for name in names:
                    add(result, key, cell, name)
    return dict(sorted(result.items()))


# ============================================================================
# Sessions
# ============================================================================

def library_file():
    return spice.kit_file(spice.COMBINED, "sky130A model library", ModelError)


def deck(devices, corner, library):
    """One instance of each size, each on a supply of its own so that its current is printed.

    devices is a list of (index, key); index names the instance xdINDEX and
    its source vdINDEX, which stay the same in every session of a corner.
    """
    process, temp, vdd = spice.CORNERS[corner]
    lines = [f"* model check of {len(devices)} device sizes at {corner}",
             *spice.statements(library, process, ModelError), f".temp {temp}"]
    for index, (model, width, length, fingers) in devices:
        if "nfet" in model:
            nodes = f"n{index} n{index} 0 0"
        elif "pfet" in model:
            nodes = f"0 0 n{index} n{index}"
        else:
            raise ModelError(f"{model} is neither an nfet nor a pfet, so it cannot be biased")
        lines += [f"vd{index} n{index} 0 {vdd:g}", f"xd{index} {nodes} {model} w={width:g} l={length:g} nf={fingers}"]
    lines += [".control", "op", *[f"print i(vd{index})" for index, _ in devices], ".endc", ".end", ""]
    return "\n".join(lines)


def session(folder, text):
    """ngspice -b of one deck in its own folder: stdout, stderr and exit status."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(CHECKINIT)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    (folder / "ngspice.log").write_text(done.stdout)
    (folder / "ngspice.err").write_text(done.stderr)
    return done.stdout, done.stderr, done.returncode


# ============================================================================
# Output of ngspice
# ============================================================================

CHECKING = re.compile(r"^Checking parameters for BSIM [\d.]+ model (\S+)$")
FINDING  = re.compile(r"^(Fatal|Warning): (\S.*)$")
ABORTED  = re.compile(r"^Fatal error: detected during \S+ parameter checking for$")
NAMED    = re.compile(r"^model (\S+) of device instance (\S+)$")
CURRENT  = re.compile(r"^i\(vd(\d+)\) = (\S+)$")
INFO     = [re.compile(pattern) for pattern in (
    r"^Note: ", r"^Circuit: ", r"^option SCALE: ", r"^Doing analysis at TEMP = ",
    r"^Using .* as Direct Linear Solver$", r"^Reference value : ", r"^No\. of Data Rows : \d+$",
    r"^Total (analysis|elapsed) time ", r"^(Total )?DRAM ", r"^(Maximum|Current) ngspice program size ",
    r"^Shared ngspice pages ", r"^Text \(code\) pages ", r"^Stack = ", r"^Library pages ")]


def instance_of(model, names):
    """The deck instance behind a model name of the combined library (xd9:phighvt_model.45)."""
    name = model.split(":", 1)[0].lower() if ":" in model else None
    if name not in names:
        raise ModelError(f"ngspice names model {model}, which belongs to no instance of the deck")
    return name


def judge(stdout, stderr, status, names):
    """Fatal and warning lines of each checked instance, from one session.

    Returns (fatal, warnings), each {instance: [lines]}. A session without a
    fatal check must have run the operating point and printed one current per
    instance, or nothing is decided and the check fails.
    """
    fatal, warnings, block, aborted = {}, {}, None, None
    lines = [line.rstrip("\r").strip() for line in stderr.splitlines()]
    for index, line in enumerate(lines):
        if aborted is not None:
            break
        if not line:
            block = None
            continue
        checking, finding = CHECKING.match(line), FINDING.match(line)
        if checking:
            block = instance_of(checking.group(1), names)
        elif finding and block is not None:
            table = fatal if finding.group(1) == "Fatal" else warnings
            table.setdefault(block, []).append(finding.group(2).removesuffix("."))
        elif ABORTED.match(line):
            named = NAMED.match(lines[index + 1]) if index + 1 < len(lines) else None
            if not named:
                raise ModelError(f"ngspice aborted the check without naming the instance: {line!r}")
            aborted = instance_of(named.group(1), names)
            if not fatal.get(aborted):
                fatal[aborted] = ["ngspice aborted at its parameter check"]
        else:
            raise ModelError(f"cannot read ngspice's line {index + 1} on stderr: {line!r}")
    if fatal:
        if aborted is None:
            raise ModelError(f"ngspice printed fatal lines for {', '.join(sorted(fatal))} and did not abort")
        return fatal, warnings

    if status != 0:
        raise ModelError(f"ngspice exited with status {status} and named no fatal parameter")
    currents = {}
    for index, line in enumerate(stdout.splitlines(), 1):
        line = line.rstrip("\r").strip()
        if not line or any(pattern.match(line) for pattern in INFO):
            continue
        match = CURRENT.match(line)
        try:
            if not match:
                raise ValueError(line)
            value = spice.number(match.group(2))
        except ValueError:
            raise ModelError(f"cannot read ngspice's line {index} on stdout: {line!r}") from None
        name = f"xd{match.group(1)}"
        if name in currents:
            raise ModelError(f"ngspice printed the current of {name} twice")
        currents[name] = value
    for name in names:
        if name not in currents:
            raise ModelError(f"ngspice printed no current of {name}, so its check is not known to have run")
        if currents[name] == 0:
            raise ModelError(f"{name} draws no current, so it may not have been simulated")
    extra = sorted(set(currents) - set(names))
    if extra:
        raise ModelError(f"ngspice printed a current of {extra[0]}, which is not in the deck")
    return fatal, warnings


# ============================================================================
# Corners
# ============================================================================

def check_corner(keys, corner, out, library):
    """Every size judged at one corner, a session again after each fatal one.

    ngspice stops at the first instance whose check is fatal, so that
    instance is dropped and the rest run again until one session ends clean.
    """
    shutil.rmtree(Path(out) / corner, ignore_errors=True)
    results = {key: {"status": None, "fatal": [], "warnings": [], "session": None} for key in keys}
    remaining = list(enumerate(keys))
    sessions = 0
    while remaining and sessions < len(keys):
        sessions += 1
        names = {f"xd{index}": key for index, key in remaining}
        text = deck(remaining, corner, library)
        fatal, warnings = judge(*session(Path(out) / corner / f"session{sessions}", text), list(names))
        for name, lines in warnings.items():
            results[names[name]]["warnings"] += lines
        for name, lines in fatal.items():
            results[names[name]].update(status="fatal", fatal=lines, session=sessions)
        if not fatal:
            for _, key in remaining:
                results[key].update(status="pass", session=sessions)
        remaining = [(index, key) for index, key in remaining if results[key]["status"] is None]
    if remaining:
        raise ModelError(f"{len(remaining)} sizes at {corner} are still undecided after {sessions} sessions")
    return sessions, results


# ============================================================================
# Pending rows
# ============================================================================

def read_pending(path):
    """Rows of signoff/pending whose key names a kit reference run: (key, reason)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or not line.startswith("kitref:sim:"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise ModelError(f"{path} line {number}: {words[0]} gives no reason")
        rows.append((words[0], words[1].strip()))
    return rows


def kit_key(cell, corner):
    return PENDING_KEY.format(bench=cell.removeprefix(kitref.PREFIX), corner=corner)


def verdict(fatal, pending):
    """(failures, opened) of the fatal sizes against the 'tool:' rows of the pending list.

    A fatal size fails in every library cell. In a kit cell it is open when a
    'tool:' row names the kit run of that cell and corner. A 'tool:' row that
    opens nothing is stale and fails.
    """
    rows = [(key, reason) for key, reason in pending if reason.startswith("tool:")]
    used = set()
    failures, opened = [], []
    for item in fatal:
        for cell in item["cells"]:
            where = f"{size_text(item)} in {cell} at {item['corner']}"
            if not cell.startswith(kitref.PREFIX):
                failures.append(f"fatal bin of {where}, a library cell")
                continue
            keys = [key for key, _ in rows if fnmatch.fnmatchcase(kit_key(cell, item["corner"]), key)]
            if keys:
                used.update(keys)
                opened.append({"key": keys[0], "cell": cell, "corner": item["corner"], "size": size_text(item)})
            else:
                failures.append(f"fatal bin of {where}, and no 'tool:' row {kit_key(cell, item['corner'])} "
                                "in the pending list")
    for key, _ in rows:
        if key not in used:
            failures.append(f"pending row {key} is stale: no fatal bin stands under it")
    return failures, opened


# ============================================================================
# Report
# ============================================================================

def size_text(item):
    text = f"{item['model']} W {item['w']:g} um L {item['l']:g} um"
    return text + (f" nf {item['nf']}" if item["nf"] != 1 else "")


def entry(key, cells, result):
    model, width, length, fingers = key
    return {"model": model, "w": width, "l": length, "nf": fingers, "cells": cells, **result}


def run(schematics, kit, pending, out, workers):
    devices = merge(schematic_devices(schematics), kit_devices(kit))
    rows = read_pending(pending)
    library = library_file()
    keys = list(devices)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner: pool.submit(check_corner, keys, corner, out, library) for corner in spice.CORNERS}
        done = {corner: future.result() for corner, future in futures.items()}

    report = {"generator": GENERATOR, "library": str(library), "sizes": len(keys), "corners": {}, "fatal": []}
    for corner, (sessions, results) in done.items():
        report["corners"][corner] = {"sessions": sessions,
                                     "devices": [entry(key, devices[key], results[key]) for key in keys]}
        for item in report["corners"][corner]["devices"]:
            if item["status"] == "fatal":
                report["fatal"].append({"corner": corner, **item})
    report["failures"], report["open"] = verdict(report["fatal"], rows)
    return report


def table(report):
    lines = [f"{'corner':<14} {'model':<28} {'W um':>6} {'L um':>6} {'nf':>3} {'cells':>5} {'warn':>4}  result"]
    for corner, found in report["corners"].items():
        for item in found["devices"]:
            lines.append(f"{corner:<14} {item['model']:<28} {item['w']:>6g} {item['l']:>6g} {item['nf']:>3} "
                         f"{len(item['cells']):>5} {len(item['warnings']):>4}  {item['status']}")
    for item in report["fatal"]:
        cells = ", ".join(f"{cell} ({' '.join(names)})" for cell, names in item["cells"].items())
        lines.append(f"fatal at {item['corner']}: {size_text(item)} in {cells}: {'; '.join(item['fatal'])}")
    for item in report["open"]:
        lines.append(f"open under {item['key']}: {item['size']} in {item['cell']} at {item['corner']}")
    for failure in report["failures"]:
        lines.append(f"FAIL: {failure}")
    sessions = ", ".join(f"{found['sessions']} at {corner}" for corner, found in report["corners"].items())
    lines.append(f"models: {report['sizes']} sizes, sessions {sessions}, {len(report['fatal'])} fatal, "
                 f"{len(report['open'])} open, {len(report['failures'])} failing")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--schematics", default=SCHEMATICS)
    parser.add_argument("--kit", default=None, help="the kit's SPICE library, from $PDK_ROOT by default")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    Path(args.out, "models.json").unlink(missing_ok=True)
    try:
        report = run(args.schematics, args.kit or kit_path(), args.pending, Path(args.out), args.workers)
    except ModelError as error:
        raise SystemExit(f"models: {error}") from None
    Path(args.out, "models.json").write_text(json.dumps(report, indent=2) + "\n")
    print(table(report))
    if report["failures"]:
        raise SystemExit(f"models: {len(report['failures'])} failing, see {Path(args.out, 'models.json')}")


if __name__ == "__main__":
    main()
