# ----------------------------------------------------------------------------
# devices.py : drain current spread of every library device size
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uprise import models, spice
from uprise.study.readings import read_generated, write_generated


class DeviceError(RuntimeError):
    pass


# ============================================================================
# Decks
# ============================================================================

COUNT  = 200            # instances of each size, one mismatch draw each
SEED   = 1
STEP   = 0.010          # V, the gate step that gives gm at full drive
OUT    = "build/devices"
FIELDS = ("model", "w", "l", "nf", "corner", "count", "current_ua", "sigma_percent", "gm_over_i", "threshold_mv")
GENERATOR = "uprise/study/devices.py"


def sizes(folder=models.SCHEMATICS):
    """(model, W, L, nf) of every transistor size in the committed schematics."""
    try:
        return sorted(models.schematic_devices(folder))
    except models.ModelError as error:
        raise DeviceError(str(error)) from None


def nodes(model, drain, gate, supply):
    """Terminals d g s b: an nfet's source on ground, a pfet's on the supply, each bulk on its source."""
    if "nfet" in model:
        return f"{drain} {gate} 0 0"
    if "pfet" in model:
        return f"{drain} {gate} {supply} {supply}"
    raise DeviceError(f"{model} is neither an nfet nor a pfet")


def mismatch_deck(size, corner, count=COUNT, seed=SEED):
    """count instances of one size at full gate drive under the corner's mismatch section.

    Each instance has a drain source of its own, whose current is printed.
    An nfet sees VDD on gate and drain, a pfet 0 V on both with VDD on its
    source.
    """
    model, width, length, fingers = size
    process, temp, vdd = spice.CORNERS[corner]
    lines = [f"* drain current of {count} {model} W {width:g} L {length:g} nf {fingers} at {corner}, mismatch on",
             *spice.statements(models.library_file(), f"{process}_mm", DeviceError),
             f".temp {temp}", f".option seed={seed}", f"vsupply supply 0 {vdd:g}"]
    gate, drain = ("supply", vdd) if "nfet" in model else ("0", 0)
    for k in range(count):
        lines.append(f"vd{k} d{k} 0 {drain:g}")
        lines.append(f"x{k} {nodes(model, f'd{k}', gate, 'supply')} {model} w={width:g} l={length:g} nf={fingers}")
    lines += [".control", "op", *[f"print i(vd{k})" for k in range(count)], ".endc", ".end", ""]
    return "\n".join(lines)


def nominal_deck(keys, corner):
    """Every size twice without mismatch, at full gate drive and STEP below it."""
    process, temp, vdd = spice.CORNERS[corner]
    lines = [f"* drain current of every size at {corner} and {STEP * 1e3:g} mV less drive, mismatch off",
             *spice.statements(models.library_file(), process, DeviceError),
             f".temp {temp}", f"vsupply supply 0 {vdd:g}",
             f"vfull full 0 {vdd:g}", f"vless less 0 {vdd - STEP:g}",
             "voff_full off_full 0 0", f"voff_less off_less 0 {STEP:g}"]
    for index, (model, width, length, fingers) in enumerate(keys):
        for drive in ("full", "less"):
            gate = drive if "nfet" in model else f"off_{drive}"
            drain = f"d{index}_{drive}"
            lines.append(f"vd{index}_{drive} {drain} 0 {vdd if 'nfet' in model else 0:g}")
            lines.append(f"x{index}_{drive} {nodes(model, drain, gate, 'supply')} {model} w={width:g} l={length:g} "
                         f"nf={fingers}")
    names = [f"vd{index}_{drive}" for index in range(len(keys)) for drive in ("full", "less")]
    lines += [".control", "op", *[f"print i({name})" for name in names], ".endc", ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Output of ngspice
# ============================================================================

CURRENT = re.compile(r"^i\((\w+)\)\s*=\s*(\S+)\s*$")


def currents(text, names, where):
    """The printed current of every named source, each once and a finite number other than 0."""
    found = {}
    for line in text.splitlines():
        match = CURRENT.match(line.strip())
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise DeviceError(f"{where} prints i({name}) twice")
        try:
            value = spice.number(match.group(2))
        except ValueError:
            raise DeviceError(f"{where} prints i({name}) as {match.group(2)!r}") from None
        found[name] = value
    values = []
    for name in names:
        value = found.get(name.lower())
        if value is None:
            raise DeviceError(f"{where} printed no i({name})")
        if not math.isfinite(value) or value == 0:
            raise DeviceError(f"{where} gives i({name}) = {value}")
        values.append(abs(value))
    return values


# ============================================================================
# Table
# ============================================================================

def spread(values):
    """Mean and sample sigma over mean, n - 1 in the denominator."""
    if len(values) < 2:
        raise DeviceError(f"{len(values)} currents give no spread")
    centre = sum(values) / len(values)
    deviation = math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))
    return centre, deviation / centre


