# ----------------------------------------------------------------------------
# energy.py : hand calculation of a slice's energy per period
# ----------------------------------------------------------------------------
import argparse
import ast
import math
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

from uprise import spice, topologies
from uprise.layout import column


class EnergyError(RuntimeError):
    pass


# ============================================================================
# Kit models
# ============================================================================

EPSILON_0 = 8.854e-12      # F/m
SCALE     = 1e-6           # the library's .option scale=1.0u, so sizes are in microns
RAILS     = ("VGND", "VPWR")

# Read from the .model card of the device's bin, in the file of the .lib
# section that defines its subckt (continuous/models_fet.spice for the 01v8
# devices). The globals in their expressions come from the same section:
# sw_nsd_pw_cj, sw_psd_nw_cj, sw_tox_lv_corner, sw_polycd and sw_activecd from
# continuous/parameters_fet_PROCESS.spice, the sw_func_* ratios and the zero
# Monte Carlo offsets from continuous/models_global.spice.
GATE        = ("epsrox", "toxe", "dlc", "dwc", "xl", "xw")
OVERLAP     = ("cgso", "cgdo", "cgbo", "cgsl", "cgdl", "cf")
JUNCTION    = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs")
TEMPERATURE = ("tempmod", "tnom", "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg")
BINNING     = ("lmin", "lmax", "wmin", "wmax", "permod")

# BSIM4 takes each drain junction value from the source one when the card
# gives none, and the kit's 01v8 cards give none.
DRAIN = {"cjd": "cjs", "mjd": "mjs", "pbd": "pbs", "cjswd": "cjsws", "mjswd": "mjsws",
         "pbswd": "pbsws", "cjswgd": "cjswgs", "mjswgd": "mjswgs", "pbswgd": "pbswgs"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# The corner sections switch Monte Carlo off (MC_PR_SWITCH = MC_MM_SWITCH = 0),
# so every random term is multiplied by zero and is taken at its mean.
FUNCTIONS = {
    "agauss": lambda mean, *rest: mean,
    "gauss": lambda mean, *rest: mean,
    "exp": math.exp,
    "sqrt": math.sqrt,
    "min": min,
    "max": max,
    "abs": abs,
}

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5u, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip(), re.I)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def joined(text):
    """Comment lines and ; or $ comments dropped, then continuation lines joined, as ngspice reads them."""
    text = re.sub(r"^\s*\*.*\n?", "", text, flags=re.M)
    text = re.sub(r"\s[;$].*$", "", text, flags=re.M)
    return re.sub(r"\n\s*\+", " ", text)


def assignments(text):
    """name = value pairs of a .param or .model statement, each value running to the next name =."""
    parts = re.split(r"(?:^|\s)([A-Za-z_][\w.]*)\s*=(?!=)\s*", text)
    return {name.lower(): value.strip() for name, value in zip(parts[1::2], parts[2::2])}


class Parameters:
    """Global .param values of a library section, evaluated when asked for."""

    def __init__(self, where):
        self.text = {}
        self.values = {}
        self.where = where

    def add(self, statement):
        self.text.update(assignments(statement))

    def value(self, name, stack=()):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.text:
            raise EnergyError(f"{self.where} defines no parameter {name}")
        if name in stack:
            raise EnergyError(f"parameter {name} of {self.where} refers to itself")
        self.values[name] = self.evaluate(self.text[name], stack + (name,))
        return self.values[name]

    def evaluate(self, text, stack=()):
        expression = text.strip().replace("'", "").replace('"', "")
        expression = expression.replace("{", "(").replace("}", ")").replace("^", "**")
        expression = re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[tgkmunpf])(?!\w)",
                            lambda match: repr(spice_number(match.group(0))), expression, flags=re.I)
        try:
            tree = ast.parse(expression, mode="eval")
        except SyntaxError:
            raise EnergyError(f"cannot read expression {text!r} in {self.where}") from None
        return self.node(tree.body, text, stack)

    def node(self, node, text, stack):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id, stack)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.node(node.operand, text, stack)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = self.node(node.left, text, stack), self.node(node.right, text, stack)
            try:
                return OPERATORS[type(node.op)](left, right)
            except (ZeroDivisionError, OverflowError):
                raise EnergyError(f"cannot evaluate {text!r} in {self.where}") from None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return FUNCTIONS[node.func.id.lower()](*(self.node(argument, text, stack) for argument in node.args))
        raise EnergyError(f"cannot evaluate {text!r} in {self.where}")


