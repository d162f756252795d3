# ----------------------------------------------------------------------------
# pincap.py : capacitance of a cell's A pin, by charge
# ----------------------------------------------------------------------------
import argparse
import re
from pathlib import Path

from uprise import spice, topologies
from uprise.study import decap


class PinError(RuntimeError):
    pass


# ============================================================================
# Bench
# ============================================================================

RAMP    = 100e-12
SETTLE  = 2e-9          # each edge, before the next one starts
STEP    = 1e-12
EDGES   = (1e-9, 1e-9 + SETTLE)
STOP    = EDGES[1] + SETTLE
LOAD    = 5e-15
PORTS   = ("A", "VGND", "VPWR", "X")
LIMITS  = (0.8, 1.25)   # measured over hand figure
AGREE   = 0.02          # rising against falling charge


def deck(netlist, cell, vdd, header=None):
    """A ramps up and back down; the charge that its source gives over each edge, over VDD, is the pin's load."""
    rise, fall = EDGES
    wave = f"pwl(0 0 {rise:g} 0 {rise + RAMP:g} {vdd:g} {fall:g} {vdd:g} {fall + RAMP:g} 0)"
    return "\n".join([
        f"* A pin capacitance of {cell}",
        f".include {Path(netlist).resolve()}",
        *spice.model_lines(PinError, header),
        "",
        f"vvpwr vpwr 0 {vdd:g}",
        "vvgnd vgnd 0 0",
        f"va    a    0 {wave}",
        f"xdut  a vgnd vpwr x {cell}",
        f"cload x    0 {LOAD:g}",
        "",
        f".tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f".meas tran charge_rise integ i(va) from={rise:g} to={fall:g}",
        f".meas tran charge_fall integ i(va) from={fall:g} to={STOP:g}",
        ".end",
        "",
    ])


def figures(values, vdd, hand):
    """Capacitance in fF; the source gives charge on the rise of A and takes it back on the fall.

    A cell starts and ends each edge in a rest state, so both edges move about
    the same charge. They differ by the charge left on the middle node of a
    stack that is off, which is about 1 % in stk_1, so they must agree within 2 %.
    """
    for name in ("charge_rise", "charge_fall"):
        if name not in values:
            raise PinError(f"ngspice printed no {name}")
    rise = -values["charge_rise"] / vdd * 1e15
    fall = values["charge_fall"] / vdd * 1e15
    for edge, value in (("rising", rise), ("falling", fall)):
        if value <= 0:
            raise PinError(f"A takes {value:.3f} fF on its {edge} edge, which is not a load")
    if abs(rise - fall) > AGREE * max(rise, fall):
        raise PinError(f"A takes {rise:.3f} fF rising but gives back {fall:.3f} fF falling")
    mean = (rise + fall) / 2
    return {"cap_ff": mean, "hand_ff": hand, "ratio": mean / hand}


# ============================================================================
# Hand calculation
# ============================================================================

def gate_ff(topology):
    """Oxide capacitance of every gate that A drives: stage 1's devices."""
    stage = topology.stages[0]
    total = 0.0
    for device, width in ((topology.nfet, stage.wn), (topology.pfet, stage.wp)):
        if device not in decap.TOXE:
            raise PinError(f"no oxide thickness for {device}")
        area = width * stage.l * stage.stack * stage.fingers * 1e-12
        total += area * decap.EPSILON_OX / decap.TOXE[device]
    return total * 1e15


def wiring_ff(text):
    """Every extracted capacitor with one end on a piece of net A, all counted as if to ground."""
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise PinError(f"cannot read capacitor line {line!r}")
        nets = [re.sub(r"__.*$", "", net) for net in fields[1:3]]
        if nets.count("A") != 1:
            continue
        try:
            total += float(fields[3])
        except ValueError:
            raise PinError(f"cannot read capacitor value in {line!r}") from None
    return total * 1e15


def check(result):
    low, high = LIMITS
    if not low <= result["ratio"] <= high:
        raise PinError(f"A measures {result['cap_ff']:.3f} fF against {result['hand_ff']:.3f} fF by hand, "
                       f"a ratio of {result['ratio']:.2f} outside {low} to {high}")
    return result


# ============================================================================
# Run
# ============================================================================

def topology_of(cell):
    for topology in topologies.built():
        if topology.cell == cell and topology.kind != "endcap":
            return topology
    raise PinError(f"{cell} is not a library cell with an A pin")


def subckt_ports(text, cell):
    ports = [port.upper() for port in spice.subckt_ports(text, cell, PinError)]
    if ports != list(PORTS):
        raise PinError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")


def measure(netlist, cell, out, vdd=1.8, header=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PinError(f"no netlist at {netlist}")
    if header is not None and not Path(header).is_file():
        raise PinError(f"no header at {header}")
    text = netlist.read_text()
    subckt_ports(text, cell)
    hand = gate_ff(topology_of(cell)) + wiring_ff(text)
    values = spice.read_measurements(spice.run(out, deck(netlist, cell, vdd, header), PinError), PinError)
    return check(figures(values, vdd, hand))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.pincap")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--header")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    if bool(args.header) != (args.vdd is not None):
        parser.error("--header and --vdd go together; without them the typical corner runs at 1.8 V")

    try:
        result = measure(args.netlist, args.cell, args.out, args.vdd or 1.8, args.header)
    except PinError as error:
        raise SystemExit(f"pincap: {error}") from None
    spice.print_figures(result)


if __name__ == "__main__":
    main()
