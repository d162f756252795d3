# ----------------------------------------------------------------------------
# sensitivity.py : slice spread from one-sigma device shifts
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uprise import models, spice, topologies
from uprise.layout import column
from uprise.study import bench, devices, edges
from uprise.study.readings import read_generated, write_generated


class SensitivityError(RuntimeError):
    pass


# ============================================================================
# Setup
# ============================================================================

TOPOLOGY = "std_1"
CORNER   = "ss_100C_1v60"
SLICE    = 4            # an inner slice, both of whose neighbours are slices
BAND     = 1.4          # the Monte Carlo figure within this factor of the prediction, either way
NETLIST  = "build/extracted/{cell}.spice"
OUT      = "build/sensitivity"
TABLE    = "doc/sensitivity.csv"
FIELDS   = ("device", "model", "w", "l", "shift_mv", "weak_ps", "strong_ps", "sensitivity_ps")
GENERATOR = "uprise/study/sensitivity.py"
DEVICE   = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$", re.I)


def joined(text):
    return re.sub(r"\n\+", " ", text)


def slice_devices(text, cell, number):
    """Transistors of one slice of a flat extracted column, found by the slice's own nets.

    The extraction names a slice's inner nets after its instance (xx4_n1 for
    slice 4), so a transistor belongs to slice k when its drain, gate or
    source is such a net.
    """
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", joined(text), re.M | re.S | re.I)
    if not body:
        raise SensitivityError(f"the netlist holds no .subckt {cell}")
    own = re.compile(rf"^x+{number}_", re.I)
    found = []
    for line in body.group(0).splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        name, drain, gate, source, _, model, rest = match.groups()
        if not any(own.match(net) for net in (drain, gate, source)):
            continue
        parameters = dict((key.lower(), value) for key, value in models.PARAMETER.findall(rest))
        try:
            _, width, length, fingers = models.device(model, name, parameters, cell)
        except models.ModelError as error:
            raise SensitivityError(str(error)) from None
        found.append({"device": name, "model": model.lower(), "w": width, "l": length, "nf": fingers, "gate": gate})
    if not found:
        raise SensitivityError(f"no transistor of {cell} sits on a net of slice {number}")
    return found


def check_against_schematic(found, slice_cell, folder=models.SCHEMATICS):
    """The slice's extracted transistors must be the sizes of its schematic, one for one."""
    try:
        table = models.schematic_devices(folder)
    except models.ModelError as error:
        raise SensitivityError(str(error)) from None
    drawn = sorted((model, width, length, fingers) for (model, width, length, fingers), cells in table.items()
                   for _ in cells.get(slice_cell, []))
    extracted = sorted((item["model"], item["w"], item["l"], item["nf"]) for item in found)
    if drawn != extracted:
        raise SensitivityError(f"the extracted slice holds {len(extracted)} transistors of sizes "
                               f"{extracted}, and the schematic of {slice_cell} {len(drawn)} of sizes {drawn}")


def shifted(text, device, volts):
    """The netlist with a source of volts between the gate net and the gate of one transistor."""
    lines = joined(text).splitlines()
    for index, line in enumerate(lines):
        match = DEVICE.match(line.strip())
        if match and match.group(1) == device:
            words = line.split()
            gate = words[2]
            words[2] = "sens_gate"
            lines[index] = " ".join(words)
            lines.insert(index + 1, f"vsens sens_gate {gate} {volts:.6g}")
            return "\n".join(lines) + "\n"
    raise SensitivityError(f"the netlist holds no transistor {device}")


def weaker(model, shift):
    """The gate offset, V, that lowers a transistor's current as a threshold shift of shift V would."""
    if "nfet" in model:
        return -shift
    if "pfet" in model:
        return shift
    raise SensitivityError(f"{model} is neither an nfet nor a pfet")


# ============================================================================
# Prediction
# ============================================================================

def quadrature(values):
    if not values:
        raise SensitivityError("no device to sum")
    return math.sqrt(sum(value ** 2 for value in values))


def predict(rows, slices=column.SLICES):
    """Slice sigma and pulse-change sigma, ps, from each device's change of rise minus fall."""
    slice_sigma = quadrature([row["sensitivity_ps"] for row in rows])
    return {"slice_sigma": slice_sigma, "pulse_sigma": math.sqrt(slices) * slice_sigma}


def compare(predicted, measured, band=BAND):
    """Measured over predicted for the slice and the pulse; each must lie within band either way."""
    ratios, misses = {}, []
    for key in ("slice_sigma", "pulse_sigma"):
        if predicted[key] <= 0:
            raise SensitivityError(f"the predicted {key.replace('_', ' ')} is {predicted[key]:g} ps")
        ratios[key] = measured[key] / predicted[key]
        if not 1 / band <= ratios[key] <= band:
            misses.append(f"the Monte Carlo {key.replace('_', ' ')} of {measured[key]:.2f} ps is "
                          f"{ratios[key]:.3f} times the {predicted[key]:.2f} ps that the device shifts predict")
    return ratios, misses


