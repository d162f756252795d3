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

NFET    = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8"
DEVICES = {"n": NFET, "p": PFET}
WIDTH   = 1.0           # um
LENGTH  = 0.15          # um
SEED    = "sky130A_tt_nom_n40.prm"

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
    """Static resistance in ohm of each device at 1.0 x 0.15 um, keyed n and p."""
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
        device, kind = fields[1:3]
        try:
            width, length, ohm = (spice.number(field) for field in fields[3:])
        except ValueError:
            raise IrsimError(f"cannot read a number in {where}") from None
        if kind != "static" or device not in DEVICES.values():
            continue
        if device in found:
            raise IrsimError(f"{path.name} gives {device} a second static resistance at line {index}")
        if not (math.isclose(width, WIDTH) and math.isclose(length, LENGTH)):
            raise IrsimError(f"{where} is for W = {width:g}, L = {length:g} um, not {WIDTH:g} x {LENGTH:g} um")
        if ohm <= 0:
            raise IrsimError(f"{where} gives a resistance that is not positive")
        found[device] = ohm

    for device in DEVICES.values():
        if device not in found:
            raise IrsimError(f"{path.name} has no 'resistance {device} static' line")
    return {key: found[device] for key, device in DEVICES.items()}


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

PRINTED = ("idn_op", "idp_op", "idn_dc", "vds_n", "idp_dc", "vsd_p")


def deck(corner):
    vdd, step = corner.vdd, corner.vdd / STEPS
    last = "[length({0}) - 1]"
    return "\n".join([
        f"* VDD/Idsat of nfet_01v8 and pfet_01v8, W = {WIDTH:g} um, L = {LENGTH:g} um, {corner.name}",
        *spice.model_lines(IrsimError, corner=(corner.process, corner.temp)),
        "",
        f"vdn  dn 0 {vdd:g}",
        f"vgn  gn 0 {vdd:g}",
        "vdp  dp 0 0",
        "vgp  gp 0 0",
        f"vsp  sp 0 {vdd:g}",
        f"xn   dn gn 0  0  {NFET} w={WIDTH:g} l={LENGTH:g}",
        f"xp   dp gp sp sp {PFET} w={WIDTH:g} l={LENGTH:g}",
        "",
        ".control",
        "op",
        "let idn_op = -i(vdn)",
        "let idp_op = i(vdp)",
        "print idn_op",
        "print idp_op",
        "",
        "* second reading, at the end of each drain sweep",
        f"dc vdn 0 {vdd:g} {step:g}",
        "let idn_dc = -i(vdn)" + last.format("i(vdn)"),
        "let vds_n = v(dn)" + last.format("v(dn)"),
        "print idn_dc",
        "print vds_n",
        f"dc vdp {vdd:g} 0 {-step:g}",
        "let idp_dc = i(vdp)" + last.format("i(vdp)"),
        f"let vsd_p = {vdd:g} - v(dp)" + last.format("v(dp)"),
        "print idp_dc",
        "print vsd_p",
        ".endc",
        ".end",
        "",
    ])


def read_output(text):
    return spice.printed(text, PRINTED, IrsimError)


def agree(device, operating, sweep):
    if operating <= 0 or sweep <= 0:
        raise IrsimError(f"{device} reads {operating:.6g} A and {sweep:.6g} A, which is not an on current")
    if abs(sweep - operating) > AGREE * operating:
        raise IrsimError(f"{device} reads {operating:.6g} A at the operating point but {sweep:.6g} A "
                         f"at the end of the drain sweep, more than {AGREE:.1%} apart")


def figures(values, vdd):
    """VDD/Idsat in ohm, keyed n and p, after both readings agree."""
    for name in ("vds_n", "vsd_p"):
        if abs(values[name] - vdd) > ENDS:
            raise IrsimError(f"the drain sweep ends at {name} = {values[name]:.6g} V, not at VDD = {vdd:g} V")
    agree(NFET, values["idn_op"], values["idn_dc"])
    agree(PFET, values["idp_op"], values["idp_dc"])
    return {"n": vdd / values["idn_op"], "p": vdd / values["idp_op"]}


def measure(corner, out):
    text = spice.run(Path(out) / corner.name, deck(corner), IrsimError)
    return figures(read_output(text), corner.vdd)


# ============================================================================
# Table
# ============================================================================

def row(corner, irsim, measured):
    """One line of the table, with P/N as R_p over R_n. The ratios are reported, never checked."""
    return {
        "corner": corner.name, "role": corner.role, "prm": corner.prm,
        "irsim_n": irsim["n"], "irsim_p": irsim["p"], "irsim_pn": irsim["p"] / irsim["n"],
        "spice_n": measured["n"], "spice_p": measured["p"], "spice_pn": measured["p"] / measured["n"],
    }


def report(rows):
    lines = [f"{'':<14} {'':<6} {'':<24} {'IRSIM static':^24} {'ngspice VDD/Idsat':^24}",
             f"{'corner':<14} {'role':<6} {'IRSIM file':<24} {'R_n ohm':>8} {'R_p ohm':>8} {'P/N':>6} "
             f"{'R_n ohm':>8} {'R_p ohm':>8} {'P/N':>6}"]
    for item in rows:
        lines.append(f"{item['corner']:<14} {item['role']:<6} {item['prm']:<24} "
                     f"{item['irsim_n']:>8.1f} {item['irsim_p']:>8.1f} {item['irsim_pn']:>6.3f} "
                     f"{item['spice_n']:>8.1f} {item['spice_p']:>8.1f} {item['spice_pn']:>6.3f}")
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
