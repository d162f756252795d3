# ----------------------------------------------------------------------------
# cost.py : CPU seconds of each sign-off check per cell
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import os
import queue
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from uprise import topologies

# Checks judged cell by cell
CELL_CHECKS = ("drc", "lvs", "pex", "lef", "original", "logic", "arcs")

# Every row of a bench, so that it runs at each corner that a row names
BENCH_ROWS = "{bench}_*"
TIME = "%U %S %e"


class CostError(RuntimeError):
    pass


def cells():
    names = []
    for topology in topologies.built():
        names.append(topology.cell)
        if topology.kind == "slice":
            names.append(topology.column)
    return names


def entries(config, table):
    """Names of the configuration's [[bench]] entries."""
    try:
        found = tomllib.loads(Path(config).read_text()).get(table, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CostError(f"cannot read {config}: {error}") from None
    return [entry["name"] for entry in found]


def one_cell_config(config, cell, out):
    """A copy of the configuration whose library lists one cell, so that a check judges that cell alone."""
    text = Path(config).read_text()
    text, count = re.subn(r"^cells\s*=\s*\[.*?\]", f'cells      = ["{cell}"]', text, count=1, flags=re.M | re.S)
    if count != 1:
        raise CostError(f"{config} gives no cells list of its library")
    path = out / "configs" / f"{cell}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def jobs(config, checks, benches, library, out):
    """(check, item, configuration, signoff arguments) of every run.

    The faults are left out, because signoff plants them all and runs the
    clean checks again whenever the faults check runs alone.
    """
    found = []
    for check in checks:
        found += [(check, cell, one_cell_config(config, cell, out), ["--only", check]) for cell in library]
    for bench in benches:
        found.append(("spec", bench, config, ["--only", "spec", f"--items={BENCH_ROWS.format(bench=bench)}"]))
    return found


def measure(job, core, out):
    """user + sys CPU seconds and wall seconds of one signoff run pinned to one core."""
    check, item, config, arguments = job
    folder = out / check / item
    folder.parent.mkdir(parents=True, exist_ok=True)
    report = folder / "report.json"
    report.unlink(missing_ok=True)
    command = ["taskset", "-c", str(core), "/usr/bin/time", "-f", TIME, "signoff", "run", config, "-j", "1",
               "--out", str(folder), *arguments]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CostError(f"{check} of {item}: {error.filename} is not on PATH") from None
    last = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else ""
    match = re.fullmatch(r"([\d.]+) ([\d.]+) ([\d.]+)", last)
    if not match:
        raise CostError(f"{check} of {item}: no time line from /usr/bin/time, stderr ends {last!r}")
    if not report.is_file():
        raise CostError(f"{check} of {item}: signoff wrote no report")
    checks = json.loads(report.read_text()).get("checks", {})
    if check not in checks:
        raise CostError(f"{check} of {item}: signoff's report holds no {check}")
    status = checks[check]["status"]
    return {"check": check, "item": item, "cpu_s": round(float(match.group(1)) + float(match.group(2)), 1),
            "wall_s": float(match.group(3)), "verdict": status}


PROGRESS = re.compile(r"^characterise: \d+ of \d+ done, (\S+) at (\S+), (\d+) s$")


def characterisation(core, out):
    """Seconds of every characterisation session, the characteriser alone on one core with one worker."""
    command = ["taskset", "-c", str(core), sys.executable, "-m", "uprise.characterise", "--workers", "1",
               "--runs", str(out / "liberty" / "runs"), "--out", str(out / "liberty" / "lib")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise CostError(f"the characteriser exited with status {done.returncode}: {done.stderr.strip()[-300:]}")
    rows = {}
    for line in done.stdout.splitlines():
        if line.startswith("characterise:"):
            match = PROGRESS.match(line)
            if not match:
                raise CostError(f"cannot read the characteriser's line {line!r}")
            cell, corner, seconds = match.groups()
            rows[cell] = rows.get(cell, 0) + int(seconds)
    if not rows:
        raise CostError("the characteriser printed no session")
    return [{"check": "liberty", "item": cell, "cpu_s": float(seconds), "wall_s": float(seconds), "verdict": "pass"}
            for cell, seconds in rows.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.cost")
    parser.add_argument("--config", default="signoff/uprise.toml")
    parser.add_argument("--cores", default="0", help="cores to pin runs to, one run per core, such as 2-7")
    parser.add_argument("--checks", default=",".join(CELL_CHECKS))
    parser.add_argument("--benches", help="benches with commas between them; default: every [[bench]]")
    parser.add_argument("--liberty", action="store_true", help="also time the characteriser, with one worker")
    parser.add_argument("--out", default="build/cost")
    args = parser.parse_args(argv)

    first, _, last = args.cores.partition("-")
    cores = list(range(int(first), int(last or first) + 1))
    split = lambda text: [name for name in text.split(",") if name]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        benches = entries(args.config, "bench") if args.benches is None else split(args.benches)
        todo = jobs(args.config, split(args.checks), benches, cells(), out)
    except CostError as error:
        raise SystemExit(f"cost: {error}") from None

    pending = queue.Queue()
    if args.liberty:
        pending.put(("liberty", "every cell", None, None))
    for job in todo:
        pending.put(job)
    rows, errors, lock = [], [], threading.Lock()

    def worker(core):
        while True:
            try:
                job = pending.get_nowait()
            except queue.Empty:
                return
            try:
                found = characterisation(core, out) if job[0] == "liberty" else [measure(job, core, out)]
            except CostError as error:
                with lock:
                    errors.append(str(error))
                continue
            with lock:
                rows.extend(found)
                for row in found:
                    print(f"{row['check']:<9} {row['item']:<26} {row['cpu_s']:>8.1f} s  {row['verdict']}", flush=True)

    threads = [threading.Thread(target=worker, args=(core,)) for core in cores]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    with open(out / "cost.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["check", "item", "cpu_s", "wall_s", "verdict"])
        writer.writeheader()
        writer.writerows(sorted(rows, key=lambda row: (row["check"], row["item"])))
    if errors:
        raise SystemExit("cost: " + "; ".join(errors))


if __name__ == "__main__":
    main()
