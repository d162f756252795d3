# ----------------------------------------------------------------------------
# bench.py : study bench of a column at one corner
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
from pathlib import Path

from uprise import frame, liberty, spice, topologies
from uprise.study import edges, energy
from uprise.layout import chain, column


class BenchError(RuntimeError):
    pass


# ============================================================================
# Bench
# ============================================================================

PERIOD   = edges.PERIOD
START    = edges.START
STEP     = 5e-12
STOP     = START + 1.5 * PERIOD     # the second fall of A reaches X of the slowest column by then
LOADED   = tuple(spice.CORNERS)   # the tap-loaded copy, judged at tt and reported at ss
LIMIT    = 5.0          # % imbalance, the specification's balance limit
TAP_LOAD = 1e-15        # beside the input of a sky130_fd_sc_hd__inv_1 on t1 to t7
INVERTER = "sky130_fd_sc_hd__inv_1"
TAPS     = [f"t{k}" for k in range(column.SLICES + 1)]
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
TAP_AGREE = 0.01        # the charge of the tap load's copy over the clock's rise and fall
SLOPE_SLEW = 0.08       # ns, the middle of the Liberty's input transitions, for X's slope


def require_resistors(text):
    """The study compares RC extractions only, so a netlist without a resistor is refused."""
    if not re.search(r"^\s*R\S*\s", text, re.M | re.I):
        raise BenchError("the netlist holds no resistor, so it is not an RC extraction")


