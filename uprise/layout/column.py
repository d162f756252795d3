# ----------------------------------------------------------------------------
# column.py : eight stacked delay slices with labelled taps
# ----------------------------------------------------------------------------
from uprise import frame
from uprise.layout.rules import snap
from uprise.magic import MagCell

SLICES = 8


def col8(topology):
    width, height = frame.WIDTH, frame.HEIGHT
    total = snap(SLICES * height)
    cell = MagCell(topology.column)
    for k in range(SLICES):
        cell.use(topology.cell, f"x{k + 1}", 0, snap(k * height))

    # rails and tap labels drawn in the column itself, so every label sits on its own paint
    cell.rect("metal1", 0, 0, frame.RAIL, total)
    cell.rect("metal1", width - frame.RAIL, 0, width, total)
    cell.label("metal1", 0, 0, frame.RAIL, total, "VGND", port=2)
    cell.label("metal1", width - frame.RAIL, 0, width, total, "VPWR", port=3)
    x0, x1 = snap(frame.X_IO - frame.W_IO / 2), snap(frame.X_IO + frame.W_IO / 2)
    cell.rect("metal2", x0, 0, x1, 0.14)
    cell.label("metal2", x0, 0, x1, 0.14, "A", port=1, direction="input")
    cell.rect("metal2", x0, snap(total - 0.14), x1, total)
    cell.label("metal2", x0, snap(total - 0.14), x1, total, "X", port=4, direction="output")
    for k in range(1, SLICES):
        y = snap(k * height)
        cell.rect("metal2", x0, snap(y - 0.07), x1, snap(y + 0.07))
        cell.label("metal2", x0, snap(y - 0.07), x1, snap(y + 0.07), f"t{k}")

    cell.properties["FIXED_BBOX"] = f"0 0 {round(width * 200)} {round(total * 200)}"
    cell.properties["LEFclass"] = "BLOCK"
    return cell
