# ----------------------------------------------------------------------------
# spice.py : ngspice runs in their own folders
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import threading
import time
from pathlib import Path

# The sky130 models want HSPICE compatibility. One thread keeps parallel runs
# off each other's cores, and it goes in .spiceinit to be in force before the
# deck is parsed. KLU runs the extracted columns about 2.5 times faster than
# ngspice's own sparse solver, with every crossing equal to 7 digits.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
option klu
"""

TYPICAL = ("tt", 25)

# corner name: process, temperature, VDD
CORNERS = {
    "tt_025C_1v80": ("tt", 25, 1.80),
    "ss_100C_1v60": ("ss", 100, 1.60),
}


COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"


def kit_file(relative, what, error, root=None):
    """A file of the kit under $PDK_ROOT, which must be there."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set, so the {what} cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        raise error(f"no {what} at {path}")
    return path


def section(process, error, root=None):
    """Statements of the combined library's .lib section of a process, each include given by its full path."""
    return statements(kit_file(COMBINED, "model library", error, root), process, error)


def statements(library, process, error):
    """Statements of a .lib section of a model library, each include given by its full path.

    ngspice takes about 6 s longer to load a corner through .lib than
    through the same statements written out, so every own deck writes them out.
    """
    library = Path(library)
    found = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\b", library.read_text(), re.M | re.S | re.I)
    if not found:
        raise error(f"{library} has no .lib {process} section")
    lines = []
    for line in found.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            path = library.parent / name
            if not path.is_file():
                raise error(f"the .lib {process} section includes {name}, which is missing")
            lines.append(f".include {path}")
        elif line.lower().startswith(".param"):
            lines.append(line)
        else:
            raise error(f"cannot read the line {line!r} of the .lib {process} section")
    return lines


def model_lines(error, header=None, corner=TYPICAL):
    """The bench header that signoff supplies, or the kit's combined models at a corner."""
    if header is not None:
        return [f".include {Path(header).resolve()}"]
    process, temp = corner
    return [*section(process, error), f".temp {temp}"]


def header_file(out, corner, error):
    """The kit's combined models at a corner, written as a header file into out."""
    process, temp, _ = CORNERS[corner]
    path = Path(out) / f"{corner}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {corner}", *model_lines(error, corner=(process, temp))]) + "\n")
    return path


def run(out, text, error):
    """Writes deck.sp into out and runs ngspice -b there, stdout and stderr kept apart."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    (out / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(out / "ngspice.log", "w") as log, open(out / "ngspice.err", "w") as err:
        try:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out, stdout=log, stderr=err,
                                    env=environment).returncode
        except FileNotFoundError:
            raise error("ngspice is not on PATH") from None
    if status != 0:
        raise error(f"ngspice exited with status {status}, see {out / 'ngspice.err'}")
    return (out / "ngspice.log").read_text()


def subckt_ports(text, cell, error):
    """Ports of a .subckt, read across continuation lines."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise error(f"the netlist holds no .subckt {cell}")
    return match.group(1).split()


# ============================================================================
# Output of ngspice
# ============================================================================

HEADING = "Measurements for Transient Analysis"
RESULT  = re.compile(r"^(\w+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_measurements(text, error):
    """Every line of the measurement block must read as name = number."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == HEADING]
    if len(starts) != 1:
        raise error(f"ngspice printed {len(starts)} blocks of transient measurements, not one")

    values = {}
    for index in range(starts[0] + 1, len(lines)):
        line = lines[index].strip()
        if not line:
            if values:
                break
            continue
        if line.startswith("Total analysis time"):
            break
        match = RESULT.match(line)
        try:
            if not match:
                raise ValueError(line)
            value = number(match.group(2))
            for pair in re.findall(r"=\s*(\S+)", match.group(3)):
                number(pair)
        except ValueError:
            raise error(f"cannot read ngspice output line {index + 1}: {lines[index]!r}") from None
        values[match.group(1).lower()] = value
    return values


def printed(text, names, error, where="the session"):
    """Values that a control block printed as name = number, each exactly once."""
    values = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=\s*(.*)$", text, re.M)
        if len(lines) != 1:
            raise error(f"ngspice printed {name} {len(lines)} times in {where}, not once")
        try:
            values[name] = number(lines[0].strip())
        except ValueError:
            raise error(f"cannot read {name} = {lines[0].strip()!r} in {where}") from None
    return values


def print_figures(result):
    """Figures as name = value, the form that signoff reads from a bench."""
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


# ============================================================================
# Progress
# ============================================================================

class Progress:
    """One line as each run of a pool ends: done of total, name, corner and seconds."""

    def __init__(self, tool, total):
        self.tool, self.total, self.done = tool, total, 0
        self.lock = threading.Lock()

    def timed(self, function, name, corner, *args, **kwargs):
        start = time.monotonic()
        outcome = "failed, "
        try:
            result = function(*args, **kwargs)
            outcome = ""
            return result
        finally:
            with self.lock:
                self.done += 1
                print(f"{self.tool}: {self.done} of {self.total} done, {outcome}{name} at {corner}, "
                      f"{time.monotonic() - start:.0f} s", flush=True)
