# ----------------------------------------------------------------------------
# slice.py : layout of the delay slices
# ----------------------------------------------------------------------------
from uprise import frame
from uprise.layout import rules as r
from uprise.layout.rules import snap
from uprise.magic import LayoutError, MagCell

W, H = frame.WIDTH, frame.HEIGHT
PORTS = ["A", "VGND", "VPWR", "X"]

# Strips start here, so both stand clear of the p-diffusion keep-out
STRIP_Y = (0.27, 1.88)

# Gate contact lanes: left of the n strip and right of the p strip
LANE_LEFT = frame.X_IO
TAP_P = (0.13, 0.41)          # psdm stays inside x = 0
TAP_N = (W - 0.46, W - 0.18)


# ============================================================================
# Frame check
# ============================================================================

def check_frame(cell):
    """Refuses any shape that enters a y keep-out or leaves the outline."""
    for layer, boxes in cell.rects.items():
        for box in cell.shapes(layer):
            x0, y0, x1, y1 = box
            if x0 < -1e-9 or x1 > W + 1e-9 or y0 < -1e-9 or y1 > H + 1e-9:
                raise LayoutError(f"{cell.name}: {layer} {box} leaves the {W} x {H} um frame")
            bands = frame.EDGE_LAYERS.get(layer, [])
            if any(b0 - 1e-9 <= x0 and x1 <= b1 + 1e-9 for b0, b1 in bands):
                continue
            key = frame.KEEPOUT_OF.get(layer)
            if key is None:
                if y0 < 1e-9 or y1 > H - 1e-9:
                    raise LayoutError(f"{cell.name}: {layer} {box} reaches a y edge")
                continue
            keep = frame.KEEPOUT[key]
            if y0 < keep - 1e-9 or y1 > H - keep + 1e-9:
                raise LayoutError(
                    f"{cell.name}: {layer} {box} is within {keep} um of a y edge")
    return cell


# ============================================================================
# Common pieces
# ============================================================================

def frame_cell(name):
    cell = MagCell(name)
    cell.rect("metal1", 0, 0, frame.RAIL, H)
    cell.rect("metal1", W - frame.RAIL, 0, W, H)
    cell.rect("nwell", frame.X_NWELL, 0, W, H)
    cell.rect("pwell", 0, 0, frame.X_NWELL, H)
    cell.label("metal1", 0, 0, frame.RAIL, H, "VGND", port=2)
    cell.label("metal1", W - frame.RAIL, 0, W, H, "VPWR", port=3)
    tap(cell, "psubdiff", "psubdiffcont", TAP_P, frame.KEEPOUT["psubdiff"])
    tap(cell, "nsubdiff", "nsubdiffcont", TAP_N, frame.KEEPOUT["nsubdiff"])
    cell.properties["FIXED_BBOX"] = f"0 0 {round(W * 200)} {round(H * 200)}"
    cell.properties["LEFclass"] = "BLOCK"
    return cell


def tap(cell, diff, cont, xs, keep):
    """Full-height tap under a rail, contacted up to the rail."""
    y0, y1 = keep, H - keep
    cell.rect(diff, xs[0], y0, xs[1], y1)
    lx = contacts_x = r.contacts_across(xs[0], xs[1], margin=0.04)[0]
    ys = r.contacts_across(y0, y1, margin=r.TAP_END)
    for y in ys:
        cell.rect(cont, contacts_x, y, contacts_x + r.LICON, y + r.LICON)
    cell.rect("locali", lx, ys[0] - r.LI_END, lx + r.LICON, ys[-1] + r.LICON + r.LI_END)
    for y in r.contacts_across(ys[0], ys[-1] + r.LICON, size=r.MCON, pitch=r.MCON_PITCH, margin=0):
        cell.rect("viali", lx, y, lx + r.MCON, y + r.MCON)


