# ----------------------------------------------------------------------------
# edges.py : per-slice edge delays of an extracted column
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
from pathlib import Path

from uprise.layout.column import SLICES


class EdgeError(RuntimeError):
    pass


# ============================================================================
# Bench
# ============================================================================

PERIOD  = 10e-9
RAMP    = 100e-12
LOAD    = 5e-15
PERIODS = 3
STEP    = 2e-12
START   = (PERIODS - 1) * PERIOD

CHECKED = 4             # the slice read twice
AGREE   = 0.01          # ps

CORNER  = "tt_025C_1v80"
VDD     = 1.80
PORTS   = ("A", "VGND", "VPWR", "X")

# The sky130 models want HSPICE compatibility. One thread keeps parallel runs
# off each other's cores, and it goes in .spiceinit to be in force before the
# deck is parsed.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def tap_names(ends):
    return [ends[0]] + [f"t{k}" for k in range(1, SLICES)] + [ends[1]]


def subckt_ports(text, cell):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise EdgeError(f"the netlist holds no .subckt {cell}")
    ports = match.group(1).split()
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise EdgeError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports


def probe(name, ports, text):
    """Ports are probed on the testbench net, inner taps inside the instance."""
    if name.upper() in (port.upper() for port in ports):
        return f"v({name.lower()})"
    if not re.search(rf"(?<![\w.]){re.escape(name)}(?!\w)", text, re.I):
        raise EdgeError(f"the netlist has no net {name}")
    return f"v(xdut.{name.lower()})"


def corner_lines(header):
    if header is not None:
        return [f".include {header.resolve()}"]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EdgeError(f"PDK_ROOT is not set, so the {CORNER} models cannot be found")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise EdgeError(f"no sky130A model library at {library}")
    return [f".lib {library} tt", ".temp 25"]


def deck(netlist, cell, ends, vdd, header=None):
    text = netlist.read_text()
    ports = subckt_ports(text, cell)
    probes = [probe(name, ports, text) for name in tap_names(ends)]
    high = PERIOD / 2 - RAMP
    half = vdd / 2
    lines = [
        f"* edges of {cell}, one crossing per tap in period {PERIODS}",
        f".include {netlist.resolve()}",
        *corner_lines(header),
        "",
        "* supplies, clock and load",
        f"vvpwr vpwr 0 {vdd:g}",
        "vvgnd vgnd 0 0",
        f"vclk  a    0 pulse(0 {vdd:g} 0 {RAMP:g} {RAMP:g} {high:g} {PERIOD:g})",
        f"xdut  {' '.join(port.lower() for port in ports)} {cell}",
        f"cload x    0 {LOAD:g}",
        "",
        f".tran {STEP:g} {PERIODS * PERIOD:g} 0 {STEP:g}",
    ]

    # Crossings are printed relative to START, because ngspice gives an
    # absolute time only six digits and would round a 20 ns crossing to 0.1 ps.
    for index, node in enumerate(probes):
        lines += [
            f".meas tran rise{index}   trig at={START:g} targ {node} val={half:g} rise=1 td={START:g}",
            f".meas tran fall{index}   trig at={START:g} targ {node} val={half:g} fall=1 td={START:g}",
            f".meas tran peak{index}   max {node} from={START:g} to={PERIODS * PERIOD:g}",
            f".meas tran trough{index} min {node} from={START:g} to={PERIODS * PERIOD:g}",
        ]

    # second reading of one slice, by ngspice's own trigger and target
    before, after = probes[CHECKED - 1], probes[CHECKED]
    for edge, sense in (("tplh", "rise"), ("tphl", "fall")):
        lines.append(f".meas tran check_{edge} trig {before} val={half:g} {sense}=1 td={START:g} "
                     f"targ {after} val={half:g} {sense}=1 td={START:g}")
    return "\n".join(lines + [".end", ""])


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