@dataclass
class Kit:
    """The .lib section of one process: its global parameters and the text of every file that it includes."""
    process: str
    parameters: Parameters
    files: dict


def top_level(text):
    """Statements of a model file outside its .subckt blocks."""
    return re.sub(r"^\.subckt\b.*?^\.ends\b[^\n]*", "", text, flags=re.M | re.S | re.I)


def kit(process, root=None):
    """The combined library's .lib section of a process and the files that it includes."""
    base = spice.kit_file(spice.COMBINED, "model library", EnergyError, root).parent
    parameters = Parameters(f"the .lib {process} section of {Path(spice.COMBINED).name}")
    files = {}
    for line in spice.section(process, EnergyError, root):
        if line.lower().startswith(".param"):
            parameters.add(line[len(".param"):])
            continue
        path = Path(line.split(None, 1)[1])
        name = str(path.relative_to(base))
        files[name] = joined(path.read_text(errors="replace"))
        for statement in re.findall(r"^\.param\b(.*)$", top_level(files[name]), re.M | re.I):
            parameters.add(statement)
    return Kit(process, parameters, files)


@dataclass
class Model:
    """Capacitance parameters of one bin of a kit device, SI units."""
    device: str
    card: str
    source: str
    values: dict

    def __getitem__(self, name):
        return self.values[name]