def threshold(sigma, full, less, step=STEP):
    """The threshold shift, V, that moves the current by sigma (a fraction) at full drive.

    gm over I comes from the nominal currents at full drive and step below it.
    """
    if not less < full:
        raise DeviceError(f"the current does not fall with the drive ({full:g} A at full, {less:g} A below it)")
    gm_over_i = (full - less) / step / full
    return gm_over_i, sigma / gm_over_i


def row(size, corner, values, full, less):
    model, width, length, fingers = size
    current, sigma = spread(values)
    gm_over_i, shift = threshold(sigma, full, less)
    return {"model": model, "w": width, "l": length, "nf": fingers, "corner": corner, "count": len(values),
            "current_ua": current * 1e6, "sigma_percent": sigma * 100, "gm_over_i": gm_over_i,
            "threshold_mv": shift * 1e3}


def lookup(table, model, width, length, corner, fingers=1):
    """The row of one size at one corner; a size that the table lacks fails."""
    for item in table:
        if (item["model"] == model.lower() and abs(item["w"] - width) < 1e-4 and abs(item["l"] - length) < 1e-4
                and item["nf"] == fingers and item["corner"] == corner):
            return item
    raise DeviceError(f"the device table has no {model} W {width:g} L {length:g} nf {fingers} at {corner}")


def write_table(table, run):
    return write_generated(GENERATOR, run, FIELDS, table)


def read_table(path):
    """The committed table: the run that made it and its rows, every field read."""
    run, notes, rows = read_generated(path, GENERATOR, FIELDS, DeviceError,
                                      "no device table at {path}; run make montecarlo")
    if notes or not rows:
        raise DeviceError(f"{path} holds {'a comment' if notes else 'no device'} where its rows belong")
    table = []
    for item in rows:
        try:
            for key in ("w", "l", "current_ua", "sigma_percent", "gm_over_i", "threshold_mv"):
                item[key] = float(item[key])
                if not math.isfinite(item[key]):
                    raise ValueError(item[key])
            for key in ("nf", "count"):
                item[key] = int(item[key])
        except ValueError:
            raise DeviceError(f"{path}: cannot read the row of {item['model']}") from None
        if item["corner"] not in spice.CORNERS:
            raise DeviceError(f"{path}: {item['corner']} is not a study corner")
        table.append(item)
    return run, table


# ============================================================================
# Run
# ============================================================================

def measure(keys, out, workers, count=COUNT, seed=SEED):
    """Every size at every study corner, one deck of count instances each, and the nominal decks."""
    out = Path(out)
    jobs = [("nominal", corner, None) for corner in spice.CORNERS]
    jobs += [("mismatch", corner, size) for size in keys for corner in spice.CORNERS]
    progress = spice.Progress("devices", len(jobs))

    def one(kind, corner, size):
        if kind == "nominal":
            folder = out / f"nominal_{corner}"
            text = spice.run(folder, nominal_deck(keys, corner), DeviceError)
            names = [f"vd{index}_{drive}" for index in range(len(keys)) for drive in ("full", "less")]
            values = currents(text, names, folder / "ngspice.log")
            return {keys[index]: (values[2 * index], values[2 * index + 1]) for index in range(len(keys))}
        model, width, length, fingers = size
        folder = out / f"{model.removeprefix('sky130_fd_pr__')}_{width:g}_{length:g}_{fingers}_{corner}"
        text = spice.run(folder, mismatch_deck(size, corner, count, seed), DeviceError)
        return currents(text, [f"vd{k}" for k in range(count)], folder / "ngspice.log")

    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(progress.timed, one, f"{kind} {size or ''}".strip(), corner, kind, corner, size)
                   for kind, corner, size in jobs]
        results = [future.result() for future in futures]
    nominal = {job[1]: result for job, result in zip(jobs, results) if job[0] == "nominal"}
    table = []
    for (kind, corner, size), values in zip(jobs, results):
        if kind == "mismatch":
            table.append(row(size, corner, values, *nominal[corner][size]))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.devices")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--table", help="write the table here, naming --run")
    parser.add_argument("--run", help="the command and commit, for the written table")
    args = parser.parse_args(argv)
    if args.table and not args.run:
        parser.error("--table needs --run")
    try:
        table = measure(sizes(), args.out, args.workers, args.count)
    except DeviceError as error:
        raise SystemExit(f"devices: {error}") from None
    Path(args.out, "devices.json").write_text(json.dumps(table, indent=2) + "\n")
    for item in table:
        print(f"{item['model']:<28} {item['w']:6.3f} x {item['l']:5.3f} nf {item['nf']} {item['corner']}: "
              f"{item['current_ua']:8.2f} uA, sigma {item['sigma_percent']:5.2f} %, "
              f"threshold {item['threshold_mv']:6.2f} mV")
    if args.table:
        Path(args.table).write_text(write_table(table, args.run))


if __name__ == "__main__":
    main()
