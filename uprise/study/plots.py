# ----------------------------------------------------------------------------
# plots.py : study plots beside the report
# ----------------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from uprise import frame, spice  # noqa: E402
from uprise.study.readings import number, short  # noqa: E402

# Fonts stay text and the date is left out, so a redrawn plot compares equal.
matplotlib.rcParams["svg.fonttype"] = "none"
matplotlib.rcParams["svg.hashsalt"] = "uprise"
METADATA = {"Date": None, "Creator": None}


def imbalance(entries, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for entry in entries:
        for corner, style in zip(spice.CORNERS, ("-", "--")):
            slices = entry["slices"][corner]
            axes.plot(list(slices), list(slices.values()), style, marker="o",
                      label=f"{entry['name']} {corner[:2]}")
    axes.axhline(5.0, color="black", linewidth=0.8)
    axes.set_xlabel("slice")
    axes.set_ylabel("|tplh - tphl| / mean delay (%)")
    axes.set_yscale("log")
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA)
    plt.close(figure)


def delay_area(entries, kit, path):
    corner = "tt_025C_1v80"
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    frame_area = frame.WIDTH * frame.HEIGHT
    for entry in entries:
        mean = entry["corners"][corner]["mean"]
        points = axes.scatter([entry["own_area"]], [mean], marker="s")
        axes.scatter([frame_area], [mean], marker="s", facecolors="none", edgecolors=points.get_facecolor())
        axes.annotate(entry["name"], (entry["own_area"], mean), fontsize=7)
    for (cell, where), row in sorted(kit.items()):
        if where != corner or row.get("lost_at"):
            continue
        figures = row.get("figures", {})
        mean = number(row.get("mean_delay"), f"{cell} mean delay")
        area = mean / number(figures.get("delay_per_um2"), f"{cell} delay per um2")
        axes.scatter([area], [mean], marker="o", color="grey")
        axes.annotate(short(cell), (area, mean), fontsize=6, color="grey")
    axes.set_xlabel("area (um2): slice own area (filled) and frame (open), kit cell LEF area")
    axes.set_ylabel(f"mean delay at {corner} (ps)")
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA)
    plt.close(figure)


def draw(entries, kit, folder):
    folder = Path(folder)
    paths = [folder / "study_imbalance.svg", folder / "study_delay_area.svg"]
    imbalance(entries, paths[0])
    delay_area(entries, kit, paths[1])
    return paths
