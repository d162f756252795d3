# ----------------------------------------------------------------------------
# flavours.py : b - a per fF of each device mix
# ----------------------------------------------------------------------------
import argparse
import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from uprise import liberty, spice, topologies
from uprise.layout import column
from uprise.study import bench, edges


class FlavourError(RuntimeError):
    pass


# ============================================================================
# Device mixes
# ============================================================================

TRIMMED = 0.01          # a stage's pfet may differ from stage 1's by a trim this large

@dataclass(frozen=True)
class Mix:
    name: str
    nfet: str
    pfet: str
    wn: float
    wp: float
    ln: float = 0.15
    lp: float = 0.15
    topology: str = None        # the library slice drawn with this mix


def drawn(name, topology):
    """The mix of a library slice, from its first stage."""
    row = topologies.get(topology)
    stage = row.stages[0]
    if any((s.wn, s.l, s.stack, s.fingers, s.caps) != (stage.wn, stage.l, 1, 1, 0)
           or abs(s.wp / stage.wp - 1) > TRIMMED for s in row.stages):
        raise FlavourError(f"{row.cell} is not a chain of four like inverters")
    return Mix(name, row.nfet, row.pfet, stage.wn, stage.wp, stage.l, stage.l, topology)


# pfet_01v8_lvt has no model under L = 0.35 um, so the probe's pull-ups are
# 0.35 um long. Their width gives the std_1 pull-up's VDD/Idsat at tt (11121
# ohm at 1 x 0.35 um against 9838 ohm at 1 x 0.15 um, times 1.22 um).
PROBE = Mix("plvt", "nfet_01v8", "pfet_01v8_lvt", 0.42, 1.38, lp=0.35)


def mixes():
    return [drawn("std", "std_1"), drawn("hvt", "hvt_1"), drawn("lvt", "lvt_1"), PROBE]


# ============================================================================
# Benches
# ============================================================================

IDEAL    = 2e-15        # F on each of t1 to t7 in the c copy
INNER    = slice(1, column.SLICES - 1)  # slices 2 to 7, both of whose taps are loaded
JUNCTION = 0.29         # um of diffusion beyond the gate, as in the library's schematics
SETTLE   = 30           # passes of a slice's own output edge back to its input
AGREE    = (0.7, 1.4)   # measured b - a over the Liberty's, which a factor of 2 or a swapped sense leaves

# The readings are held together at ss only, where b - a is several ps/fF.
# At tt it is a few tenths, near the scatter between a ramp into a lumped
# load and a column, so there the Liberty's figure is printed beside it.
JUDGED   = "ss_100C_1v60"


