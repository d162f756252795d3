# ----------------------------------------------------------------------------
# plots.py : study plots beside the report
# ----------------------------------------------------------------------------
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.backends.backend_agg import FigureCanvasAgg  # noqa: E402
from matplotlib.colors import to_rgb  # noqa: E402
from matplotlib.figure import Figure  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

from uprise import frame, spice, topologies  # noqa: E402
from uprise.study.bench import KIT_PREFIX, LIMIT  # noqa: E402
from uprise.study.labels import PlacementError, place  # noqa: E402
from uprise.study.readings import ReportError, number, short  # noqa: E402

# Fonts stay text and the date is left out, so a redrawn plot compares equal.
matplotlib.rcParams["svg.fonttype"] = "none"
matplotlib.rcParams["svg.hashsalt"] = "uprise"
METADATA = {"Date": None, "Creator": None}

# ============================================================================
# Styles
# ============================================================================

DPI        = 100
TT, SS     = spice.CORNERS
LABEL_FONT = 6.5        # pt
LABEL_PAD  = 1.5        # pt kept clear round each label
LABEL_RUN  = 0.05       # share of a label's width kept clear past its end
GAP        = 1.0        # pt between a marker and its label
CLEARANCE  = 3.0        # pt between a label and any other marker
SLICE_SIZE = 6.0        # pt marker width
KIT_SIZE   = 5.0        # pt
EDGE       = 1.2        # pt marker edge
SLICES     = matplotlib.colormaps["Dark2"].colors
KIT        = matplotlib.colormaps["tab20"].colors
NOT_VALID  = "0.45"
INK        = 0.6        # label colour as a share of its marker colour


def ink(colour):
    """A darker shade of a marker colour, so that the labels of the light tab20 shades stay legible."""
    return tuple(INK * channel for channel in to_rgb(colour))


# ============================================================================
# Points
# ============================================================================

@dataclass
class KitPoint:
    cell: str
    corner: str
    imbalance: float
    density: float
    mean: float
    valid: bool


def kit_points(kit, corners):
    """Kit rows to draw at the given corners, and a note for every row that is left out or not valid."""
    points, notes = [], []
    order = list(spice.CORNERS)
    for (cell, corner), row in sorted(kit.items(), key=lambda item: (item[0][0], order.index(item[0][1]))):
        if corner not in corners:
            continue
        if row.get("lost_at"):
            notes.append(f"{short(cell)} at {corner} lost its pulse at t{row['lost_at']} and is left out.")
            continue
        valid = row.get("valid", True)
        if not isinstance(valid, bool):
            raise ReportError(f"{cell} at {corner} gives valid = {valid!r}, not true or false")
        figures = row.get("figures", {})
        density = number(figures.get("delay_per_um2"), f"{cell} delay per um2 at {corner}")
        if density <= 0:
            raise ReportError(f"{cell} delay per um2 at {corner} is {density:g}, not a positive delay")
        points.append(KitPoint(
            cell, corner,
            number(figures.get("imbalance"), f"{cell} imbalance at {corner}"),
            density,
            number(row.get("mean_delay"), f"{cell} mean delay at {corner}"),
            valid))
        if not valid:
            reason = row.get("invalid_reason") or "no reason given"
            notes.append(f"{short(cell)} at {corner} is not valid ({reason}) and is drawn as a grey cross.")
    return points, notes


def worst_slice(entry, corner):
    slices = entry["slices"].get(corner)
    if not slices:
        raise ReportError(f"{entry['name']} has no slice imbalances at {corner}")
    return max(number(value, f"{entry['name']} slice {k} imbalance at {corner}") for k, value in slices.items())


def positive(value, what):
    if value <= 0:
        raise ReportError(f"{what} is {value:g}, which a log axis cannot show")
    return value


def colours(entries, kit):
    result = {entry["name"]: SLICES[k % len(SLICES)] for k, entry in enumerate(entries)}
    cells = sorted({cell for cell, _ in kit})
    result.update({cell: KIT[k % len(KIT)] for k, cell in enumerate(cells)})
    return result


# ============================================================================
# Labels
# ============================================================================

@dataclass
class Mark:
    x: float
    y: float
    text: str | None
    size: float
    weight: str = "normal"
    colour: tuple | str = "black"


def extent(artist, renderer):
    return tuple(artist.get_window_extent(renderer).extents)


