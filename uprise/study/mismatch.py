# ----------------------------------------------------------------------------
# mismatch.py : one mismatch sample of a final column
# ----------------------------------------------------------------------------
import argparse
import json
import os
from pathlib import Path

from uprise import spice
from uprise.study import bench, edges

OUTPUT = "mismatch.json"
FULL   = 50             # samples of each column in a full run

# The study bench holds its step to 5 ps. In a one-off run of one stk_1
# sample a 20 ps limit moved no slice's rise minus fall by more than 0.13 ps,
# under 1 % of the spread that a sample measures, and ran three times faster.
STEP = 20e-12


def sample(netlist, name, vdd, header, out):
    """The bare copy of a final column or kit chain over two periods, under the header's draw."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise bench.BenchError(f"no netlist at {netlist}")
    dut = bench.under_test(name, netlist.read_text())
    deck = bench.deck(dut, vdd, header, ("u",), step=STEP)
    values = spice.read_measurements(spice.run(out, deck, bench.BenchError), bench.BenchError)
    try:
        found = edges.figures(edges.taps(values, bench.TAPS, "u_"), vdd)
    except edges.EdgeError as error:
        raise bench.BenchError(str(error)) from None
    if found["lost_at"]:
        raise bench.BenchError(f"the pulse is lost at tap {found['lost_at']}")
    return {"diffs": [row["diff"] for row in found["slices"]], "tplh": found["tplh"], "tphl": found["tphl"],
            "pulse_change": found["pulse_change"], "identity_error": found["identity_error"]}


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python -m uprise.study.mismatch")
    parser.add_argument("topology", help="a slice of the table, such as std_1, or a kit cell by full name")
    parser.add_argument("--netlist", default=environment.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=environment.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=environment.get("SIGNOFF_VDD"))
    parser.add_argument("--seed", default=environment.get("SIGNOFF_SEED"))
    parser.add_argument("--out", default=environment.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "vdd", "seed", "out"):
        if getattr(args, name) is None:
            parser.error(f"--{name} is needed where signoff does not set it")

    try:
        result = sample(args.netlist, args.topology, float(args.vdd), args.header, args.out)
    except bench.BenchError as error:
        raise SystemExit(f"mismatch: {error}") from None
    result["seed"] = int(args.seed)
    Path(args.out, OUTPUT).write_text(json.dumps(edges.rounded(result), indent=2) + "\n")
    print(f"rise_minus_fall = {result['tplh'] - result['tphl']:.4f}")
    print(f"pulse_change = {result['pulse_change']:.4f}")


if __name__ == "__main__":
    main()
