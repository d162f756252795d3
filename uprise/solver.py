# ----------------------------------------------------------------------------
# solver.py : own decks again on ngspice's own sparse solver
# ----------------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

LIMIT = 0.001           # relative, delays and slews alike
SPARSE = ".sparse"      # suffix of the folder that reruns a deck without KLU
KLU = "option klu"

NAMED = re.compile(r"^\s*([A-Za-z_][\w().]*)\s*=\s*(\S+)")
ECHOED = re.compile(r"^((?:ladder )?(?:rise|fall)) (\d+) (.*)$")


class SolverError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SolverError(f"cannot read {text!r} as a number in {where}") from None
    if not math.isfinite(value):
        raise SolverError(f"{text!r} in {where} is not finite")
    return value


def values(text, where):
    """Every value that a deck printed: name = number lines and the characteriser's edge and ladder lines."""
    found, seen = {}, {}
    for line in text.splitlines():
        named, echoed = NAMED.match(line), ECHOED.match(line)
        if echoed:
            for index, field in enumerate(echoed.group(3).split()):
                found[f"{echoed.group(1)} {echoed.group(2)} #{index}"] = number(field, where)
        elif named and re.match(r"^[-+0-9.]", named.group(2)):
            # a name comes again in each analysis of the session
            name = named.group(1).lower()
            seen[name] = seen.get(name, 0) + 1
            key = name if seen[name] == 1 else f"{name} #{seen[name]}"
            found[key] = number(named.group(2), where)
    if not found:
        raise SolverError(f"{where} printed no value")
    return found


def compare(klu, sparse):
    """(name, KLU value, sparse value, relative difference) of every value, largest difference first."""
    if set(klu) != set(sparse):
        missing = sorted(set(klu) ^ set(sparse))
        raise SolverError(f"the two runs printed different values: {', '.join(missing[:5])}")
    rows = []
    for name, value in klu.items():
        other = sparse[name]
        scale = max(abs(value), abs(other))
        rows.append((name, value, other, abs(value - other) / scale if scale else 0.0))
    return sorted(rows, key=lambda row: -row[3])


def rerun(folder):
    """The deck of a run folder again, in a sibling folder whose .spiceinit leaves KLU out."""
    folder = Path(folder)
    for name in ("deck.sp", ".spiceinit", "ngspice.log"):
        if not (folder / name).is_file():
            raise SolverError(f"{folder} holds no {name}")
    init = (folder / ".spiceinit").read_text()
    if KLU not in init.splitlines():
        raise SolverError(f"{folder / '.spiceinit'} does not select KLU")
    copy = folder.with_name(folder.name + SPARSE)
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(folder, copy)
    (copy / ".spiceinit").write_text("".join(line + "\n" for line in init.splitlines() if line != KLU))
    start = time.monotonic()
    with open(copy / "ngspice.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=copy, stdout=log,
                                    stderr=subprocess.DEVNULL).returncode
        except FileNotFoundError:
            raise SolverError("ngspice is not on PATH") from None
    if status != 0:
        raise SolverError(f"ngspice exited with status {status} in {copy}")
    return (folder / "ngspice.log").read_text(), (copy / "ngspice.log").read_text(), time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uprise.solver")
    parser.add_argument("folders", nargs="+", help="run folders of own decks, each holding deck.sp")
    args = parser.parse_args(argv)
    over = []
    for folder in args.folders:
        try:
            klu, sparse, seconds = rerun(folder)
            rows = compare(values(klu, folder), values(sparse, f"{folder}{SPARSE}"))
        except SolverError as error:
            raise SystemExit(f"solver: {error}") from None
        name, first, second, difference = rows[0]
        print(f"{folder}: {len(rows)} values, largest difference {difference:.2e} ({name}: {first:.7g} with KLU, "
              f"{second:.7g} without), {seconds:.0f} s without KLU")
        over += [(folder, row) for row in rows if row[3] > LIMIT]
    for folder, (name, first, second, difference) in over:
        print(f"{folder}: {name} differs by {difference:.2%}: {first:.7g} with KLU, {second:.7g} without")
    if over:
        sys.exit(1)


if __name__ == "__main__":
    main()