def draw_labels(figure, axes, marks, keep_clear=()):
    """Label every mark that has a text, clear of every mark, label and kept-clear artist.

    The layout must be final, because the boxes are measured in display units
    with the Agg renderer. Offsets go to the annotations in points, so the SVG
    at its own resolution keeps them. The SVG leaves the font to the viewer,
    whose face can run a little wider than DejaVu Sans, so each label keeps
    LABEL_RUN of its width clear past its end.
    """
    figure.canvas.draw()
    renderer = figure.canvas.get_renderer()
    scale = figure.dpi / 72
    pad = LABEL_PAD * scale
    named, boxes, sizes, fixed = [], [], [], []
    for mark in marks:
        x, y = axes.transData.transform((mark.x, mark.y))
        half = (mark.size + EDGE) / 2 * scale
        box = (x - half, y - half, x + half, y + half)
        if mark.text is None:
            fixed.append(box)
            continue
        probe = axes.text(0, 0, mark.text, fontsize=LABEL_FONT, fontweight=mark.weight)
        width, height = probe.get_window_extent(renderer).size
        probe.remove()
        named.append(mark)
        boxes.append(box)
        sizes.append((width * (1 + LABEL_RUN) + 2 * pad, height + 2 * pad))
    fixed += [extent(artist, renderer) for artist in keep_clear]

    try:
        placements = place(boxes, sizes, fixed, extent(axes, renderer), gap=GAP * scale,
                           clearance=CLEARANCE * scale, names=[mark.text for mark in named])
    except PlacementError as error:
        raise ReportError(f"cannot place the labels: {error}") from None

    for mark, size, placement in zip(named, sizes, placements):
        offset = ((placement.dx + pad) / scale, (placement.dy + pad) / scale)
        arrow = None
        if placement.leader:
            width, height = (size[0] - 2 * pad) / (1 + LABEL_RUN), size[1] - 2 * pad
            relative = [(placement.leader[0] - placement.dx - pad) / width,
                        (placement.leader[1] - placement.dy - pad) / height]
            arrow = {"arrowstyle": "-", "color": "0.4", "linewidth": 0.5, "shrinkA": 0,
                     "shrinkB": (mark.size + EDGE) / 2, "relpos": tuple(min(max(v, 0.0), 1.0) for v in relative)}
        axes.annotate(mark.text, (mark.x, mark.y), xytext=offset, textcoords="offset points", ha="left",
                      va="bottom", fontsize=LABEL_FONT, fontweight=mark.weight, color=mark.colour, arrowprops=arrow)


def notes_below(axes, notes):
    if notes:
        text = "\n".join(textwrap.fill(note, 110) for note in notes)
        axes.annotate(text, (0.0, 0.0), xycoords="axes fraction", xytext=(0, -38), textcoords="offset points",
                      ha="left", va="top", fontsize=6.5)


# ============================================================================
# Plots
# ============================================================================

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


def dot(axes, mark, colour, filled, marker):
    axes.plot([mark.x], [mark.y], linestyle="none", marker=marker, markersize=mark.size,
              markeredgewidth=EDGE, markeredgecolor=colour, markerfacecolor=colour if filled else "white")


def kit_mark(axes, point, x, y, colour, filled):
    """A kit cell's circle, or a grey cross labelled not valid."""
    if not point.valid:
        axes.plot([x], [y], linestyle="none", marker="x", markersize=KIT_SIZE, markeredgewidth=EDGE, color=NOT_VALID)
        return Mark(x, y, f"{short(point.cell)} (not valid)", KIT_SIZE, colour=ink(NOT_VALID))
    mark = Mark(x, y, short(point.cell), KIT_SIZE, colour=ink(colour))
    dot(axes, mark, colour, filled, "o")
    return mark