def device(name, drain, gate, source, kind, width, length):
    area, perimeter = f"{width * JUNCTION:g}", f"{2 * (width + JUNCTION):g}"
    return (f"x{name} {drain} {gate} {source} {source} sky130_fd_pr__{kind} w={width:g} l={length:g} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def schematic_column(mix):
    """Eight slices of four inverters between a driving and a loading slice, with no wiring."""
    lines = [f"* {mix.name}: {mix.nfet} {mix.wn:g}/{mix.ln:g} under {mix.pfet} {mix.wp:g}/{mix.lp:g}",
             ".subckt inverter a y vgnd vpwr",
             device("n", "y", "a", "vgnd", mix.nfet, mix.wn, mix.ln),
             device("p", "y", "a", "vpwr", mix.pfet, mix.wp, mix.lp),
             ".ends inverter",
             ".subckt chain a vgnd vpwr x",
             "x1 a n1 vgnd vpwr inverter", "x2 n1 n2 vgnd vpwr inverter",
             "x3 n2 n3 vgnd vpwr inverter", "x4 n3 x vgnd vpwr inverter",
             ".ends chain",
             f".subckt dut A VGND VPWR X {' '.join(bench.TAPS)}",
             "xbuf1 A VGND VPWR t0 chain"]
    lines += [f"x{k} t{k - 1} VGND VPWR t{k} chain" for k in range(1, column.SLICES + 1)]
    lines += ["xbuf2 t8 VGND VPWR X chain", ".ends dut", ""]
    return "\n".join(lines)


def extracted_column(mix, folder):
    path = Path(folder) / f"{topologies.get(mix.topology).column}.spice"
    if not path.is_file():
        raise FlavourError(f"no netlist at {path}; run make extract")
    text = path.read_text()
    bench.require_resistors(text)
    return bench.with_taps(text, topologies.get(mix.topology).column, "dut")


def simulate(dut, corner, copies, out):
    vdd = spice.CORNERS[corner][2]
    header = spice.header_file(out, corner, FlavourError)
    text = bench.deck(dut, vdd, header, copies, ideal=IDEAL if "c" in copies else None)
    return spice.read_measurements(spice.run(out, text, FlavourError), FlavourError), vdd


# ============================================================================
# Figures
# ============================================================================

def inner_mean(figures):
    rows = figures["slices"][INNER]
    return sum(row["diff"] for row in rows) / len(rows)


def reading(values, vdd, copies):
    """Delay, inner rise minus fall of each copy, b - a per fF and, with the tap-loaded copy, its prediction."""
    try:
        found = {copy: edges.figures(edges.taps(values, bench.TAPS, f"{copy}_"), vdd) for copy in copies}
    except edges.EdgeError as error:
        raise FlavourError(str(error)) from None
    for copy, figures in found.items():
        if figures["lost_at"]:
            raise FlavourError(f"the pulse of copy {copy} is lost at tap {figures['lost_at']}")
    bare = found["u"]
    delay = (bare["tplh"] + bare["tphl"]) / 2
    result = {"delay": delay, "bare": inner_mean(bare), "ideal": inner_mean(found["c"])}
    result["per_ff"] = (result["ideal"] - result["bare"]) / (IDEAL * 1e15)
    result["per_ff_percent"] = result["per_ff"] / delay * 100
    if "leakage" not in values:
        raise FlavourError("ngspice printed no leakage")
    result["leakage_nw"] = -values["leakage"] * vdd * 1e9 / (column.SLICES + 2)
    if "l" in copies:
        load = bench.tap_load(values, vdd, bare, found["l"])["tap_load"]
        result.update({"tap_load": load, "loaded": inner_mean(found["l"]),
                       "predicted": result["bare"] + result["per_ff"] * load,
                       "imbalance_loaded": found["l"]["imbalance"]})
        result["predicted_percent"] = abs(result["predicted"]) / delay * 100
        result["loaded_percent"] = abs(result["loaded"]) / delay * 100
    return result


def liberty_per_ff(library, cell, ideal=IDEAL):
    """b - a per fF of an inner slice from its own Liberty, in ps/fF.

    The slice drives a slice's A, and its input edges are those that it gives
    itself. Capacitance on a tap slows the slice's X and the next slice's
    input edge of the same sense, so both terms are summed.
    """
    if cell not in library["cells"]:
        raise FlavourError(f"the Liberty holds no {cell}")
    tables = library["cells"][cell]["pins"]["X"]["tables"]
    load = library["cells"][cell]["pins"]["A"]["capacitance"]
    added = ideal * 1e12
    move = 0.0
    for edge, sign in (("rise", 1), ("fall", -1)):
        delay, transition = tables[f"cell_{edge}"], tables[f"{edge}_transition"]
        slew = tables[f"{edge}_transition"]["index_1"][1]
        for _ in range(SETTLE):
            slew = liberty.interpolate(transition, slew, load)
        slower = liberty.interpolate(transition, slew, load + added) - slew
        own = liberty.interpolate(delay, slew, load + added) - liberty.interpolate(delay, slew, load)
        next_slice = liberty.interpolate(delay, slew + slower, load) - liberty.interpolate(delay, slew, load)
        move += sign * (own + next_slice)
    return move * 1e3 / (ideal * 1e15)


def second_reading(measured, library, cell):
    """The measured b - a against the Liberty's, which must hold it within the band."""
    expected = liberty_per_ff(library, cell)
    ratio = measured / expected if expected else float("inf")
    if not AGREE[0] <= ratio <= AGREE[1]:
        raise FlavourError(f"{cell}: b - a of {measured:.4g} ps/fF is {ratio:.3g} times the Liberty's "
                           f"{expected:.4g} ps/fF, outside {AGREE[0]:g} to {AGREE[1]:g}")
    return {"liberty_per_ff": expected, "liberty_ratio": ratio}


def drift(rows):
    """Change of b - a from tt to ss per mix, in ps/fF and in % of the ss delay per fF."""
    result = {}
    for name, corners in rows.items():
        if set(corners) != set(spice.CORNERS):
            raise FlavourError(f"{name} has figures at {', '.join(sorted(corners)) or 'no corner'}, "
                               f"not at {' and '.join(spice.CORNERS)}")
        typical, slow = corners["tt_025C_1v80"], corners["ss_100C_1v60"]
        result[name] = {"ps_per_ff": slow["per_ff"] - typical["per_ff"],
                        "percent_per_ff": slow["per_ff_percent"] - typical["per_ff_percent"]}
    return result


def steadiest(drifts):
    """The mix whose b - a moves least from tt to ss, in % of delay per fF."""
    if not drifts:
        raise FlavourError("no mix to compare")
    return min(sorted(drifts), key=lambda name: abs(drifts[name]["percent_per_ff"]))


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise FlavourError(f"no Liberty at {path}")
    return liberty.read(path.read_text())


def leakage(lib, cell):
    """A cell's leakage from a Liberty file, nW."""
    library = read_liberty(lib)
    if cell not in library["cells"]:
        raise FlavourError(f"{lib} holds no {cell}")
    value = library["cells"][cell].get("leakage")
    if value is None:
        raise FlavourError(f"{lib} gives no leakage of {cell}")
    return value


# ============================================================================
# Run
# ============================================================================

def jobs(extracted):
    """(reading, mix, corner, dut, copies): every mix on schematic devices, the drawn ones also extracted."""
    result = []
    for mix in mixes():
        for corner in spice.CORNERS:
            result.append(("schematic", mix, corner, schematic_column(mix), ("u", "c")))
            if mix.topology:
                result.append(("extracted", mix, corner, extracted_column(mix, extracted), ("u", "l", "c")))
    return result


def run(extracted, out, lib_folder, workers):
    work = jobs(extracted)
    progress = spice.Progress("flavours", len(work))

    def one(kind, mix, corner, dut, copies):
        values, vdd = simulate(dut, corner, copies, Path(out) / kind / mix.name / corner)
        return reading(values, vdd, copies)

    with ThreadPoolExecutor(workers) as pool:
        futures = [(kind, mix, corner, pool.submit(progress.timed, one, f"{kind} {mix.name}", corner,
                                                   kind, mix, corner, dut, copies))
                   for kind, mix, corner, dut, copies in work]
        results = {}
        for kind, mix, corner, future in futures:
            results.setdefault(kind, {}).setdefault(mix.name, {})[corner] = future.result()

    libraries = {corner: read_liberty(Path(lib_folder) / f"uprise__{corner}.lib") for corner in spice.CORNERS}
    for mix in mixes():
        for corner, row in results["extracted"].get(mix.name, {}).items():
            cell = topologies.get(mix.topology).cell
            if corner == JUDGED:
                row.update(second_reading(row["per_ff"], libraries[corner], cell))
            else:
                row["liberty_per_ff"] = liberty_per_ff(libraries[corner], cell)

    summary = {"mixes": {mix.name: vars(mix) for mix in mixes()}, "ideal_ff": IDEAL * 1e15}
    for kind, rows in results.items():
        drifts = drift(rows)
        summary[kind] = {"rows": rows, "drift": drifts, "steadiest": steadiest(drifts)}
    summary["leakage_liberty_nw"] = {
        mix.name: leakage(Path(lib_folder) / "uprise__ss_100C_1v60.lib", topologies.get(mix.topology).cell)
        for mix in mixes() if mix.topology}
    return summary


def table(summary):
    lines = [f"{'reading':<10} {'mix':<5} {'corner':<13} {'delay ps':>9} {'b-a ps/fF':>10} {'%/fF':>7} "
             f"{'loaded ps':>10} {'predicted':>10} {'liberty':>8}"]
    for kind in ("extracted", "schematic"):
        for name, corners in summary[kind]["rows"].items():
            for corner, row in corners.items():
                loaded = (f"{row['loaded']:10.3f} {row['predicted']:10.3f} {row['liberty_per_ff']:8.3f}"
                          if "loaded" in row else "")
                lines.append(f"{kind:<10} {name:<5} {corner:<13} {row['delay']:9.2f} {row['per_ff']:10.4f} "
                             f"{row['per_ff_percent']:7.4f} {loaded}")
        lines.append(f"{kind}: b - a moves least from tt to ss for {summary[kind]['steadiest']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.flavours")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lib", default="views/lib")
    parser.add_argument("--out", default="build/flavours")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        summary = run(args.extracted, args.out, args.lib, max(1, args.workers))
    except (FlavourError, bench.BenchError, liberty.LibertyError) as error:
        raise SystemExit(f"flavours: {error}") from None
    Path(args.out, "flavours.json").write_text(json.dumps(edges.rounded(summary), indent=2) + "\n")
    print(table(summary))
    print(f"wrote {Path(args.out, 'flavours.json')}")


if __name__ == "__main__":
    main()
