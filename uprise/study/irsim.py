# ----------------------------------------------------------------------------
# irsim.py : IRSIM seed resistances beside ngspice
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from uprise import spice


class IrsimError(RuntimeError):
    pass


# ============================================================================
# Kit parameter files
# ============================================================================

@dataclass(frozen=True)
class Device:
    model: str
    polarity: str       # n or p
    width: float        # um
    length: float       # um


# The kit gives the flavoured pfets at their own lengths, not at 0.15 um, and
# pfet_01v8_lvt has no model below 0.35 um. Each device is read and measured
# at the size given here, and a file that gives another size fails.
DEVICES = {
    "n":     Device("sky130_fd_pr__nfet_01v8",     "n", 1.0, 0.15),
    "p":     Device("sky130_fd_pr__pfet_01v8",     "p", 1.0, 0.15),
    "n_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", "n", 1.0, 0.15),
    "p_hvt": Device("sky130_fd_pr__pfet_01v8_hvt", "p", 1.0, 0.45),
    "p_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", "p", 1.0, 0.35),
}
MODELS = {device.model: key for key, device in DEVICES.items()}
SEED   = "sky130A_tt_nom_n40.prm"

# The files name their supply only as low, nom or high. The kit's generator
# ran its 1.8 V devices at these voltages.
SUPPLIES  = {"low": 1.62, "nom": 1.80, "high": 1.98}
FILE_NAME = re.compile(r"^sky130A_(tt|ss|ff)_(low|nom|high)_(n?\d+)\.prm$")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IrsimError("PDK_ROOT is not set, so the IRSIM parameter files cannot be found")
    return Path(root) / "sky130A/libs.tech/irsim"


def conditions(name):
    """Process, temperature and VDD of a kit file, from its name."""
    match = FILE_NAME.match(name)
    if not match:
        raise IrsimError(f"{name} is not named as a kit IRSIM file, sky130A_<process>_<supply>_<temp>.prm")
    process, supply, temp = match.groups()
    return process, int(temp.replace("n", "-")), SUPPLIES[supply]


def read(path):
    """Static resistance in ohm of each device at its own size, keyed as DEVICES."""
    path = Path(path)
    if not path.is_file():
        raise IrsimError(f"no IRSIM parameter file at {path}")

    found = {}
    for index, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split(";")[0].split()
        if not fields or fields[0] != "resistance":
            continue
        where = f"{path.name} line {index}: {line.strip()!r}"
        if len(fields) != 6:
            raise IrsimError(f"cannot read {where}, not resistance <device> <kind> <w> <l> <ohm>")
        model, kind = fields[1:3]
        try:
            width, length, ohm = (spice.number(field) for field in fields[3:])
        except ValueError:
            raise IrsimError(f"cannot read a number in {where}") from None
        if kind != "static" or model not in MODELS:
            continue
        key = MODELS[model]
        device = DEVICES[key]
        if key in found:
            raise IrsimError(f"{path.name} gives {model} a second static resistance at line {index}")
        if not (math.isclose(width, device.width) and math.isclose(length, device.length)):
            raise IrsimError(f"{where} is for W = {width:g}, L = {length:g} um, "
                             f"not {device.width:g} x {device.length:g} um")
        if ohm <= 0:
            raise IrsimError(f"{where} gives a resistance that is not positive")
        found[key] = ohm

    for key, device in DEVICES.items():
        if key not in found:
            raise IrsimError(f"{path.name} has no 'resistance {device.model} static' line")
    return {key: found[key] for key in DEVICES}


def nearest(folder, process, temp, vdd):
    """The file present of the same process, nearest in temperature and then in VDD."""
    folder = Path(folder)
    if not folder.is_dir():
        raise IrsimError(f"no IRSIM parameter folder at {folder}")
    names = [path.name for path in folder.iterdir() if FILE_NAME.match(path.name)]
    names = [name for name in names if conditions(name)[0] == process]
    if not names:
        raise IrsimError(f"{folder} holds no IRSIM file of process {process}")

    def distance(name):
        _, file_temp, file_vdd = conditions(name)
        return abs(file_temp - temp), abs(file_vdd - vdd), name

    return min(names, key=distance)


