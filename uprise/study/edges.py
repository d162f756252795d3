# ----------------------------------------------------------------------------
# edges.py : per-slice edge delays of an extracted column
# ----------------------------------------------------------------------------
import argparse
import json
import re
from pathlib import Path

from uprise import spice
from uprise.layout.column import SLICES


class EdgeError(RuntimeError):
    pass


# ============================================================================
# Bench
# ============================================================================

PERIOD  = 10e-9
RAMP    = 100e-12
LOAD    = 5e-15
PERIODS = 2
STEP    = 2e-12
START   = (PERIODS - 1) * PERIOD
STOP    = (PERIODS + 1) * PERIOD

CHECKED = 4             # the slice read twice, and the edges of its input tap
AGREE   = 0.01          # ps
LOW     = 0.2           # transitions from 20 to 80 % of VDD
HIGH    = 0.8
ENTRY   = 0.10          # the entry edge within 10 % of an inner slice's input edge

CORNER  = "tt_025C_1v80"
VDD     = 1.80
PORTS   = ("A", "VGND", "VPWR", "X")


def tap_names(ends):
    return [ends[0]] + [f"t{k}" for k in range(1, SLICES)] + [ends[1]]


def subckt_ports(text, cell):
    ports = spice.subckt_ports(text, cell, EdgeError)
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


def measures(probes, vdd, prefix="", stop=STOP):
    """Crossings, swing and edges of every tap, and the second readings of slice 4."""
    half = vdd / 2
    lines = []
    # Every tap is read at the crossing of A's second edge, counted from time 0,
    # so a column slower than half a period still pairs its edges. The first
    # period settles the stacks' middle nodes, which start from the operating
    # point. The simulation runs a third period to let that edge reach X.
    # Crossings are printed relative to START, because ngspice gives an
    # absolute time only six digits and would round a 20 ns crossing to 0.1 ps.
    low, high = LOW * vdd, HIGH * vdd
    for index, node in enumerate(probes):
        lines += [
            f".meas tran {prefix}rise{index}   trig at={START:g} targ {node} val={half:g} rise={PERIODS}",
            f".meas tran {prefix}fall{index}   trig at={START:g} targ {node} val={half:g} fall={PERIODS}",
            f".meas tran {prefix}peak{index}   max {node} from={START:g} to={stop:g}",
            f".meas tran {prefix}trough{index} min {node} from={START:g} to={stop:g}",
            f".meas tran {prefix}up{index}     trig {node} val={low:g} rise={PERIODS} "
            f"targ {node} val={high:g} rise={PERIODS}",
            f".meas tran {prefix}down{index}   trig {node} val={high:g} fall={PERIODS} "
            f"targ {node} val={low:g} fall={PERIODS}",
            f".meas tran {prefix}first{index}  trig at=0 targ {node} val={half:g} rise=1",
        ]

    # second reading of one slice, by ngspice's own trigger and target
    before, after = probes[CHECKED - 1], probes[CHECKED]
    for edge, sense in (("tplh", "rise"), ("tphl", "fall")):
        lines.append(f".meas tran {prefix}check_{edge} trig {before} val={half:g} {sense}={PERIODS} "
                     f"targ {after} val={half:g} {sense}={PERIODS}")

    # second reading of one tap's edges, from its own 20 and 80 % crossings
    for level, value in (("low", low), ("high", high)):
        for sense in ("rise", "fall"):
            lines.append(f".meas tran {prefix}{level}_{sense} trig at={START:g} targ {before} val={value:g} "
                         f"{sense}={PERIODS}")
    return lines


def deck(netlist, cell, ends, vdd, header=None):
    text = netlist.read_text()
    ports = subckt_ports(text, cell)
    probes = [probe(name, ports, text) for name in tap_names(ends)]
    high = PERIOD / 2 - RAMP
    half = vdd / 2
    lines = [
        f"* edges of {cell}, one crossing per tap in period {PERIODS}",
        f".include {netlist.resolve()}",
        *spice.model_lines(EdgeError, header),
        "",
        "* supplies, clock and load",
        f"vvpwr vpwr 0 {vdd:g}",
        "vvgnd vgnd 0 0",
        f"vclk  a    0 pulse(0 {vdd:g} 0 {RAMP:g} {RAMP:g} {high:g} {PERIOD:g})",
        f"xdut  {' '.join(port.lower() for port in ports)} {cell}",
        f"cload x    0 {LOAD:g}",
        "",
        f".tran {STEP:g} {STOP:g} 0 {STEP:g}",
    ]

    lines += measures(probes, vdd)
    return "\n".join(lines + [".end", ""])


# ============================================================================
# Output of ngspice
# ============================================================================

def read_measurements(text):
    return spice.read_measurements(text, EdgeError)