def with_taps(text, cell, name):
    """The column's subckt again as name, with t0 to t8 brought out as ports after A VGND VPWR X."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", joined, re.M | re.I)
    if not match:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    ports = match.group(1).split()
    if [port.upper() for port in ports] != ["A", "VGND", "VPWR", "X"]:
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not A VGND VPWR X")
    body = joined[match.end():]
    end = re.search(rf"^\.ends\b.*$", body, re.M | re.I)
    if not end:
        raise BenchError(f".subckt {cell} is not closed")
    body = body[:end.start()]
    for tap in TAPS:
        if not re.search(rf"(?<![\w.]){tap}(?![\w])", body):
            raise BenchError(f"{cell} has no net {tap}")
    return f".subckt {name} A VGND VPWR X {' '.join(TAPS)}{body}.ends {name}\n"


KIT_PREFIX = "sky130_fd_sc_hd__"
BUFFER_NETLIST = "build/extracted/{cell}.spice"     # the clock buffer's RC netlist, from make extract
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_PORTS = {"A": "{a}", "X": "{x}", "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


def kit_chain(text, kit_cell, buffer, name):
    """Entry buffer, eight kit cells and exit buffer as one subckt with its taps as ports."""
    ports = {}
    for cell in (kit_cell, buffer):
        found = spice.subckt_ports(text, cell, BenchError)
        ports[cell] = [port.upper() for port in found]
    if sorted(ports[kit_cell]) != sorted(KIT_PORTS):
        raise BenchError(f"{kit_cell} has ports {' '.join(ports[kit_cell])}, not {' '.join(sorted(KIT_PORTS))}")
    if ports[buffer] != ["A", "VGND", "VPWR", "X"]:
        raise BenchError(f"{buffer} has ports {' '.join(ports[buffer])}, not A VGND VPWR X")
    nets = ["A"] + TAPS + ["X"]
    lines = [f".subckt {name} A VGND VPWR X {' '.join(TAPS)}", f"xbuf1 A VGND VPWR t0 {buffer}"]
    for k in range(column.SLICES):
        wired = [KIT_PORTS[port].format(a=nets[k + 1], x=nets[k + 2]) for port in ports[kit_cell]]
        lines.append(f"xcell{k + 1} {' '.join(wired)} {kit_cell}")
    lines += [f"xbuf2 t8 VGND VPWR X {buffer}", f".ends {name}", ""]
    return "\n".join(lines)


def kit_file(relative, what):
    return spice.kit_file(relative, f"kit {what}", BenchError)


def kit_area(cell):
    """SIZE of a kit cell in the kit's LEF, um2."""
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;",
                      kit_file(KIT_LEF, "LEF").read_text(), re.M | re.S)
    if not match:
        raise BenchError(f"the kit's LEF gives no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


def inverter():
    """The kit's inv_1 subckt, read from its SPICE library."""
    path = kit_file(KIT_SPICE, "SPICE library")
    match = re.search(rf"^\.subckt\s+{INVERTER}\b.*?^\.ends\b", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{path} holds no {INVERTER}")
    return match.group(0) + "\n"


def deck(dut, vdd, header=None, copies=("u", "l"), high=PERIOD / 2 - edges.RAMP, ramp=edges.RAMP, stop=STOP,
         ideal=None, step=STEP):
    """Copies of the column on one clock: bare taps (u) and taps each loaded by an inv_1 input and 1 fF (l).

    A copy c has an ideal capacitor of ideal F on t1 to t7 instead. high is the
    time that A stays high between its ramps, 4.9 ns for the 50 % clock.
    """
    if ("c" in copies) != (ideal is not None):
        raise BenchError("the copy with ideal tap capacitors, and only it, takes a capacitance")
    lines = [
        "* study bench, bare and tap-loaded columns",
        *spice.model_lines(BenchError, header),
        dut,
        inverter(),
        f"vvpwr_u vpwr_u 0 {vdd:g}",
        f"vvpwr_l vpwr_l 0 {vdd:g}",
        f"vvpwr_i vpwr_i 0 {vdd:g}",
        "vvgnd   vgnd   0 0",
        f"vclk    a      0 pulse(0 {vdd:g} 0 {ramp:g} {ramp:g} {high:g} {PERIOD:g})",
    ]
    for copy in copies:
        taps = " ".join(f"{copy}_{tap}" for tap in TAPS)
        lines += [f"x{copy} a vgnd vpwr_{copy} {copy}_x {taps} dut", f"cload_{copy} {copy}_x 0 {edges.LOAD:g}"]
    for tap in TAPS[1:-1] if "l" in copies else ():
        lines += [f"xinv_{tap} l_{tap} vgnd vgnd vpwr_i vpwr_i inv_{tap} {INVERTER}", f"ctap_{tap} l_{tap} 0 {TAP_LOAD:g}"]
    if "c" in copies:
        lines.append(f"vvpwr_c vpwr_c 0 {vdd:g}")
        lines += [f"cideal_{tap} c_{tap} 0 {ideal:g}" for tap in TAPS[1:-1]]
    if "l" in copies:
        lines += ["* a copy of one tap's load on the clock itself, whose edges fall at known times",
                  "vload_meter a load_meter 0",
                  f"xinv_meter load_meter vgnd vgnd vpwr_i vpwr_i inv_meter {INVERTER}",
                  f"ctap_meter load_meter 0 {TAP_LOAD:g}"]
    lines += ["", f".tran {STEP:g} {stop:g} 0 {step:g}"]
    for copy in copies:
        probes = ["v(a)"] + [f"v({copy}_{tap})" for tap in TAPS] + [f"v({copy}_x)"]
        lines += edges.measures(probes[1:-1], vdd, prefix=f"{copy}_", stop=stop)
    if "l" in copies:
        lines += [
            "* charge into the copy of a tap's load over the rising and the falling half of the second period",
            f".meas tran load_up integ i(vload_meter) from={START:g} to={START + PERIOD / 2:g}",
            f".meas tran load_down integ i(vload_meter) from={START + PERIOD / 2:g} to={START + PERIOD:g}",
        ]
    lines += [
        "* supply charge over the second period, and the leakage at time 0 with A low",
        f".meas tran charge integ i(vvpwr_u) from={START:g} to={START + PERIOD:g}",
        ".meas tran leakage find i(vvpwr_u) at=0",
        ".end", "",
    ]
    return "\n".join(lines)


# ============================================================================
# Figures
# ============================================================================

def own_width(topology):
    """First multiple of a site that holds the cell's chain."""
    need = chain.need(topology)
    sites = -(-round(need * 1000) // round(frame.SITE * 1000))
    return round(sites * frame.SITE, 3)


def figures(values, vdd, area, own_area, energy_ends, reference=None, hand=None):
    """The study's figures of one corner, from both copies of the column.

    energy_ends is what the two buffers and X's load take per period, in fJ.
    reference, a read Liberty and the slice's cell name, adds the second
    readings of delay and energy against that slice's own tables, and hand,
    the parts of the hand calculation in fJ, adds the energy against it.
    """
    names = TAPS
    bare = edges.figures(edges.taps(values, names, "u_"), vdd)
    loaded = edges.figures(edges.taps(values, names, "l_"), vdd) if "l_peak0" in values else None
    result = {"lost_at": bare["lost_at"]}
    per_slice = {}
    for row in bare["slices"]:
        per_slice[f"slice{row['slice']}_tplh"] = row["tplh"]
        per_slice[f"slice{row['slice']}_tphl"] = row["tphl"]
    if bare["lost_at"]:
        return {**result, **per_slice}

    edges.second_reading(values, bare, "u_")
    mean = (bare["tplh"] + bare["tphl"]) / 2
    result.update({
        "tplh": bare["tplh"],
        "tphl": bare["tphl"],
        "rise_minus_fall": bare["rise_minus_fall"],
        "pulse_change": bare["pulse_change"],
        "duty_change": 100 * bare["pulse_change"] / (PERIOD * 1e12),
        "identity_error": bare["identity_error"],
        "imbalance": bare["imbalance"],
        "worst_slice": bare["worst_slice"],
        "balanced": int(bare["imbalance"] < LIMIT),
        "balance_area": bare["imbalance"] * own_area,
        "delay_per_um2": mean / area,
    })
    if loaded is not None and not loaded["lost_at"]:
        result.update(tap_load(values, vdd, bare, loaded))

    for name in ("charge", "leakage"):
        if name not in values:
            raise BenchError(f"ngspice printed no {name}")
    supplied = -values["charge"] * vdd - values["leakage"] * vdd * PERIOD
    result["energy"] = (supplied * 1e15 - energy_ends) / column.SLICES
    if reference is not None:
        result.update(slice_check(result, bare, *reference, vdd))
    if hand is not None:
        result.update(hand_check(result, hand))
    return {**result, **per_slice}


def tap_load(values, vdd, bare, loaded):
    """The loaded copy's imbalance, and how far a slice's rise minus fall moves per fF on every tap.

    The load is read on a copy of it that the clock drives, as the charge
    taken over the clock's rising half period over VDD. The same charge must
    come back over the falling half, or a window has cut an edge. The move is
    the inner slices' mean change of rise minus fall, whose input and output
    taps are both loaded, in percent of the bare copy's mean delay. The
    loaded copy's rise minus fall and delay are the means of the same inner
    slices, as a slice of a tapped line sees them.
    """
    for name in ("load_up", "load_down"):
        if name not in values:
            raise BenchError(f"ngspice printed no {name}")
    rise, fall = values["load_up"] / vdd * 1e15, -values["load_down"] / vdd * 1e15
    if rise <= 0 or abs(rise - fall) > TAP_AGREE * rise:
        raise BenchError(f"the copy of a tap's load took {rise:.4g} fF over the clock's rise and gave back "
                         f"{fall:.4g} fF over its fall")
    inner = range(1, len(bare["slices"]) - 1)
    moves = [loaded["slices"][k]["diff"] - bare["slices"][k]["diff"] for k in inner]
    mean_delay = (bare["tplh"] + bare["tphl"]) / 2
    rows = [loaded["slices"][k] for k in inner]
    return {"imbalance_loaded": loaded["imbalance"], "tap_load": rise,
            "imbalance_per_ff": abs(sum(moves) / len(moves)) / mean_delay * 100 / rise,
            "rise_minus_fall_loaded": sum(row["diff"] for row in rows) / len(rows),
            "delay_loaded": sum(row["tplh"] + row["tphl"] for row in rows) / (2 * len(rows))}


def kit_pin_capacitance(corner, cell=INVERTER, pin="A"):
    """A kit cell's pin capacitance at a corner from the kit's Liberty, fF."""
    text = kit_file(KIT_LIBERTY.format(corner=corner), f"Liberty of {corner}").read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise BenchError(f"the kit's Liberty of {corner} holds no {cell}")
    found = re.compile(rf'pin \("{pin}"\)\s*\{{.*?[^_]capacitance\s*:\s*([\d.eE+-]+)\s*;', re.S).search(text, start)
    end = text.find("cell (", start + 1)
    if not found or (end >= 0 and found.start() > end):
        raise BenchError(f"the kit's Liberty of {corner} gives no capacitance of {cell} pin {pin}")
    return float(found.group(1)) * 1e3


# ============================================================================
# Second readings
# ============================================================================

def buffer_energy(library, buffer):
    """The entry and exit buffers per period from their Liberty, fJ, with the loads that they charge.

    The entry buffer is read at the nearest grid points to the bench's 60 ps
    input edge and to a slice's A, and the exit buffer at a slice's output edge
    and the bench's load on X. Each charges its load once per period.
    """
    tables = library["cells"][buffer]["pins"]["X"]["tables"]
    slice_a = library["cells"][buffer]["pins"]["A"]["capacitance"]
    vdd = library["vdd"]
    total = 0.0
    for slew, load in ((0.08, 0.0025), (0.04, 0.005)):
        internal = liberty.lookup(tables["rise_power"], slew, load) + liberty.lookup(tables["fall_power"], slew, load)
        total += internal * 1e3
    return total + (slice_a + edges.LOAD * 1e12) * vdd ** 2 * 1e3


def slice_check(result, bare, library, slice_cell, vdd):
    """Inner slices against the slice's own Liberty at their input edge and a slice's A as load.

    The energy is compared with the Liberty's rise and fall energy plus the
    C V^2 of the next slice's A, which a slice charges once per period.
    """
    cell = library["cells"][slice_cell]
    tables = cell["pins"]["X"]["tables"]
    load = cell["pins"]["A"]["capacitance"]
    inner = bare["slices"][1:-1]
    edge = sum((row["input_up"] + row["input_down"]) / 2 for row in inner) / len(inner) * 1e-3
    delay = sum((row["tplh"] + row["tphl"]) / 2 for row in inner) / len(inner)
    table_delay = (liberty.interpolate(tables["cell_rise"], edge, load)
                   + liberty.interpolate(tables["cell_fall"], edge, load)) / 2 * 1e3
    table_energy = (liberty.interpolate(tables["rise_power"], edge, load)
                    + liberty.interpolate(tables["fall_power"], edge, load)) * 1e3 + load * vdd ** 2 * 1e3
    return {"delay_liberty_ratio": delay / table_delay, "energy_liberty_ratio": result["energy"] / table_energy,
            "x_slope": x_slope(tables)}


def x_slope(tables, slew=SLOPE_SLEW):
    """Delay of X per fF of load over the Liberty's load range at one input transition, mean of rise and fall."""
    loads = tables["cell_rise"]["index_2"]
    low, high = loads[0], loads[-1]
    slopes = [(liberty.interpolate(tables[name], slew, high) - liberty.interpolate(tables[name], slew, low))
              / (high - low) for name in ("cell_rise", "cell_fall")]
    return sum(slopes) / 2


def hand_check(result, parts):
    """The energy against the hand calculation's C V^2 of the nodes that a slice charges."""
    total = sum(parts.values())
    if total <= 0:
        raise BenchError(f"the hand calculation gives {total:g} fJ per slice")
    shares = {f"energy_hand_{part}": value for part, value in parts.items()}
    return {**shares, "energy_hand": total, "energy_hand_ratio": result["energy"] / total}


def hand_parts(text, topology, corner, vdd):
    try:
        return energy.at_corner(text, topology, corner, vdd).parts
    except energy.EnergyError as error:
        raise BenchError(f"hand energy: {error}") from None


def lef_area(path):
    """SIZE of a LEF macro, which must be the frame."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no LEF at {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise BenchError(f"{path} gives no SIZE")
    width, height = float(match.group(1)), float(match.group(2))
    if abs(width - frame.WIDTH) > 1e-6 or abs(height - frame.HEIGHT) > 1e-6:
        raise BenchError(f"{path} gives {width} x {height} um, not the {frame.WIDTH} x {frame.HEIGHT} um frame")
    return width * height


# ============================================================================
# Run
# ============================================================================

def topology_of(name):
    try:
        topology = topologies.get(name)
    except topologies.TopologyError as error:
        raise BenchError(str(error)) from None
    if topology.kind != "slice":
        raise BenchError(f"{name} is not a delay slice")
    return topology


def under_test(name, text):
    """The dut subckt of a topology's final column, or of a kit cell's chain with its clock buffers."""
    require_resistors(text)
    if not name.startswith(KIT_PREFIX):
        return with_taps(text, topology_of(name).column, "dut")
    buffer = topologies.get(topologies.COLUMN_BUFFER).cell
    if not re.search(rf"^\.subckt\s+{buffer}\b", text, re.M | re.I):
        extracted = Path(BUFFER_NETLIST.format(cell=buffer))
        if not extracted.is_file():
            raise BenchError(f"no {buffer} in the netlist and none at {extracted}; run make extract")
        require_resistors(extracted.read_text())
        text += "\n" + extracted.read_text()
    return text + "\n" + kit_chain(text, name, buffer, "dut")


def measure(name, netlist, vdd, corner, out, header=None, lib=None, stop=STOP, loaded=True):
    """A topology's final column, or a chain of eight kit cells between two clock buffers.

    loaded adds the tap-loaded copy at the corners that read it.
    """
    kit = name.startswith(KIT_PREFIX)
    topology = None if kit else topology_of(name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")
    text = netlist.read_text()
    dut = under_test(name, text)
    buffer = topologies.column_buffer(topology).cell if topology else topologies.get(topologies.COLUMN_BUFFER).cell
    if lib is None or not Path(lib).is_file():
        raise BenchError(f"no Liberty at {lib}")
    library = liberty.read(Path(lib).read_text())
    library["vdd"] = vdd
    hand = None if kit else hand_parts(text, topology, corner, vdd)
    copies = ("u", "l") if loaded and corner in LOADED else ("u",)
    values = spice.read_measurements(spice.run(out, deck(dut, vdd, header, copies, stop=stop), BenchError), BenchError)
    if kit:
        area = own_area = kit_area(name)
    else:
        area = lef_area(Path("views/lef") / f"{topology.cell}.lef")
        own_area = own_width(topology) * frame.HEIGHT
    try:
        result = figures(values, vdd, area, own_area, buffer_energy(library, buffer),
                         None if kit else (library, topology.cell), hand)
    except edges.EdgeError as error:
        raise BenchError(str(error)) from None
    if "tap_load" in result:
        result["tap_load_ratio"] = result["tap_load"] / (kit_pin_capacitance(corner) + TAP_LOAD * 1e15)
    return result


def slices_over(result, limit=LIMIT):
    """Slices whose own |tplh - tphl| over their mean delay reaches the limit, in %."""
    over = []
    for k in range(1, column.SLICES + 1):
        tplh, tphl = result[f"slice{k}_tplh"], result[f"slice{k}_tphl"]
        if abs(tplh - tphl) / ((tplh + tphl) / 2) * 100 >= limit:
            over.append(k)
    return over


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python -m uprise.study.bench")
    parser.add_argument("topology", help="a slice of the table, such as std_1, or a kit cell by full name")
    parser.add_argument("--netlist", default=environment.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=environment.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=environment.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=environment.get("SIGNOFF_CORNER"))
    parser.add_argument("--out", default=environment.get("SIGNOFF_DIR"))
    parser.add_argument("--stop", type=float, default=STOP,
                        help="end of the simulation, s, for a chain slower than any column")
    parser.add_argument("--check-slices", action="store_true",
                        help=f"exit 1 and name the slices that reach {LIMIT:g} % imbalance, on the bare copy alone")
    args = parser.parse_args(argv)
    for name in ("netlist", "vdd", "corner", "out"):
        if getattr(args, name) is None:
            parser.error(f"--{name} is needed where signoff does not set it")
    if args.stop < STOP:
        parser.error(f"--stop must be at least the bench's own {STOP:g} s")
    if args.corner not in spice.CORNERS:
        parser.error(f"unknown corner {args.corner}; the corners are {', '.join(spice.CORNERS)}")

    lib = Path("views/lib") / f"uprise__{args.corner}.lib"
    try:
        result = measure(args.topology, args.netlist, float(args.vdd), args.corner, args.out, args.header, lib,
                         args.stop, loaded=not args.check_slices)
    except (BenchError, liberty.LibertyError) as error:
        raise SystemExit(f"bench: {error}") from None
    Path(args.out, "bench.json").write_text(json.dumps(edges.rounded(result), indent=2) + "\n")
    spice.print_figures(result)
    if args.check_slices:
        if result["lost_at"]:
            raise SystemExit(f"bench: the pulse is lost at tap {result['lost_at']}, so no slice can be judged")
        over = slices_over(result)
        if over:
            raise SystemExit(f"slices at or over {LIMIT:g} %: {' '.join(str(k) for k in over)}")
        print(f"every slice under {LIMIT:g} %")


if __name__ == "__main__":
    main()