def via_stack(cell, x, y, up):
    """mcon, met1, via1 and met2 at (x, y), met2 running to the near y edge."""
    half = r.MCON / 2
    cell.rect("viali", snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    v = r.VIA_DRAWN / 2
    extra = r.M1_VIA_END - r.M1_VIA
    cell.rect("metal1", snap(x - v - extra), snap(y - v), snap(x + v + extra), snap(y + v))
    cell.rect("via1", snap(x - v), snap(y - v), snap(x + v), snap(y + v))
    w = frame.W_IO / 2
    if up:
        cell.rect("metal2", snap(x - w), snap(y - v - extra), snap(x + w), H)
    else:
        cell.rect("metal2", snap(x - w), 0, snap(x + w), snap(y + v + extra))


def gate_contact(cell, x, yc):
    """Poly contact centred on (x, yc), with its poly pad and li."""
    h = r.LICON / 2
    cell.rect("poly", snap(x - h - r.PC_POLY_END), snap(yc - h - r.PC_POLY),
              snap(x + h + r.PC_POLY_END), snap(yc + h + r.PC_POLY))
    cell.rect("polycont", snap(x - h), snap(yc - h), snap(x + h), snap(yc + h))


def strip(cell, kind, x0, x1, y0):
    """One diffusion strip of two stages; returns contact x positions."""
    diff, cont = ("ndiff", "ndiffc") if kind == "n" else ("pdiff", "pdiffc")
    cell.rect(diff, x0, y0, x1, snap(y0 + r.STRIP_LENGTH))
    xs = r.contacts_across(x0, x1)
    for row in ("da", "s", "db"):
        y = snap(y0 + r.STRIP_ROWS[row])
        for x in xs:
            cell.rect(cont, x, y, snap(x + r.LICON), snap(y + r.LICON))
    return xs


# ============================================================================
# Four inverters, two strips of two stages each
# ============================================================================

def dly4_std(topology):
    cell = frame_cell(topology.cell)
    xn0 = snap(LANE_LEFT + r.LICON / 2 + r.PC_TO_DIFF)
    xn1 = snap(xn0 + topology.wn)
    xp0 = snap(frame.X_NWELL + 0.18)
    xp1 = snap(xp0 + topology.wp)
    lane_right = snap(xp1 + r.PC_TO_PDIFF + r.LICON / 2)
    if xn1 + 0.34 > frame.X_NWELL + 1e-9:
        raise LayoutError(f"{cell.name}: n strip ends {xn1} um, too near the n-well")
    if lane_right + r.LICON / 2 + r.PC_TO_DIFF > TAP_N[0] + 1e-9:
        raise LayoutError(f"{cell.name}: p strip of {topology.wp} um does not fit the frame")

    h = r.LICON / 2
    for number, y0 in enumerate(STRIP_Y):
        nxs = strip(cell, "n", xn0, xn1, y0)
        pxs = strip(cell, "p", xp0, xp1, y0)
        row = {k: snap(y0 + v) for k, v in r.STRIP_ROWS.items()}

        # gates: stage a contacted in the left lane, stage b in the right lane
        for gate, lane in (("ga", LANE_LEFT), ("gb", lane_right)):
            yg0, yg1 = row[gate], snap(row[gate] + frame.GATE_L)
            yc = snap(row[gate] + frame.GATE_L / 2)
            if lane == LANE_LEFT:
                cell.rect("poly", snap(lane - h - r.PC_POLY_END), yg0, snap(xp1 + r.POLY_END), yg1)
            else:
                cell.rect("poly", snap(xn0 - r.POLY_END), yg0, snap(lane + h + r.PC_POLY_END), yg1)
            gate_contact(cell, lane, yc)

        # sources to the rails on met1
        ys0, ys1 = row["s"], snap(row["s"] + r.LICON)
        cell.rect("locali", nxs[0], snap(ys0 - r.LI_END), snap(nxs[-1] + r.LICON), snap(ys1 + r.LI_END))
        cell.rect("locali", pxs[0], snap(ys0 - r.LI_END), snap(pxs[-1] + r.LICON), snap(ys1 + r.LI_END))
        for x in nxs[::2] + pxs[::2]:
            cell.rect("viali", x, ys0, snap(x + r.MCON), ys1)
        cell.rect("metal1", 0, snap(ys0 - r.M1_MCON), snap(nxs[-1] + r.LICON + r.M1_MCON_END), snap(ys1 + r.M1_MCON))
        cell.rect("metal1", snap(pxs[0] - r.M1_MCON_END), snap(ys0 - r.M1_MCON), W, snap(ys1 + r.M1_MCON))

        # drain a: output of the lower stage, to the right lane
        yd0, yd1 = row["da"], snap(row["da"] + r.LICON)
        cell.rect("locali", snap(nxs[0] - r.LI_END), yd0, snap(lane_right + h), yd1)
        pc_top = snap(row["gb"] + frame.GATE_L / 2 + h)
        cell.rect("locali", snap(lane_right - h), yd0, snap(lane_right + h), snap(pc_top + r.LI_END))

        # drain b: output of the upper stage, to the left lane
        yd0, yd1 = row["db"], snap(row["db"] + r.LICON)
        cell.rect("locali", snap(LANE_LEFT - h), yd0, snap(pxs[-1] + r.LICON + r.LI_END), yd1)

    # left lane: A up to gate 1, n2 up to gate 3, X out at drain 4
    lower = {k: snap(STRIP_Y[0] + v) for k, v in r.STRIP_ROWS.items()}
    upper = {k: snap(STRIP_Y[1] + v) for k, v in r.STRIP_ROWS.items()}
    top1 = snap(lower["ga"] + frame.GATE_L / 2 + h + r.LI_END)
    top3 = snap(upper["ga"] + frame.GATE_L / 2 + h + r.LI_END)
    cell.rect("locali", snap(LANE_LEFT - h), lower["da"], snap(LANE_LEFT + h), top1)
    cell.rect("locali", snap(LANE_LEFT - h), lower["db"], snap(LANE_LEFT + h), top3)
    via_stack(cell, LANE_LEFT, snap(lower["da"] + h), up=False)
    via_stack(cell, LANE_LEFT, snap(upper["db"] + h), up=True)

    w = frame.W_IO / 2
    cell.label("metal2", snap(frame.X_IO - w), 0, snap(frame.X_IO + w), 0.14, "A", port=1, direction="input")
    cell.label("metal2", snap(frame.X_IO - w), snap(H - 0.14), snap(frame.X_IO + w), H, "X", port=4,
               direction="output")
    return check_frame(cell)


GENERATORS = {1: dly4_std}


def generate(topology):
    return GENERATORS[topology.stack](topology)
