# ----------------------------------------------------------------------------
# column.py : study column of eight slices between buffers and end caps
# ----------------------------------------------------------------------------
from uprise import frame, topologies
from uprise.layout.rules import snap
from uprise.magic import LayoutError, MagCell

SLICES = 8
PIN = 0.14


def positions(topology):
    """(instance, cell) from the bottom up: end cap, entry buffer, slices, exit buffer, end cap."""
    if topology.kind != "slice":
        raise LayoutError(f"a column holds delay slices, not the {topology.kind} {topology.cell}")
    end = topologies.get(topologies.COLUMN_END).cell
    buffer = topologies.column_buffer(topology).cell
    return ([("xend1", end), ("xbuf1", buffer)]
            + [(f"x{k}", topology.cell) for k in range(1, SLICES + 1)]
            + [("xbuf2", buffer), ("xend2", end)])


def tap_heights():
    """t0 sits above the entry buffer, t8 below the exit buffer."""
    return {f"t{k}": snap((k + 2) * frame.HEIGHT) for k in range(SLICES + 1)}


# Abutment trial of the flavours: slices stacked so that every ordered pair of
# std_1, hvt_1 and lvt_1 meets once, each flavour above itself too, between
# end caps. It is drawn for drc only and is not a library cell.
STACKS = {
    "uprise_trial_flavours": ("std_1", "std_1", "hvt_1", "hvt_1", "lvt_1", "lvt_1",
                              "std_1", "lvt_1", "hvt_1", "std_1"),
}


def pairs(names):
    """Ordered pairs (below, above) that a stack of slices abuts."""
    return set(zip(names, names[1:]))


def stack(name, names):
    """Slices of the table from the bottom up, between end caps, with the rails drawn through."""
    end = topologies.get(topologies.COLUMN_END).cell
    cells = [end] + [topologies.get(slice_name).cell for slice_name in names] + [end]
    cell = MagCell(name)
    for k, used in enumerate(cells):
        cell.use(used, f"x{k}", 0, snap(k * frame.HEIGHT))
    total = snap(len(cells) * frame.HEIGHT)
    cell.rect("metal1", 0, 0, frame.RAIL, total)
    cell.rect("metal1", frame.WIDTH - frame.RAIL, 0, frame.WIDTH, total)
    cell.label("metal1", 0, 0, frame.RAIL, total, "VGND", port=2)
    cell.label("metal1", frame.WIDTH - frame.RAIL, 0, frame.WIDTH, total, "VPWR", port=3)
    cell.properties["FIXED_BBOX"] = f"0 0 {round(frame.WIDTH * 200)} {round(total * 200)}"
    return cell


def col8(topology):
    width = frame.WIDTH
    placed = positions(topology)
    total = snap(len(placed) * frame.HEIGHT)
    cell = MagCell(topology.column)
    for k, (instance, name) in enumerate(placed):
        cell.use(name, instance, 0, snap(k * frame.HEIGHT))

    # rails and labels drawn in the column itself, so every label sits on its own paint
    cell.rect("metal1", 0, 0, frame.RAIL, total)
    cell.rect("metal1", width - frame.RAIL, 0, width, total)
    cell.label("metal1", 0, 0, frame.RAIL, total, "VGND", port=2)
    cell.label("metal1", width - frame.RAIL, 0, width, total, "VPWR", port=3)
    x0, x1 = snap(frame.X_IO - frame.W_IO / 2), snap(frame.X_IO + frame.W_IO / 2)
    cell.rect("metal2", x0, 0, x1, PIN)
    cell.label("metal2", x0, 0, x1, PIN, "A", port=1, direction="input")
    cell.rect("metal2", x0, snap(total - PIN), x1, total)
    cell.label("metal2", x0, snap(total - PIN), x1, total, "X", port=4, direction="output")
    for name, y in tap_heights().items():
        cell.rect("metal2", x0, snap(y - PIN / 2), x1, snap(y + PIN / 2))
        cell.label("metal2", x0, snap(y - PIN / 2), x1, snap(y + PIN / 2), name)

    cell.properties["FIXED_BBOX"] = f"0 0 {round(width * 200)} {round(total * 200)}"
    cell.properties["LEFclass"] = "BLOCK"
    return cell