def taps(values, names, prefix=""):
    """A crossing may be missing where the pulse is lost, a peak or trough never."""
    result = []
    for index, name in enumerate(names):
        tap = {"name": name}
        for key in ("peak", "trough"):
            if f"{prefix}{key}{index}" not in values:
                raise EdgeError(f"ngspice printed no {prefix}{key}{index} (tap {name})")
            tap[key] = values[f"{prefix}{key}{index}"]
        for key in ("rise", "fall", "up", "down", "first"):
            tap[key] = values.get(f"{prefix}{key}{index}")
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
        for key in ("rise", "fall", "up", "down", "first"):
            if tap[key] is None:
                raise EdgeError(f"ngspice printed no {key}{index}, yet tap {tap['name']} crosses VDD/2")

        # The first edge starts from the operating point, so it must be gone
        # before the period that is read.
        if tap["first"] >= START:
            raise EdgeError(f"tap {tap['name']} first rises at {tap['first'] * 1e9:.3f} ns, after the "
                            f"settling period ends at {START * 1e9:g} ns")

        # a fall before its own rise is a glitch, not a pulse
        if tap["fall"] <= tap["rise"]:
            raise EdgeError(f"tap {tap['name']} falls before it rises in period {PERIODS}")

    # slices up to the loss
    reached = column[:lost_at] if lost_at else column
    slices = []
    for k in range(1, len(reached)):
        tplh = (reached[k]["rise"] - reached[k - 1]["rise"]) * 1e12
        tphl = (reached[k]["fall"] - reached[k - 1]["fall"]) * 1e12
        slices.append({"slice": k, "tplh": tplh, "tphl": tphl, "diff": tplh - tphl,
                       "input_up": reached[k - 1]["up"] * 1e12, "input_down": reached[k - 1]["down"] * 1e12})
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
        **transitions(column),
        "tplh": tplh,
        "tphl": tphl,
        "rise_minus_fall": tplh - tphl,
        "pulse_change": pulse_change,
        "identity_error": abs(pulse_change + len(slices) * (tplh - tphl)),
        "imbalance": imbalances[worst],
        "worst_slice": slices[worst]["slice"],
        "lost_at": 0,
    }


def transitions(column):
    """The input edges of slice 1 and the output edges of the last slice against the inner taps.

    Each ratio is the end tap's 20-80 % transition over the mean of the inner
    taps, which are both the outputs of slices 1 to 7 and the inputs of slices
    2 to 8.
    """
    inner = column[1:-1]
    result = {}
    for key in ("up", "down"):
        mean = sum(tap[key] for tap in inner) / len(inner)
        result[f"entry_ratio_{key}"] = column[0][key] / mean
        result[f"exit_ratio_{key}"] = column[-1][key] / mean
    result["entry_within"] = int(all(abs(result[f"entry_ratio_{key}"] - 1) <= ENTRY + 1e-9 for key in ("up", "down")))
    return result


def second_reading(values, result, prefix=""):
    """The slice's delays from tap differences must equal ngspice's own trigger-target delays."""
    worst = 0.0
    for edge in ("tplh", "tphl"):
        name = f"{prefix}check_{edge}"
        if name not in values:
            raise EdgeError(f"ngspice printed no {name}")
        row = result["slices"][CHECKED - 1]
        error = abs(row[edge] - values[name] * 1e12)
        if error > AGREE:
            raise EdgeError(f"slice {CHECKED} {edge} is {row[edge]:.3f} ps from the taps but "
                            f"{values[name] * 1e12:.3f} ps by ngspice's own measure")
        worst = max(worst, error)

    row = result["slices"][CHECKED - 1]
    for edge, first, second in (("input_up", "low_rise", "high_rise"), ("input_down", "high_fall", "low_fall")):
        first, second = prefix + first, prefix + second
        for name in (first, second):
            if name not in values:
                raise EdgeError(f"ngspice printed no {name}")
        crossing = (values[second] - values[first]) * 1e12
        error = abs(row[edge] - crossing)
        if error > AGREE:
            raise EdgeError(f"slice {CHECKED} {edge} is {row[edge]:.3f} ps by trigger and target but "
                            f"{crossing:.3f} ps from its 20 and 80 % crossings")
        worst = max(worst, error)
    return worst


def report(result):
    lines = []
    if result["slices"]:
        lines.append(f"{'slice':>5}  {'tplh (ps)':>10}  {'tphl (ps)':>10}  {'diff (ps)':>10}  "
                     f"{'in up (ps)':>10}  {'in down (ps)':>12}")
        for row in result["slices"]:
            lines.append(f"{row['slice']:>5}  {row['tplh']:>10.3f}  {row['tphl']:>10.3f}  {row['diff']:>10.3f}  "
                         f"{row['input_up']:>10.3f}  {row['input_down']:>12.3f}")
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

def measure(netlist, cell, ends, out, vdd=VDD, header=None):
    netlist, out = Path(netlist), Path(out)
    if not netlist.is_file():
        raise EdgeError(f"no netlist at {netlist}")
    if header is not None and not Path(header).is_file():
        raise EdgeError(f"no header at {header}")
    text = deck(netlist, cell, ends, vdd, None if header is None else Path(header))

    (out / "edges.json").unlink(missing_ok=True)
    values = read_measurements(spice.run(out, text, EdgeError))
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
    parser = argparse.ArgumentParser(prog="python -m uprise.study.edges")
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
