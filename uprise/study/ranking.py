# ----------------------------------------------------------------------------
# ranking.py : duty loss of a 1 ns tapped line and its ranking key
# ----------------------------------------------------------------------------
import math
from pathlib import Path

from uprise.study import bench
from uprise.study.mismatch import FULL
from uprise.study.readings import ReportError, number, short

LINE   = 1000.0         # ps, the tapped line that the key prices
CORNER = "ss_100C_1v60"


# ============================================================================
# Key
# ============================================================================

def line_loss(delay, mean, sigma, line=LINE):
    """Slices in the line and the pulse that they lose: N abs(m) + 3 sqrt(N) s, ps."""
    if delay <= 0:
        raise ReportError(f"a slice delay of {delay:g} ps gives no line")
    if sigma < 0:
        raise ReportError(f"a sigma of {sigma:g} ps is not a spread")
    count = line / delay
    return count, count * abs(mean) + 3 * math.sqrt(count) * sigma


def key(delay, mean, sigma, area, line=LINE):
    """The line's duty loss times the square root of its area, ps um."""
    if area <= 0:
        raise ReportError(f"an area of {area:g} um2 gives no key")
    count, loss = line_loss(delay, mean, sigma, line)
    return loss * math.sqrt(count * area)


def priced(name, kind, loaded, bare, sigma, area, own_area):
    """One row of the ranking: the key from the tap-loaded bench, and the one from the bare copy beside it.

    loaded and bare are (delay, rise minus fall) of a slice, ps.
    """
    count, loss = line_loss(loaded[0], loaded[1], sigma)
    bare_count, bare_loss = line_loss(bare[0], bare[1], sigma)
    return {"name": name, "kind": kind, "delay": loaded[0], "mean": loaded[1], "sigma": sigma, "area": area,
            "own_area": own_area, "count": count, "loss": loss, "line_area": count * area,
            "key": key(loaded[0], loaded[1], sigma, area),
            "bare_delay": bare[0], "bare_mean": bare[1], "bare_loss": bare_loss,
            "bare_key": key(bare[0], bare[1], sigma, area)}


def ranked(rows):
    """Least key first; a tie keeps the names in order."""
    return sorted(rows, key=lambda row: (row["key"], row["name"]))


# ============================================================================
# Inputs
# ============================================================================

def missing(mismatch, names, kit_names, full=FULL):
    """Why the mismatch table cannot rank: a run marked not complete, a column left out or short of samples."""
    _, found, reason = mismatch
    problems = [reason] if reason else []
    for name, kind in [(name, "topology") for name in names] + [(name, "kit") for name in kit_names]:
        row = found.get(name)
        if row is None:
            problems.append(f"it has no figures of {name}")
        elif row["kind"] != kind:
            problems.append(f"it gives {name} as a {row['kind']}, not a {kind}")
        elif row["samples"] < full:
            problems.append(f"{name} has {row['samples']:.0f} samples, under {full}")
    return problems


def topology_row(entry, figures, lef):
    """A topology's row from its ss bench and its mismatch figures, on its frame (LEF) area."""
    name = entry["name"]
    loaded = entry["loaded_ss"]
    corner = entry["corners"][CORNER]
    try:
        area = bench.lef_area(lef)
    except bench.BenchError as error:
        raise ReportError(str(error)) from None
    return priced(name, "topology", (loaded["delay"], loaded["rise_minus_fall"]),
                  (corner["mean"], corner["rise_minus_fall"]), figures["sigma"], area, entry["own_area"])


def kit_row(cell, row, figures):
    """A kit cell's row from its ss chain and its mismatch figures, on its LEF area."""
    where = f"{short(cell)} at {CORNER}"
    if not row.get("valid", True) or row.get("lost_at"):
        raise ReportError(f"the kit row of {where} is not valid or lost its pulse, so it has no key")
    values = row.get("figures", {})
    loaded = tuple(number(values.get(key), f"{where} {key}") for key in ("delay_loaded", "rise_minus_fall_loaded"))
    tplh, tphl, skew = (number(values.get(key), f"{where} {key}") for key in ("tplh", "tphl", "rise_minus_fall"))
    try:
        area = bench.kit_area(cell)
    except bench.BenchError as error:
        raise ReportError(str(error)) from None
    return priced(short(cell), "kit", loaded, ((tplh + tphl) / 2, skew), figures["sigma"], area, area)


def rows(entries, kit, mismatch, lef_folder="views/lef"):
    """Every topology and the nearest kit cell of each, priced; each kit cell once."""
    _, found, _ = mismatch
    result = [topology_row(entry, found[entry["name"]], Path(lef_folder) / f"{entry['cell']}.lef")
              for entry in entries]
    for cell in dict.fromkeys(entry["nearest"] for entry in entries):
        result.append(kit_row(cell, kit[(cell, CORNER)], found[short(cell)]))
    return ranked(result)