def new_figure(width, height):
    figure = Figure(figsize=(width, height), dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots()


def balance_density_figure(entries, kit):
    """Worst-slice imbalance against delay per um2 of the LEF area, every cell at both corners."""
    figure, axes = new_figure(8.0, 6.4)
    colour = colours(entries, kit)
    marks = []

    for entry in entries:
        for corner in spice.CORNERS:
            name = entry["name"]
            density = number(entry["corners"][corner]["delay_per_um2"], f"{name} delay per um2 at {corner}")
            worst = positive(worst_slice(entry, corner), f"the worst slice imbalance of {name} at {corner}")
            mark = Mark(density, worst, name, SLICE_SIZE, "bold", ink(colour[name]))
            dot(axes, mark, colour[name], corner == TT, "s")
            marks.append(mark)

    points, notes = kit_points(kit, spice.CORNERS)
    for point in points:
        worst = positive(point.imbalance, f"the imbalance of {point.cell} at {point.corner}")
        marks.append(kit_mark(axes, point, point.density, worst, colour[point.cell], point.corner == TT))

    # axes
    xs, ys = [mark.x for mark in marks], [mark.y for mark in marks] + [LIMIT]
    axes.set_yscale("log")
    axes.set_xlim(0, max(xs) * 1.15)
    axes.set_ylim(min(ys) / 1.6, max(ys) * 1.8)
    axes.set_xlabel("delay per um2 of the frame (LEF) area (ps/um2)")
    axes.set_ylabel("worst slice |tplh - tphl| / mean delay (%)")

    # limit
    line = axes.axhline(LIMIT, color="black", linewidth=0.8)
    limit = axes.text(0.01, LIMIT * 1.04, f"{LIMIT:g} % limit", transform=blended_transform_factory(
        axes.transAxes, axes.transData), ha="left", va="bottom", fontsize=7)

    # legend
    handles = [
        Line2D([], [], linestyle="none", marker="s", markersize=SLICE_SIZE, color="0.2", label="Uprise slice"),
        Line2D([], [], linestyle="none", marker="o", markersize=KIT_SIZE, color="0.2", label="kit hd cell"),
        Line2D([], [], linestyle="none", marker="o", markersize=KIT_SIZE, color="0.2", label=f"{TT} (filled)"),
        Line2D([], [], linestyle="none", marker="o", markersize=KIT_SIZE, color="0.2", markerfacecolor="white",
               markeredgewidth=EDGE, label=f"{SS} (open)"),
    ]
    if any(not point.valid for point in points):
        handles.append(Line2D([], [], linestyle="none", marker="x", markersize=KIT_SIZE, markeredgewidth=EDGE,
                              color=NOT_VALID, label="not valid"))
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)

    notes_below(axes, notes)
    figure.tight_layout()
    draw_labels(figure, axes, marks, keep_clear=[limit, line])
    return figure


def delay_area_figure(entries, kit):
    corner = TT
    figure, axes = new_figure(6.4, 4.8)
    frame_area = frame.WIDTH * frame.HEIGHT
    colour = colours(entries, kit)
    marks = []

    for entry in entries:
        name = entry["name"]
        mean = number(entry["corners"][corner]["mean"], f"{name} mean delay at {corner}")
        area = number(entry["own_area"], f"{name} own area")
        own = Mark(area, mean, name, SLICE_SIZE, "bold", ink(colour[name]))
        whole = Mark(frame_area, mean, None, SLICE_SIZE)
        dot(axes, own, colour[name], True, "s")
        dot(axes, whole, colour[name], False, "s")
        marks += [own, whole]

    points, notes = kit_points(kit, (corner,))
    for point in points:
        marks.append(kit_mark(axes, point, point.mean / point.density, point.mean, colour[point.cell], True))

    xs, ys = [mark.x for mark in marks], [mark.y for mark in marks]
    axes.set_xlim(0, max(xs) * 1.15)
    axes.set_ylim(min(ys) - 0.1 * (max(ys) - min(ys)), max(ys) + 0.1 * (max(ys) - min(ys)))
    axes.set_xlabel("area (um2): slice own area (filled) and frame (open), kit cell LEF area")
    axes.set_ylabel(f"mean delay at {corner} (ps)")
    notes_below(axes, notes)
    figure.tight_layout()
    draw_labels(figure, axes, marks)
    return figure


