# ----------------------------------------------------------------------------
# decap.py : decap and leakage bench of the end cap
# ----------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

from uprise import spice, topologies


class DecapError(RuntimeError):
    pass


# ============================================================================
# Hand calculation
# ============================================================================

EPSILON_OX = 3.9 * 8.854e-12            # F/m

# Electrical oxide thickness (toxe) of the kit's models; each flavour has the
# same oxide as its plain device
TOXE = {"nfet_01v8": 4.148e-9, "pfet_01v8": 4.23e-9, "nfet_01v8_lvt": 4.148e-9, "pfet_01v8_hvt": 4.23e-9}


def hand_ff(topology):
    """Gate area times the oxide capacitance per area, both rows held in inversion."""
    decap = topology.decap
    total = 0.0
    for device, width in ((topology.nfet, decap.wn), (topology.pfet, decap.wp)):
        if device not in TOXE:
            raise DecapError(f"no oxide thickness for {device}")
        area = decap.gates * decap.l * width * 1e-12
        total += area * EPSILON_OX / TOXE[device]
    return total * 1e15


# ============================================================================
# Bench
# ============================================================================

FREQUENCY = 1e6
TYPICAL_VDD = 1.8

# The end cap has no path between the rails in the kit's models, so its supply
# current sits at the simulator's floor. abstol is taken far under the default
# 1 pA to keep that floor below the leakage limit.
ABSTOL = 1e-18


def deck(netlist, cell, vdd, header=None):
    return "\n".join([
        f"* decap and leakage of {cell}",
        f".include {Path(netlist).resolve()}",
        *spice.model_lines(DecapError, header),
        f".options abstol={ABSTOL:g}",
        "",
        f"vvpwr vpwr 0 dc {vdd:g} ac 1",
        "vvgnd vgnd 0 0",
        f"xdut  vgnd vpwr {cell}",
        "",
        ".control",
        "op",
        "let leakage = -i(vvpwr)",
        "print leakage",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let capacitance = imag(-i(vvpwr)) / (2 * pi * {FREQUENCY:g})",
        "print capacitance",
        ".endc",
        ".end",
        "",
    ])


def read(text):
    return spice.printed(text, ("leakage", "capacitance"), DecapError)


def figures(values, vdd, hand):
    """Decap in fF against the hand figure, and the leakage power in pW.

    The leakage is taken as the size of the supply current, because at the
    floor the simulator gives it either sign.
    """
    if values["capacitance"] <= 0:
        raise DecapError(f"the supply sees {values['capacitance']:g} F, which is not a capacitance")
    decap = values["capacitance"] * 1e15
    return {
        "decap_ff": decap,
        "decap_hand_ff": hand,
        "decap_ratio": decap / hand,
        "leakage_pw": abs(values["leakage"]) * vdd * 1e12,
    }


def measure(netlist, cell, vdd, out, header=None):
    if not Path(netlist).is_file():
        raise DecapError(f"no netlist at {netlist}")
    if header is not None and not Path(header).is_file():
        raise DecapError(f"no header at {header}")
    topology = next((t for t in topologies.built() if t.cell == cell and t.kind == "endcap"), None)
    if topology is None:
        raise DecapError(f"{cell} is not an end cap of the library")
    text = spice.run(out, deck(netlist, cell, vdd, header), DecapError)
    return figures(read(text), vdd, hand_ff(topology))


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python -m uprise.study.decap")
    parser.add_argument("--netlist", default=environment.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=environment.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=environment.get("SIGNOFF_VDD"))
    parser.add_argument("--out", default=environment.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", default=topologies.get(topologies.COLUMN_END).cell)
    args = parser.parse_args(argv)
    for name in ("netlist", "vdd", "out"):
        if getattr(args, name) is None:
            parser.error(f"--{name} is needed where signoff does not set it")
    if args.header is None and float(args.vdd) != TYPICAL_VDD:
        parser.error(f"without --header the bench runs the typical models at {TYPICAL_VDD} V")

    try:
        result = measure(args.netlist, args.cell, float(args.vdd), args.out, args.header)
    except DecapError as error:
        raise SystemExit(f"decap: {error}") from None
    spice.print_figures(result)


if __name__ == "__main__":
    main()
