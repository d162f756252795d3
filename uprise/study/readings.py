# ----------------------------------------------------------------------------
# readings.py : figures of the sign-off and kit runs, read for the report
# ----------------------------------------------------------------------------
import csv
import json
import math
from pathlib import Path

from uprise import spice


class ReportError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where} is {value}")
    return value


def read_values(path):
    """signoff's spec/values.csv as {(row, corner): value}."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no figures at {path}; run the study benches first")
    values = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise ReportError(f"{path} does not start with the header row,where,value")
    for line in rows[1:]:
        if len(line) < 3:
            raise ReportError(f"{path}: cannot read {line!r}")
        values[(line[0], line[1])] = number(line[2], f"{line[0]} at {line[1]}")
    return values


def load_json(path, missing):
    path = Path(path)
    if not path.is_file():
        raise ReportError(missing.format(path=path))
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def read_bench(folder, name, corner):
    """The bench's own figures of one topology and corner, per slice among them."""
    found = load_json(Path(folder) / "spec" / name / corner / "bench.json",
                      f"no bench figures at {{path}}; the {name} bench did not run at {corner}")
    return {key: number(value, f"{name} {key} at {corner}") for key, value in found.items()}


def check_binned(values, where):
    if not isinstance(values, dict):
        raise ReportError(f"the binned reading of {where} is {values!r}, not a table of figures")
    if not values.get("lost_at"):
        for key in ("tplh", "tphl"):
            number(values.get(key), f"binned {key} of {where}")


def read_kitref(path):
    """Rows by (cell, corner). A row that is not valid must give its reason and its binned reading."""
    rows = load_json(path, "no kit reference figures at {path}; run make kitref first")
    found = {}
    for row in rows:
        if not isinstance(row, dict) or "cell" not in row or "corner" not in row:
            raise ReportError(f"{path} holds a row without its cell and corner: {row!r}")
        where = f"{row['cell']} at {row['corner']}"
        if not isinstance(row.get("valid"), bool):
            raise ReportError(f"the kit row of {where} does not say whether it is valid; run make kitref again")
        if not row["valid"]:
            reason = row.get("invalid_reason")
            if not isinstance(reason, str) or not reason.strip():
                raise ReportError(f"the kit row of {where} is not valid and gives no reason")
            if "binned" not in row:
                raise ReportError(f"the kit row of {where} is not valid and has no binned reading")
        if "binned" in row:
            check_binned(row["binned"], where)
        found[(row["cell"], row["corner"])] = row
    for cell in {row["cell"] for row in rows}:
        for corner in spice.CORNERS:
            if (cell, corner) not in found:
                raise ReportError(f"the kit run of {cell} at {corner} did not happen")
    return found


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")