def duty_loss_figure(ranked, palette):
    """The duty loss of a 1 ns line at ss against its area, tap-loaded (filled) and bare (open).

    palette gives the colours of the other plots, a kit cell by its full name.
    """
    figure, axes = new_figure(8.0, 6.4)
    colour = {row["name"]: palette[row["name"] if row["kind"] == "topology" else KIT_PREFIX + row["name"]]
              for row in ranked}
    marks = []
    for row in ranked:
        name, shape = row["name"], "s" if row["kind"] == "topology" else "o"
        size, weight = (SLICE_SIZE, "bold") if row["kind"] == "topology" else (KIT_SIZE, "normal")
        loss = number(row["loss"], f"{name} duty loss")
        bare = number(row["bare_loss"], f"{name} bare duty loss")
        area = number(row["line_area"], f"{name} line area")
        if area <= 0:
            raise ReportError(f"the line of {name} covers {area:g} um2")
        bare_area = area * row["delay"] / row["bare_delay"]
        loaded = Mark(area, loss, name, size, weight, ink(colour[name]))
        unloaded = Mark(bare_area, bare, None, size)
        dot(axes, loaded, colour[name], True, shape)
        dot(axes, unloaded, colour[name], False, shape)
        marks += [loaded, unloaded]

    xs, ys = [mark.x for mark in marks], [mark.y for mark in marks]
    axes.set_xlim(0, max(xs) * 1.15)
    axes.set_ylim(0, max(ys) * 1.15)
    axes.set_xlabel("area of a 1 ns line, N x frame (LEF) area (um2)")
    axes.set_ylabel(f"duty loss N abs(m) + 3 sqrt(N) s at {SS} (ps)")
    handles = [
        Line2D([], [], linestyle="none", marker="s", markersize=SLICE_SIZE, color="0.2", label="Uprise slice"),
        Line2D([], [], linestyle="none", marker="o", markersize=KIT_SIZE, color="0.2", label="kit hd cell"),
        Line2D([], [], linestyle="none", marker="o", markersize=KIT_SIZE, color="0.2", label="tap-loaded (filled)"),
        Line2D([], [], linestyle="none", marker="o", markersize=KIT_SIZE, color="0.2", markerfacecolor="white",
               markeredgewidth=EDGE, label="bare (open)"),
    ]
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    figure.tight_layout()
    draw_labels(figure, axes, marks)
    return figure


def sizing_figure(rows, reference):
    """Per-slice sigma at ss of every sizing point against its own area and against its delay."""
    figure = Figure(figsize=(9.6, 4.4), dpi=DPI)
    FigureCanvasAgg(figure)
    area_axes, delay_axes = figure.subplots(1, 2)
    colour = {"std": SLICES[0], "lvt": SLICES[1]}
    placed = []
    for axes, key, label in ((area_axes, "own_area", "own area of the slice (um2)"),
                             (delay_axes, "delay_ss", f"mean slice delay at {SS} (ps)")):
        marks = []
        for row in rows:
            mark = Mark(number(row[key], f"{row['name']} {key}"), number(row["sigma"], f"{row['name']} sigma"),
                        f"f{row['fingers']} L{row['length']:g}" + ("" if row["wp"] == topologies.SIZING_WP[row["flavour"]]
                                                                     else f" p{row['wp']:g}"),
                        SLICE_SIZE, colour=ink(colour[row["flavour"]]))
            dot(axes, mark, colour[row["flavour"]], row["fingers"] == 1, "s" if row["flavour"] == "std" else "o")
            marks.append(mark)
        axes.axhline(reference / 4, color="black", linewidth=0.8, linestyle="--")
        xs, ys = [mark.x for mark in marks], [mark.y for mark in marks] + [reference / 4]
        axes.set_xlim(min(xs) * 0.9, max(xs) * 1.1)
        axes.set_ylim(0, max(ys) * 1.2)
        axes.set_xlabel(label)
        axes.set_ylabel(f"per-slice sigma of rise minus fall at {SS} (ps)")
        placed.append((axes, marks))
    handles = [
        Line2D([], [], linestyle="none", marker="s", markersize=SLICE_SIZE, color=colour["std"], label="nfet_01v8"),
        Line2D([], [], linestyle="none", marker="o", markersize=SLICE_SIZE, color=colour["lvt"], label="nfet_01v8_lvt"),
        Line2D([], [], linestyle="none", marker="o", markersize=SLICE_SIZE, color="0.2", markerfacecolor="white",
               markeredgewidth=EDGE, label="two fingers (open)"),
        Line2D([], [], color="black", linewidth=0.8, linestyle="--", label="a quarter of std_1"),
    ]
    delay_axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    figure.tight_layout()
    for axes, marks in placed:
        draw_labels(figure, axes, marks)
    return figure


def save(figure, path):
    figure.savefig(path, metadata=METADATA)


def draw(entries, kit, folder, ranked=None):
    """The study's plots; the duty loss only where the mismatch run ranks."""
    folder = Path(folder)
    paths = [folder / "study_imbalance.svg", folder / "study_delay_area.svg", folder / "study_balance_density.svg"]
    imbalance(entries, paths[0])
    save(delay_area_figure(entries, kit), paths[1])
    save(balance_density_figure(entries, kit), paths[2])
    if ranked:
        paths.append(folder / "study_duty_loss.svg")
        save(duty_loss_figure(ranked, colours(entries, kit)), paths[-1])
    return paths