# ============================================================================
# Runs
# ============================================================================

def read_slice(text, vdd, number):
    values = spice.read_measurements(text, SensitivityError)
    try:
        found = edges.figures(edges.taps(values, bench.TAPS, "u_"), vdd)
    except edges.EdgeError as error:
        raise SensitivityError(str(error)) from None
    if found["lost_at"]:
        raise SensitivityError(f"the pulse is lost at tap {found['lost_at']}")
    return found["slices"][number - 1]["diff"]


def run(topology, corner, number, table, netlist, out, workers):
    """The nominal column, then each transistor of the slice made weaker and stronger by one sigma."""
    topology, out = topologies.get(topology), Path(out)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SensitivityError(f"no netlist at {netlist}; run make extract")
    text = netlist.read_text()
    found = slice_devices(text, topology.column, number)
    check_against_schematic(found, topology.cell)
    for item in found:
        try:
            entry = devices.lookup(table, item["model"], item["w"], item["l"], corner, item["nf"])
        except devices.DeviceError as error:
            raise SensitivityError(str(error)) from None
        item["shift_mv"] = entry["threshold_mv"]

    vdd = spice.CORNERS[corner][2]
    header = spice.header_file(out, corner, SensitivityError)
    jobs = [("nominal", None, 0.0)]
    jobs += [(f"{item['device']}_{label}", item, sign * weaker(item["model"], item["shift_mv"] * 1e-3))
             for item in found for label, sign in (("weak", 1), ("strong", -1))]
    progress = spice.Progress("sensitivity", len(jobs))

    def one(name, item, volts):
        changed = text if item is None else shifted(text, item["device"], volts)
        try:
            dut = bench.under_test(topology.name, changed)
        except bench.BenchError as error:
            raise SensitivityError(str(error)) from None
        deck = bench.deck(dut, vdd, header, ("u",))
        return read_slice(spice.run(out / name, deck, SensitivityError), vdd, number)

    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(progress.timed, one, name, corner, name, item, volts) for name, item, volts in jobs]
        results = [future.result() for future in futures]

    nominal, rows = results[0], []
    for index, item in enumerate(found):
        weak, strong = results[1 + 2 * index], results[2 + 2 * index]
        rows.append({"device": item["device"], "model": item["model"], "w": item["w"], "l": item["l"],
                     "shift_mv": item["shift_mv"], "weak_ps": weak - nominal, "strong_ps": strong - nominal,
                     "sensitivity_ps": (weak - strong) / 2})
    return nominal, rows


# ============================================================================
# Table
# ============================================================================

def write_table(rows, run):
    return write_generated(GENERATOR, run, FIELDS, rows)


def read_table(path):
    run, notes, rows = read_generated(path, GENERATOR, FIELDS, SensitivityError,
                                      "no device sensitivities at {path}; run make montecarlo")
    if notes or not rows:
        raise SensitivityError(f"{path} holds {'a comment' if notes else 'no device'} where its rows belong")
    for row in rows:
        try:
            for key in FIELDS[2:]:
                row[key] = float(row[key])
                if not math.isfinite(row[key]):
                    raise ValueError(row[key])
        except ValueError:
            raise SensitivityError(f"{path}: cannot read the row of {row['device']}") from None
    return run, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.sensitivity")
    parser.add_argument("--devices", default=str(Path(devices.OUT) / "devices.json"),
                        help="the device table of python -m uprise.study.devices")
    parser.add_argument("--netlist", help=f"the RC-extracted column, by default {NETLIST}")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    topology = topologies.get(TOPOLOGY)
    try:
        path = Path(args.devices)
        if not path.is_file():
            raise SensitivityError(f"no device table at {path}; run python -m uprise.study.devices")
        table = json.loads(path.read_text())
        nominal, rows = run(TOPOLOGY, CORNER, SLICE, table, args.netlist or NETLIST.format(cell=topology.column),
                            args.out, args.workers)
    except (SensitivityError, json.JSONDecodeError) as error:
        raise SystemExit(f"sensitivity: {error}") from None
    Path(args.out, "sensitivity.json").write_text(json.dumps({"nominal": nominal, "rows": rows}, indent=2) + "\n")
    for row in rows:
        print(f"{row['device']:<6} {row['model']:<26} {row['w']:5.3f} x {row['l']:5.3f} shift {row['shift_mv']:6.2f} mV: "
              f"weak {row['weak_ps']:+7.3f} ps, strong {row['strong_ps']:+7.3f} ps")
    predicted = predict(rows)
    print(f"nominal slice {SLICE} rise minus fall {nominal:+.3f} ps; predicted slice sigma "
          f"{predicted['slice_sigma']:.2f} ps, pulse sigma {predicted['pulse_sigma']:.2f} ps")


if __name__ == "__main__":
    main()