# ============================================================================
# Corners
# ============================================================================

STUDY = spice.CORNERS


@dataclass(frozen=True)
class Corner:
    name: str
    role: str           # seed, file or study
    process: str
    temp: int
    vdd: float
    prm: str            # the kit file that stands for the corner


def corner_name(process, temp, vdd):
    degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{process}_{degrees}C_{vdd:.2f}".replace(".", "v")


def corners(folder):
    """The seed's own conditions, then each study corner after the own conditions of its file."""
    result = [Corner(corner_name(*conditions(SEED)), "seed", *conditions(SEED), SEED)]
    for name, (process, temp, vdd) in STUDY.items():
        prm = nearest(folder, process, temp, vdd)
        own = conditions(prm)
        if corner_name(*own) not in [corner.name for corner in result]:
            result.append(Corner(corner_name(*own), "file", *own, prm))
        result.append(Corner(name, "study", process, temp, vdd, prm))
    return result


# ============================================================================
# Bench
# ============================================================================

STEPS = 100             # points of the drain sweep
AGREE = 1e-3            # operating point against the sweep's last point
ENDS  = 1e-6            # V, sweep end against VDD


def printed_names(key):
    """Operating-point current, sweep-end current and sweep-end drain voltage of a device."""
    drain = "vds" if DEVICES[key].polarity == "n" else "vsd"
    return f"id{key}_op", f"id{key}_dc", f"{drain}_{key}"


PRINTED = tuple(name for key in DEVICES for name in printed_names(key))


def deck(corner):
    vdd, step = corner.vdd, corner.vdd / STEPS
    last = "[length({0}) - 1]"
    lines = [
        f"* VDD/Idsat of the 1.8 V fets at their IRSIM sizes, {corner.name}",
        *spice.model_lines(IrsimError, corner=(corner.process, corner.temp)),
        "",
        f"{'vgn':<8} gn 0 {vdd:g}",
        f"{'vgp':<8} gp 0 0",
        f"{'vsp':<8} sp 0 {vdd:g}",
    ]

    # devices
    for key, device in DEVICES.items():
        size = f"w={device.width:g} l={device.length:g}"
        if device.polarity == "n":
            lines += [f"{'vd' + key:<8} {'d' + key:<6} 0 {vdd:g}",
                      f"{'x' + key:<8} {'d' + key:<6} gn 0  0  {device.model} {size}"]
        else:
            lines += [f"{'vd' + key:<8} {'d' + key:<6} 0 0",
                      f"{'x' + key:<8} {'d' + key:<6} gp sp sp {device.model} {size}"]

    # operating point
    lines += ["", ".control", "op"]
    for key, device in DEVICES.items():
        operating = printed_names(key)[0]
        sign = "-" if device.polarity == "n" else ""
        lines += [f"let {operating} = {sign}i(vd{key})", f"print {operating}"]

    # sweeps
    lines += ["", "* second reading, at the end of each drain sweep"]
    for key, device in DEVICES.items():
        _, sweep, drain = printed_names(key)
        current, voltage = f"i(vd{key})", f"v(d{key})"
        if device.polarity == "n":
            lines += [f"dc vd{key} 0 {vdd:g} {step:g}",
                      f"let {sweep} = -{current}" + last.format(current),
                      f"let {drain} = {voltage}" + last.format(voltage)]
        else:
            lines += [f"dc vd{key} {vdd:g} 0 {-step:g}",
                      f"let {sweep} = {current}" + last.format(current),
                      f"let {drain} = {vdd:g} - {voltage}" + last.format(voltage)]
        lines += [f"print {sweep}", f"print {drain}"]
    return "\n".join([*lines, ".endc", ".end", ""])


def read_output(text):
    return spice.printed(text, PRINTED, IrsimError)


def agree(device, operating, sweep):
    if operating <= 0 or sweep <= 0:
        raise IrsimError(f"{device} reads {operating:.6g} A and {sweep:.6g} A, which is not an on current")
    if abs(sweep - operating) > AGREE * operating:
        raise IrsimError(f"{device} reads {operating:.6g} A at the operating point but {sweep:.6g} A "
                         f"at the end of the drain sweep, more than {AGREE:.1%} apart")


