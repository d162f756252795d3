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
import threading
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


def jobs(config, checks, benches, faults, library, out):
    """(check, item, configuration, signoff arguments) of every run."""
    found = []
    for check in checks:
        found += [(check, cell, one_cell_config(config, cell, out), ["--only", check]) for cell in library]
    for bench in benches:
        found.append(("spec", bench, config, ["--only", "spec", f"--items={BENCH_ROWS.format(bench=bench)}"]))
    for fault in faults:
        found.append(("faults", fault, config, ["--only", "faults", f"--items={fault}"]))
    return found


def measure(job, core, out):
    """user + sys CPU seconds and wall seconds of one signoff run pinned to one core."""
    check, item, config, arguments = job
    folder = out / check / item
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["taskset", "-c", str(core), "/usr/bin/time", "-f", TIME, "signoff", "run", config, "-j", "1",
               "--out", str(folder), *arguments]
    done = subprocess.run(command, capture_output=True, text=True)
    last = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else ""
    match = re.fullmatch(r"([\d.]+) ([\d.]+) ([\d.]+)", last)
    if not match:
        raise CostError(f"{check} of {item}: no time line from /usr/bin/time, stderr ends {last!r}")
    report = folder / "report.json"
    if not report.is_file():
        raise CostError(f"{check} of {item}: signoff wrote no report")
    status = json.loads(report.read_text())["checks"].get(check, {}).get("status", "none")
    return {"check": check, "item": item, "cpu_s": round(float(match.group(1)) + float(match.group(2)), 1),
            "wall_s": float(match.group(3)), "verdict": status}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.cost")
    parser.add_argument("--config", default="signoff/uprise.toml")
    parser.add_argument("--cores", default="0", help="cores to pin runs to, one run per core, such as 2-7")
    parser.add_argument("--checks", default=",".join(CELL_CHECKS))
    parser.add_argument("--benches", default="")
    parser.add_argument("--faults", default="")
    parser.add_argument("--out", default="build/cost")
    args = parser.parse_args(argv)

    first, _, last = args.cores.partition("-")
    cores = list(range(int(first), int(last or first) + 1))
    split = lambda text: [name for name in text.split(",") if name]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    todo = jobs(args.config, split(args.checks), split(args.benches), split(args.faults), cells(), out)

    pending = queue.Queue()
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
                row = measure(job, core, out)
            except CostError as error:
                with lock:
                    errors.append(str(error))
                continue
            with lock:
                rows.append(row)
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