def model(kit, device, length, width):
    """The bin of a device's subckt that holds L and W, lmin <= L < lmax and wmin <= W < wmax."""
    for name, text in kit.files.items():
        subckt = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
        if subckt:
            break
    else:
        raise EnergyError(f"no file of the .lib {kit.process} section defines {device}")
    element = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", subckt.group(0), re.M | re.I)
    if not element:
        raise EnergyError(f"the subckt {device} in {name} holds no MOSFET")
    base = element.group(1)

    # A size on the grid is raised by a part in 10^9, so that 0.42 um, which
    # is 4.1999999999999995e-07 m in floating point, lands in the bin from 0.42 um.
    length_m, width_m = length * SCALE * (1 + 1e-9), width * SCALE * (1 + 1e-9)
    found = []
    for card, body in re.findall(rf"^\.model\s+({re.escape(base)}(?:\.\d+)?)\s+[np]mos\b(.*)$", text, re.M | re.I):
        pairs = assignments(body)
        try:
            limits = [spice_number(pairs[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            raise EnergyError(f"{card} in {name} gives no readable bin limits") from None
        if limits[0] <= length_m < limits[1] and limits[2] <= width_m < limits[3]:
            found.append((card, pairs))
    if len(found) != 1:
        raise EnergyError(f"{len(found)} bins of {base} in {name} hold L {length:g} um and W {width:g} um, not one")
    card, pairs = found[0]

    values = {}
    for key in GATE + OVERLAP + JUNCTION + TEMPERATURE + BINNING:
        if key not in pairs:
            raise EnergyError(f"{card} in {name} gives no {key}")
        values[key] = kit.parameters.evaluate(pairs[key])
    if values["tempmod"] != 0:
        raise EnergyError(f"{card} in {name} has tempmod {values['tempmod']:g}, and the junctions follow tempmod 0")
    for key, fallback in DRAIN.items():
        values[key] = kit.parameters.evaluate(pairs[key]) if key in pairs else values[fallback]
    values["dwj"] = kit.parameters.evaluate(pairs["dwj"]) if "dwj" in pairs else values["dwc"]
    return Model(device, card, name, values)


# ============================================================================
# Netlist
# ============================================================================

@dataclass
class Device:
    name: str
    nets: tuple             # drain, gate, source, body
    cell: str
    w: float                # um
    l: float
    ad: float               # um2
    as_: float
    pd: float               # um
    ps: float


SIZES = ("w", "l", "ad", "as", "pd", "ps")


def base(net):
    """signoff extract splits a net of an RC netlist into NET__* pieces."""
    return re.sub(r"__.*$", "", net)


def read_netlist(text, cell):
    """Capacitors and MOSFETs of a flat extracted subckt; any other line fails."""
    text = joined(text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise EnergyError(f"the netlist holds no closed .subckt {cell}")
    capacitors, devices = [], []
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields:
            continue
        kind = fields[0][0].upper()
        try:
            if kind in "CR":
                if len(fields) != 4:
                    raise ValueError(line)
                value = spice_number(fields[3])
                if kind == "C":
                    capacitors.append((base(fields[1]), base(fields[2]), value))
            elif kind == "X":
                devices.append(read_device(fields))
            else:
                raise ValueError(line)
        except ValueError:
            raise EnergyError(f"cannot read netlist line {line.strip()!r}") from None
    return capacitors, devices


def read_device(fields):
    if len(fields) < 6 or any("=" in field for field in fields[1:6]):
        raise ValueError(fields)
    cell = fields[5]
    if not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", cell):
        raise EnergyError(f"{fields[0]} is an instance of {cell}, and the calculation needs a flat netlist "
                          "of kit MOSFETs")
    sizes = {}
    for pair in fields[6:]:
        key, equals, value = pair.partition("=")
        if not equals:
            raise ValueError(pair)
        sizes[key.lower()] = spice_number(value)
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise EnergyError(f"device {fields[0]} gives no {' '.join(missing)}")
    for key in ("nf", "m", "mult"):
        if sizes.get(key, 1) != 1:
            raise EnergyError(f"device {fields[0]} has {key}={sizes[key]:g}, and only single devices are taken")
    return Device(fields[0], tuple(base(net) for net in fields[1:5]), cell, sizes["w"], sizes["l"],
                  sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"])


# ============================================================================
# Node capacitance
# ============================================================================

PARTS = ("wiring", "gate", "overlap", "junction")


def mean_junction(zero_bias, grading, potential, swing):
    """Charge over swing of a junction whose reverse bias runs from 0 to swing, per unit of size."""
    if grading == 1:
        return zero_bias * potential * math.log(1 + swing / potential) / swing
    return zero_bias * potential * ((1 + swing / potential) ** (1 - grading) - 1) / ((1 - grading) * swing)


def junction(model, area, perimeter, width, side, vdd, temp):
    """Area, sidewall and gate-edge junction of one diffusion, BSIM4 tempmod 0, F.

    With permod 1 the perimeter holds the gate edge, which the sidewall term
    leaves to the gate-edge one.
    """
    names = {"s": ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs"),
             "d": ("cjd", "mjd", "pbd", "cjswd", "mjswd", "pbswd", "cjswgd", "mjswgd", "pbswgd")}[side]
    cj, mj, pb, cjsw, mjsw, pbsw, cjswg, mjswg, pbswg = (model[name] for name in names)
    rise = temp - model["tnom"]
    gate_edge = width * SCALE + model["xw"] - 2 * model["dwj"]
    sidewall = max(perimeter * SCALE - (gate_edge if model["permod"] else 0.0), 0.0)
    total = 0.0
    for zero_bias, grading, potential, coefficients, size in (
            (cj, mj, pb, ("tcj", "tpb"), area * SCALE ** 2),
            (cjsw, mjsw, pbsw, ("tcjsw", "tpbsw"), sidewall),
            (cjswg, mjswg, pbswg, ("tcjswg", "tpbswg"), gate_edge)):
        zero_bias *= 1 + model[coefficients[0]] * rise
        potential -= model[coefficients[1]] * rise
        total += size * mean_junction(zero_bias, grading, potential, vdd)
    return total


def node_capacitance(capacitors, devices, models, nets, vdd, temp):
    """Capacitance of every switching net, split into PARTS, F.

    A capacitance between two switching nets is counted on both, as if to
    ground on each, because the nodes of a chain switch one after the other.
    """
    table = {net: dict.fromkeys(PARTS, 0.0) for net in nets}

    def between(first, second, value, part):
        if first == second:
            return
        for net in (first, second):
            if net in table:
                table[net][part] += value

    for first, second, value in capacitors:
        between(first, second, value, "wiring")

    for device in devices:
        drain, gate, source, body = device.nets
        card = models[(device.cell, device.l, device.w)]
        oxide = card["epsrox"] * EPSILON_0 / card["toxe"]
        length = device.l * SCALE + card["xl"] - 2 * card["dlc"]
        width = device.w * SCALE + card["xw"] - 2 * card["dwc"]
        if gate in table and gate != body:
            table[gate]["gate"] += width * length * oxide
        between(gate, drain, (card["cgdo"] + card["cgdl"] + card["cf"]) * width, "overlap")
        between(gate, source, (card["cgso"] + card["cgsl"] + card["cf"]) * width, "overlap")
        between(gate, body, card["cgbo"] * length, "overlap")
        for net, side, area, perimeter in ((drain, "d", device.ad, device.pd), (source, "s", device.as_, device.ps)):
            if net not in table or net == body:
                continue
            if body not in RAILS:
                raise EnergyError(f"device {device.name} has its body on {body}, not on a rail")
            table[net]["junction"] += junction(card, area, perimeter, device.w, side, vdd, temp)
    return table


@dataclass
class Hand:
    """Energy per slice per period by part, fJ, and the capacitance of every node, F."""
    parts: dict
    nodes: dict
    cards: dict

    @property
    def total(self):
        return sum(self.parts.values())


def figure(capacitors, devices, kit_models, nets, vdd, temp, count=1):
    """C V^2 of the switching nets over count slices."""
    cards = {}
    for device in devices:
        key = (device.cell, device.l, device.w)
        if key not in cards:
            cards[key] = model(kit_models, device.cell, device.l, device.w)
    nodes = node_capacitance(capacitors, devices, cards, nets, vdd, temp)
    parts = {part: sum(node[part] for node in nodes.values()) * vdd ** 2 / count * 1e15 for part in PARTS}
    return Hand(parts, nodes, cards)


# ============================================================================
# Slices of a column
# ============================================================================

def slice_nets(topology):
    """Inner nodes of the eight slices and the taps t1 to t8 that they drive.

    signoff extract names node nJ of the column's slice instance xK xxK_nJ.
    """
    nets = []
    for instance, cell in column.positions(topology):
        if cell == topology.cell:
            nets += [f"x{instance}_n{node}" for node in range(1, len(topology.stages))]
    return nets + [f"t{k}" for k in range(1, column.SLICES + 1)]


def column_energy(text, topology, kit_models, vdd, temp):
    """Energy per slice of a column's RC netlist: every node that the slices charge, times VDD^2, over eight.

    The bench's energy holds more than this figure. The short-circuit charge
    while both devices of a stage conduct, and the further charge through the
    overlaps when a stage's output moves before its input has settled, are not
    counted. The gate charge of the models over a swing is less than W L Cox,
    so the gate part stands above the models. The middle nodes of stacked
    devices, which hardly move, are left out, and the bench removes the buffers
    with their Liberty energy at the nearest grid points.
    """
    capacitors, devices = read_netlist(text, topology.column)
    nets = slice_nets(topology)
    present = {net for first, second, _ in capacitors for net in (first, second)}
    present |= {net for device in devices for net in device.nets}
    missing = [net for net in nets if net not in present]
    if missing:
        raise EnergyError(f"the netlist of {topology.column} has no net {' '.join(missing)}")
    return figure(capacitors, devices, kit_models, nets, vdd, temp, column.SLICES)


def at_corner(text, topology, corner, vdd=None, root=None):
    """The column's hand figure with the models of the corner's process at its temperature."""
    if corner not in spice.CORNERS:
        raise EnergyError(f"unknown corner {corner}; the corners are {', '.join(spice.CORNERS)}")
    process, temp, corner_vdd = spice.CORNERS[corner]
    return column_energy(text, topology, kit(process, root), corner_vdd if vdd is None else vdd, temp)


# ============================================================================
# Run
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.energy")
    parser.add_argument("topology", help="a slice of the table, such as std_1")
    parser.add_argument("--netlist",
                        help="the column's RC netlist, build/extracted/uprise_col8_TOPOLOGY.spice if not given")
    parser.add_argument("--corner", default="tt_025C_1v80")
    args = parser.parse_args(argv)

    try:
        topology = topologies.get(args.topology)
        if topology.kind != "slice":
            raise EnergyError(f"{args.topology} is not a delay slice")
        netlist = Path(args.netlist or f"build/extracted/{topology.column}.spice")
        if not netlist.is_file():
            raise EnergyError(f"no netlist at {netlist}")
        result = at_corner(netlist.read_text(), topology, args.corner)
    except (EnergyError, topologies.TopologyError) as error:
        raise SystemExit(f"energy: {error}") from None

    for (cell, length, width), card in sorted(result.cards.items()):
        print(f"{cell} L {length:g} W {width:g}: {card.card} in {card.source}")
    print(f"{'node':<12}" + "".join(f"{part:>10}" for part in PARTS) + f"{'total':>10}  (fF)")
    for net, parts in result.nodes.items():
        print(f"{net:<12}" + "".join(f"{parts[part] * 1e15:>10.3f}" for part in PARTS)
              + f"{sum(parts.values()) * 1e15:>10.3f}")
    spice.print_figures({**{f"energy_hand_{part}": value for part, value in result.parts.items()},
                         "energy_hand": result.total})


if __name__ == "__main__":
    main()
