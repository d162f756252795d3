# ----------------------------------------------------------------------------
# pulses.py : pulse widths through extracted cells and their views
# ----------------------------------------------------------------------------
import argparse
import csv
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from uprise import liberty, spice, topologies, verilog
from uprise.study import edges


class PulseError(RuntimeError):
    pass


# ============================================================================
# Configuration
# ============================================================================

CASES    = "tests/cases/pulses/cases.toml"
NETLISTS = "build/extracted"
VIEWS    = "views/verilog"
OUT      = "build/pulses"

# One high pulse at A at the point where the views take their delays: a
# 0.04 ns ramp from 20 to 80 % and 2.5 fF on X
CORNER     = verilog.CORNER
SLEW, LOAD = verilog.POINT
RAMP       = SLEW / (edges.HIGH - edges.LOW)     # full ramp, ns
START      = 0.1                                 # ns before A's rising ramp
MARGIN     = 1.15                                # window after A falls, times the cell's delay
SETTLE     = 0.5                                 # ns
STEP       = {"cell": 2, "column": 5}            # ps
PORTS      = ["A", "VGND", "VPWR", "X"]

AGREE      = 0.10       # the view's width within this share of the circuit's
READING    = 1.0        # ps between the circuit's width and the Liberty's
EXPECTS    = ("carried", "lost", "liberty")


@dataclass(frozen=True)
class Case:
    cell: str
    width: float                # ps at A, between its VDD/2 crossings
    expect: str = "carried"
    miss: str = ""


def library_cells():
    """Every library cell with logic, and whether it is a cell or a column."""
    kinds = {}
    for topology in topologies.with_column_cells(topologies.built()):
        if topology.kind == "endcap":
            continue
        kinds[topology.cell] = "cell"
        if topology.kind == "slice":
            kinds[topology.column] = "column"
    return kinds


