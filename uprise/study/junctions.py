# ----------------------------------------------------------------------------
# junctions.py : entry edges and exit loads of the final columns
# ----------------------------------------------------------------------------
import argparse
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uprise import spice, topologies
from uprise.study import edges, pincap

CORNERS = spice.CORNERS
ENDS = ("t0", "t8")


class JunctionError(RuntimeError):
    pass


def header(out, corner):
    return spice.header_file(out, corner, JunctionError)


def jobs(extracted, out, corners):
    """One ngspice run per column and corner, and one per A pin and corner."""
    slices = topologies.slices(topologies.built())
    buffers = list({topologies.column_buffer(topology).name: topologies.column_buffer(topology)
                    for topology in slices}.values())
    result = []
    for corner in corners:
        vdd = CORNERS[corner][2]
        path = header(out, corner)
        for topology in slices:
            result.append(("edges", topology.name, corner, edges.measure, (
                extracted / f"{topology.column}.spice", topology.column, ENDS,
                out / corner / topology.column, vdd, path)))
        for topology in buffers + slices:
            result.append(("pin", topology.name, corner, pincap.measure, (
                extracted / f"{topology.cell}.spice", topology.cell,
                out / corner / f"pin_{topology.cell}", vdd, path)))
    return result


def run(extracted, out, corners, workers):
    extracted, out = Path(extracted), Path(out)
    work = jobs(extracted, out, corners)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(kind, name, corner, pool.submit(function, *arguments))
                   for kind, name, corner, function, arguments in work]
        results = {}
        for kind, name, corner, future in futures:
            try:
                results[(kind, name, corner)] = future.result()
            except (edges.EdgeError, pincap.PinError, JunctionError) as error:
                raise JunctionError(f"{kind} run of {name} at {corner}: {error}") from None
    return results


def table(results, corners):
    rows = []
    for corner in corners:
        for topology in topologies.slices(topologies.built()):
            buffer = topologies.column_buffer(topology).name
            column = results[("edges", topology.name, corner)]
            if column["lost_at"]:
                raise JunctionError(f"the {topology.column} pulse is lost at tap {column['lost_at']} at {corner}")
            slice_pin = results[("pin", topology.name, corner)]["cap_ff"]
            buffer_pin = results[("pin", buffer, corner)]["cap_ff"]
            rows.append({
                "column": topology.column, "corner": corner,
                "entry_up": column["entry_ratio_up"], "entry_down": column["entry_ratio_down"],
                "slice_a_ff": slice_pin, "buffer_a_ff": buffer_pin, "exit_load": buffer_pin / slice_pin,
                "exit_up": column["exit_ratio_up"], "exit_down": column["exit_ratio_down"],
                "slices": column["slices"],
            })
    return rows


def report(rows):
    lines = [f"{'column':<20} {'corner':<14} {'entry up':>9} {'entry dn':>9} {'slice A fF':>10} "
             f"{'buf A fF':>9} {'exit load':>9} {'exit up':>8} {'exit dn':>8}"]
    for row in rows:
        lines.append(f"{row['column']:<20} {row['corner']:<14} {row['entry_up']:>9.3f} {row['entry_down']:>9.3f} "
                     f"{row['slice_a_ff']:>10.3f} {row['buffer_a_ff']:>9.3f} {row['exit_load']:>9.3f} "
                     f"{row['exit_up']:>8.3f} {row['exit_down']:>8.3f}")
    for row in rows:
        lines += ["", f"{row['column']} at {row['corner']}, per slice (ps)"]
        lines.append(f"{'slice':>5}  {'tplh':>9}  {'tphl':>9}  {'diff':>7}  {'in up':>7}  {'in down':>7}")
        for item in row["slices"]:
            lines.append(f"{item['slice']:>5}  {item['tplh']:>9.3f}  {item['tphl']:>9.3f}  {item['diff']:>7.3f}  "
                         f"{item['input_up']:>7.3f}  {item['input_down']:>7.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.study.junctions")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/junctions")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}")

    try:
        rows = table(run(args.extracted, args.out, corners, args.workers), corners)
    except JunctionError as error:
        raise SystemExit(f"junctions: {error}") from None
    Path(args.out, "junctions.json").write_text(json.dumps(edges.rounded(rows), indent=2) + "\n")
    print(report(rows))


if __name__ == "__main__":
    main()