def read_measurements(text):
    """Every line of the measurement block must read as name = number."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == HEADING]
    if len(starts) != 1:
        raise EdgeError(f"ngspice printed {len(starts)} blocks of transient measurements, not one")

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
            raise EdgeError(f"cannot read ngspice output line {index + 1}: {lines[index]!r}") from None
        values[match.group(1).lower()] = value
    return values


def taps(values, names):
    """A crossing may be missing where the pulse is lost, a peak or trough never."""
    result = []
    for index, name in enumerate(names):
        tap = {"name": name}
        for key in ("peak", "trough"):
            if f"{key}{index}" not in values:
                raise EdgeError(f"ngspice printed no {key}{index} (tap {name})")
            tap[key] = values[f"{key}{index}"]
        for key in ("rise", "fall"):
            tap[key] = values.get(f"{key}{index}")
        result.append(tap)
    return result


# ============================================================================
# Figures
# ============================================================================

def crosses(tap, vdd):
    return tap["peak"] > vdd / 2 and tap["trough"] < vdd / 2


def figures(column, vdd):
    """Times in ps, imbalance in percent of the slice's mean delay."""
    if not crosses(column[0], vdd):
        raise EdgeError(f"the input tap {column[0]['name']} never crosses VDD/2")

    lost_at = 0
    for index, tap in enumerate(column):
        if not crosses(tap, vdd):
            lost_at = index
            break
        for key in ("rise", "fall"):
            if tap[key] is None:
                raise EdgeError(f"ngspice printed no {key}{index}, yet tap {tap['name']} crosses VDD/2")

        # A column slower than half a period would pair this fall with the
        # previous pulse, so it is refused instead of measured.
        if tap["fall"] <= tap["rise"]:
            raise EdgeError(f"tap {tap['name']} falls before it rises in period {PERIODS}")

    # slices up to the loss
    reached = column[:lost_at] if lost_at else column
    slices = []
    for k in range(1, len(reached)):
        tplh = (reached[k]["rise"] - reached[k - 1]["rise"]) * 1e12
        tphl = (reached[k]["fall"] - reached[k - 1]["fall"]) * 1e12
        slices.append({"slice": k, "tplh": tplh, "tphl": tphl, "diff": tplh - tphl})
    if lost_at:
        return {"slices": slices, "lost_at": lost_at}

    # column
    tplh = sum(row["tplh"] for row in slices) / len(slices)
    tphl = sum(row["tphl"] for row in slices) / len(slices)
    first, last = column[0], column[-1]
    pulse_change = ((last["fall"] - last["rise"]) - (first["fall"] - first["rise"])) * 1e12
    imbalances = [abs(row["diff"]) / ((row["tplh"] + row["tphl"]) / 2) * 100 for row in slices]
    worst = max(range(len(slices)), key=lambda k: imbalances[k])
    return {
        "slices": slices,
        "tplh": tplh,
        "tphl": tphl,
        "rise_minus_fall": tplh - tphl,
        "pulse_change": pulse_change,
        "identity_error": abs(pulse_change + len(slices) * (tplh - tphl)),
        "imbalance": imbalances[worst],
        "worst_slice": slices[worst]["slice"],
        "lost_at": 0,
    }


def second_reading(values, result):
    """The slice's delays from tap differences must equal ngspice's own trigger-target delays."""
    worst = 0.0
    for edge in ("tplh", "tphl"):
        name = f"check_{edge}"
        if name not in values:
            raise EdgeError(f"ngspice printed no {name}")
        row = result["slices"][CHECKED - 1]
        error = abs(row[edge] - values[name] * 1e12)
        if error > AGREE:
            raise EdgeError(f"slice {CHECKED} {edge} is {row[edge]:.3f} ps from the taps but "
                            f"{values[name] * 1e12:.3f} ps by ngspice's own measure")
        worst = max(worst, error)
    return worst


def report(result):
    lines = []
    if result["slices"]:
        lines.append(f"{'slice':>5}  {'tplh (ps)':>10}  {'tphl (ps)':>10}  {'diff (ps)':>10}")
        for row in result["slices"]:
            lines.append(f"{row['slice']:>5}  {row['tplh']:>10.3f}  {row['tphl']:>10.3f}  {row['diff']:>10.3f}")
        lines.append("")
    for name, value in result.items():
        if name == "slices":
            continue
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return "\n".join(lines)


def rounded(value):
    if isinstance(value, float):
        return round(value, 3)
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


# ============================================================================
# Run
# ============================================================================

def simulate(out):
    """ngspice -b in its own folder, stdout and stderr kept apart."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(out / "ngspice.log", "w") as log, open(out / "ngspice.err", "w") as err:
        try:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out, stdout=log, stderr=err,
                                    env=environment).returncode
        except FileNotFoundError:
            raise EdgeError("ngspice is not on PATH") from None
    if status != 0:
        raise EdgeError(f"ngspice exited with status {status}, see {out / 'ngspice.err'}")
    return (out / "ngspice.log").read_text()


def measure(netlist, cell, ends, out, vdd=VDD, header=None):
    netlist, out = Path(netlist), Path(out)
    if not netlist.is_file():
        raise EdgeError(f"no netlist at {netlist}")
    if header is not None and not Path(header).is_file():
        raise EdgeError(f"no header at {header}")
    text = deck(netlist, cell, ends, vdd, None if header is None else Path(header))

    # run folder
    out.mkdir(parents=True, exist_ok=True)
    (out / "edges.json").unlink(missing_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    (out / "deck.sp").write_text(text)
    values = read_measurements(simulate(out))
    result = figures(taps(values, tap_names(ends)), vdd)
    if not result["lost_at"]:
        result["second_reading_error"] = second_reading(values, result)

    record = {"cell": cell, "netlist": str(netlist.resolve()), "ends": list(ends),
              "corner": CORNER if header is None else f"header {header}", "vdd": vdd, **rounded(result)}
    (out / "edges.json").write_text(json.dumps(record, indent=2) + "\n")
    return result


def parse_ends(text):
    ends = [name.strip() for name in text.split(",")]
    if len(ends) != 2 or not all(re.fullmatch(r"\w+", name) for name in ends):
        raise argparse.ArgumentTypeError(f"--ends takes two net names such as A,X, not {text!r}")
    return ends


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.edges")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ends", type=parse_ends, default=["A", "X"])
    parser.add_argument("--out", required=True)
    parser.add_argument("--header")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    if args.header and args.vdd is None:
        parser.error("--header needs --vdd")
    if args.vdd is not None and not args.header:
        parser.error(f"--vdd applies only with --header; the {CORNER} corner runs at {VDD} V")

    try:
        result = measure(args.netlist, args.cell, args.ends, args.out,
                         VDD if args.vdd is None else args.vdd, args.header)
    except EdgeError as error:
        raise SystemExit(f"edges: {error}") from None
    print(report(result))


if __name__ == "__main__":
    main()