def read_cases(path, kinds):
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PulseError(f"no cases at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise PulseError(f"cannot read {path}: {error}") from None
    if set(found) != {"case"} or not isinstance(found["case"], list) or not found["case"]:
        raise PulseError(f"{path} must hold [[case]] tables and nothing else")

    cases = []
    for index, entry in enumerate(found["case"], 1):
        where = f"case {index} of {path}"
        unknown = set(entry) - {"cell", "width", "expect", "miss"}
        if unknown:
            raise PulseError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
        cell, width = entry.get("cell"), entry.get("width")
        if cell not in kinds:
            raise PulseError(f"{where} names {cell!r}, which is not a library cell with logic")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= RAMP * 1000:
            raise PulseError(f"{where} has width {width!r}, which must be a number of ps over the "
                             f"{RAMP * 1000:.1f} ps ramp")
        expect = entry.get("expect", "carried")
        if expect not in EXPECTS:
            raise PulseError(f"{where} expects {expect!r}, not one of {', '.join(EXPECTS)}")
        miss = entry.get("miss", "")
        if not isinstance(miss, str):
            raise PulseError(f"{where} gives a miss that is not a reason")
        cases.append(Case(cell, float(width), expect, miss.strip()))

    names = [(case.cell, case.width) for case in cases]
    if len(set(names)) != len(names):
        raise PulseError(f"{path} holds a cell and width twice")
    return cases


def window(width, rise, fall):
    """ns from A's first ramp until X has settled after the pulse."""
    return width / 1000 + RAMP + MARGIN * max(rise, fall) + SETTLE


# ============================================================================
# Waveforms
# ============================================================================

def crossings(times, volts, level):
    """(time, rising) of every crossing of level, interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = volts[index - 1] >= level, volts[index] >= level
        if before == after:
            continue
        share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
        found.append((times[index - 1] + share * (times[index] - times[index - 1]), after))
    return found


def pulse(edges_found, what):
    """(rise, fall) of one high pulse from its edges, or None where there is none."""
    if not edges_found:
        return None
    if len(edges_found) == 2 and edges_found[0][1] and not edges_found[1][1]:
        return edges_found[0][0], edges_found[1][0]
    senses = " ".join("up" if rising else "down" for _, rising in edges_found)
    raise PulseError(f"{what} moves {senses}, not once up and once down")


def read_wave(text, where):
    """Time, v(a) and v(x) as ngspice's wrdata writes them with one scale and a header."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time", "v(a)", "v(x)"]:
        raise PulseError(f"{where} does not start with the header time v(a) v(x)")
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [spice.number(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3:
            raise PulseError(f"cannot read line {number} of {where}: {line!r}")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PulseError(f"{where} holds no rising time scale")
    return columns


def circuit_edges(times, a, x, vdd, width):
    """A's and X's pulses at VDD/2, ns, checked for the pulse that was applied."""
    level = vdd / 2
    if a[0] >= level or x[0] >= level or a[-1] >= level:
        raise PulseError("A or X is not low at both ends of the run")
    if x[-1] >= level:
        raise PulseError("X is still high at the end of the window")
    applied = pulse(crossings(times, a, level), "A")
    if applied is None or abs((applied[1] - applied[0]) * 1e12 - width) > 0.5:
        raise PulseError(f"A does not carry the {width:g} ps pulse that was applied")
    return applied, pulse(crossings(times, x, level), "X")


# ============================================================================
# Circuit
# ============================================================================

def deck(netlist, cell, case, step, stop):
    process, temp, vdd = spice.CORNERS[CORNER]
    high = case.width / 1000 - RAMP
    return "\n".join([
        f"* pulse of {case.width:g} ps through {cell} at {CORNER}",
        f".include {Path(netlist).resolve()}",
        *spice.model_lines(PulseError, corner=(process, temp)),
        "",
        f"vvpwr vpwr 0 {vdd:g}",
        "vvgnd vgnd 0 0",
        f"va    a    0 pulse(0 {vdd:g} {START}n {RAMP:.6f}n {RAMP:.6f}n {high:.6f}n 1u)",
        f"xdut  a vgnd vpwr x {cell}",
        f"cload x    0 {LOAD}p",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step}p {stop:.4f}n",
        "wrdata wave.txt v(a) v(x)",
        ".endc",
        ".end",
        "",
    ])


def run_circuit(netlist, cell, kind, case, stop, out):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PulseError(f"no extracted netlist of {cell} at {netlist}")
    ports = spice.subckt_ports(netlist.read_text(), cell, PulseError)
    if [port.upper() for port in ports] != PORTS:
        raise PulseError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    out = Path(out)
    (out / "wave.txt").unlink(missing_ok=True)
    spice.run(out, deck(netlist, cell, case, STEP[kind], START + stop), PulseError)
    wave = out / "wave.txt"
    if not wave.is_file():
        raise PulseError(f"ngspice wrote no waveform into {out}")
    times, a, x = read_wave(wave.read_text(), wave)
    return circuit_edges(times, a, x, spice.CORNERS[CORNER][2], case.width)


# ============================================================================
# View
# ============================================================================

TRACE = re.compile(r"^X ([01xz]) (\d+\.\d+)$")
END   = re.compile(r"^END (\d+\.\d+)$")
DONE  = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def bench(cell, case, start, stop):
    """A testbench that gives the view the same pulse at A and prints X's every change, ns."""
    return f"""`timescale 1ns / 100fs
module pulse_bench;
    reg     A = 1'b0;
    wire    X;
    supply0 VGND;
    supply1 VPWR;

    {cell} dut (.A(A), .VGND(VGND), .VPWR(VPWR), .X(X));

    always @(X) $display("X %b %0.4f", X, $realtime);

    initial begin
        #{start:.4f} A = 1'b1;
        #{case.width / 1000:.4f} A = 1'b0;
        #{stop:.4f} $display("END %0.4f", $realtime);
        $finish;
    end
endmodule
"""


def read_trace(text, start, end):
    """X's changes, ns, which must settle to 0 before the pulse at start and run to end."""
    changes, finished = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or DONE.match(line):
            continue
        if match := TRACE.match(line):
            changes.append((match.group(1), float(match.group(2))))
        elif match := END.match(line):
            finished = float(match.group(1))
        else:
            raise PulseError(f"cannot read the view's output line {line!r}")
    if finished is None or finished < end - 1e-4:
        raise PulseError("the view's run did not reach the end of its window")
    before = [value for value, time in changes if time < start]
    if not before or before[-1] != "0":
        raise PulseError("X of the view is not 0 before the pulse")
    after = [(time, value == "1") for value, time in changes if time >= start]
    if any(value not in "01" for value, time in changes if time >= start):
        raise PulseError("X of the view goes to x or z during the pulse")
    return pulse(after, "X of the view")


def run_view(view, cell, case, rise, fall, out):
    view = Path(view)
    if not view.is_file():
        raise PulseError(f"no Verilog view of {cell} at {view}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise PulseError(f"{tool} is not on PATH")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    start = round(MARGIN * max(rise, fall) + SETTLE, 4)
    stop = round(window(case.width, rise, fall), 4)
    (out / "bench.v").write_text(bench(cell, case, start, stop))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", str(view.resolve())],
                              cwd=out, capture_output=True, text=True)
    (out / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise PulseError(f"iverilog failed on {view}, see {out / 'iverilog.log'}")
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=out, capture_output=True, text=True)
    (out / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise PulseError(f"vvp exited with status {ran.returncode}, see {out / 'vvp.log'}")
    found = read_trace(ran.stdout, start, start + case.width / 1000 + stop)
    return (start, start + case.width / 1000), found


# ============================================================================
# Verdict
# ============================================================================

@dataclass
class Result:
    case: Case
    circuit: float | None       # width at X, ps, None where the pulse is lost
    view: float | None
    circuit_delay: float | None # A rising to X rising, ps
    view_delay: float | None
    liberty: float              # width at A plus cell_fall less cell_rise, ps


def width(edges_found):
    return None if edges_found is None else (edges_found[1] - edges_found[0]) * 1e12


def result(case, rise, fall, circuit, view):
    """circuit and view are (A's pulse, X's pulse or None), s for the circuit and ns for the view."""
    (a_circuit, x_circuit), (a_view, x_view) = circuit, view
    x_view_s = None if x_view is None else (x_view[0] * 1e-9, x_view[1] * 1e-9)
    return Result(case, width(x_circuit), width(x_view_s),
                  None if x_circuit is None else (x_circuit[0] - a_circuit[0]) * 1e12,
                  None if x_view is None else (x_view[0] - a_view[0]) * 1e3,
                  case.width + (fall - rise) * 1000)


def judge(outcome):
    """(passes, words) of one case, before its listing as a miss is taken into account."""
    case, circuit, view = outcome.case, outcome.circuit, outcome.view
    if case.expect == "lost":
        if circuit is not None:
            return False, f"the circuit carries {circuit:.1f} ps, so the case is not one of a lost pulse"
        if view is not None:
            return False, f"the view carries {view:.1f} ps of a pulse that the circuit loses"
        return True, "lost in both"
    if circuit is None:
        return False, "the circuit loses the pulse, so the case is not one of a carried pulse"
    if view is None:
        return False, "the view loses the pulse"
    if abs(view - circuit) > AGREE * circuit:
        return False, f"the view's width is {view - circuit:+.1f} ps off, past {AGREE * circuit:.1f} ps"
    if case.expect == "liberty" and abs(circuit - outcome.liberty) > READING:
        return False, (f"the circuit's width is {circuit - outcome.liberty:+.2f} ps off the Liberty's "
                       f"{outcome.liberty:.1f} ps, past {READING:g} ps")
    return True, "agree"


def verdict(outcome):
    """(fails the check, words): a listed miss that fails is printed only, one that passes fails."""
    passes, words = judge(outcome)
    if outcome.case.miss:
        if passes:
            return True, f"listed as a miss, but {words}: take it off the list"
        return False, f"listed miss: {words} ({outcome.case.miss})"
    return not passes, words


# ============================================================================
# Run
# ============================================================================

def run_case(case, kind, rise, fall, netlists, views, out):
    folder = Path(out) / f"{case.cell}_{case.width:g}"
    circuit = run_circuit(Path(netlists) / f"{case.cell}.spice", case.cell, kind, case,
                          window(case.width, rise, fall), folder / "circuit")
    view = run_view(Path(views) / f"{case.cell}.v", case.cell, case, rise, fall, folder / "view")
    return result(case, rise, fall, circuit, view)


def run_all(cases, kinds, library, netlists, views, out, workers):
    timing = {case: verilog.delays(library, case.cell) for case in cases}
    order = sorted(cases, key=lambda case: -max(timing[case]) - case.width / 1000)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {case: pool.submit(run_case, case, kinds[case.cell], *timing[case], netlists, views, out)
                for case in order}
        outcomes = []
        for case in cases:
            try:
                outcomes.append(jobs[case].result())
            except PulseError as error:
                raise PulseError(f"{case.cell} at {case.width:g} ps: {error}") from None
    return outcomes


def shown(value):
    return "lost" if value is None else f"{value:.1f}"


def table(outcomes):
    rows = [("cell", "A ps", "X circuit ps", "X view ps", "view - circuit ps", "delay circuit ps",
             "delay view ps", "verdict")]
    for outcome in outcomes:
        fails, words = verdict(outcome)
        difference = (None if outcome.circuit is None or outcome.view is None
                      else outcome.view - outcome.circuit)
        rows.append((outcome.case.cell, f"{outcome.case.width:g}", shown(outcome.circuit), shown(outcome.view),
                     "-" if difference is None else f"{difference:+.1f}", shown(outcome.circuit_delay),
                     shown(outcome.view_delay), ("FAIL: " if fails else "") + words))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.pulses")
    parser.add_argument("--cases", default=CASES)
    parser.add_argument("--netlists", default=NETLISTS)
    parser.add_argument("--views", default=VIEWS)
    parser.add_argument("--liberty", default=str(verilog.LIBERTY))
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--cells", nargs="*", help="only the cases of these cells")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    try:
        kinds = library_cells()
        cases = read_cases(args.cases, kinds)
        if args.cells:
            unknown = set(args.cells) - {case.cell for case in cases}
            if unknown:
                raise PulseError(f"no case names {', '.join(sorted(unknown))}")
            cases = [case for case in cases if case.cell in args.cells]
        path = Path(args.liberty)
        if not path.is_file():
            raise PulseError(f"no Liberty at {path}")
        library = liberty.read(path.read_text())
        outcomes = run_all(cases, kinds, library, args.netlists, args.views, args.out, args.workers)
    except (PulseError, liberty.LibertyError) as error:
        raise SystemExit(f"pulses: {error}") from None

    rows = table(outcomes)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "pulses.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]) - 1)]
    for row in rows:
        print("  ".join(cell.ljust(size) for cell, size in zip(row, widths)) + "  " + row[-1])

    failed = [outcome for outcome in outcomes if verdict(outcome)[0]]
    listed = sum(1 for outcome in outcomes if outcome.case.miss and not verdict(outcome)[0])
    print(f"pulses: {len(outcomes)} cases at {CORNER}, {len(failed)} failed, {listed} listed misses")
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