def figures(values, vdd):
    """VDD/Idsat in ohm, keyed as DEVICES, after both readings agree."""
    for key in DEVICES:
        drain = printed_names(key)[2]
        if abs(values[drain] - vdd) > ENDS:
            raise IrsimError(f"the drain sweep ends at {drain} = {values[drain]:.6g} V, not at VDD = {vdd:g} V")
    for key, device in DEVICES.items():
        operating, sweep, _ = printed_names(key)
        agree(device.model, values[operating], values[sweep])
    return {key: vdd / values[printed_names(key)[0]] for key in DEVICES}


def measure(corner, out):
    text = spice.run(Path(out) / corner.name, deck(corner), IrsimError)
    return figures(read_output(text), corner.vdd)


# ============================================================================
# Table
# ============================================================================

def row(corner, irsim, measured):
    """One corner of the table, with P/N as R_p over R_n. The ratios are reported, never checked."""
    line = {"corner": corner.name, "role": corner.role, "prm": corner.prm}
    for key in DEVICES:
        line[f"irsim_{key}"] = irsim[key]
        line[f"spice_{key}"] = measured[key]
    line["irsim_pn"] = irsim["p"] / irsim["n"]
    line["spice_pn"] = measured["p"] / measured["n"]
    return line


def report(rows):
    # plain devices and their P/N
    lines = [f"{'':<14} {'':<6} {'':<24} {'IRSIM static':^24} {'ngspice VDD/Idsat':^24}",
             f"{'corner':<14} {'role':<6} {'IRSIM file':<24} {'R_n ohm':>8} {'R_p ohm':>8} {'P/N':>6} "
             f"{'R_n ohm':>8} {'R_p ohm':>8} {'P/N':>6}"]
    for item in rows:
        lines.append(f"{item['corner']:<14} {item['role']:<6} {item['prm']:<24} "
                     f"{item['irsim_n']:>8.1f} {item['irsim_p']:>8.1f} {item['irsim_pn']:>6.3f} "
                     f"{item['spice_n']:>8.1f} {item['spice_p']:>8.1f} {item['spice_pn']:>6.3f}")

    # every device at its own size
    lines += ["", f"{'corner':<14} {'role':<6} {'device':<28} {'W x L um':<11} {'IRSIM ohm':>9} "
                  f"{'ngspice ohm':>11} {'ngspice/IRSIM':>13}"]
    for item in rows:
        for key, device in DEVICES.items():
            size = f"{device.width:g} x {device.length:g}"
            irsim, measured = item[f"irsim_{key}"], item[f"spice_{key}"]
            lines.append(f"{item['corner']:<14} {item['role']:<6} {device.model:<28} {size:<11} "
                         f"{irsim:>9.1f} {measured:>11.1f} {measured / irsim:>13.3f}")
    return "\n".join(lines)


# ============================================================================
# Run
# ============================================================================

def processors():
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def run(folder, out):
    """Every kit file is read before any ngspice run starts."""
    folder = Path(folder)
    plan = corners(folder)
    irsim = {corner.prm: read(folder / corner.prm) for corner in plan}

    with ThreadPoolExecutor(max_workers=min(processors(), len(plan))) as pool:
        futures = [(corner, pool.submit(measure, corner, out)) for corner in plan]
        rows = []
        for corner, future in futures:
            try:
                rows.append(row(corner, irsim[corner.prm], future.result()))
            except IrsimError as error:
                raise IrsimError(f"{corner.name}: {error}") from None
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.irsim")
    parser.add_argument("--irsim", help="folder of the kit's IRSIM files, by default under $PDK_ROOT")
    parser.add_argument("--out", default="build/irsim")
    args = parser.parse_args(argv)

    try:
        rows = run(args.irsim or kit_folder(), args.out)
    except IrsimError as error:
        raise SystemExit(f"irsim: {error}") from None
    text = report(rows)
    Path(args.out, "irsim.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
