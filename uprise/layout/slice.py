# ----------------------------------------------------------------------------
# slice.py : layout of the delay slices
# ----------------------------------------------------------------------------
from uprise import frame
from uprise.layout import rules as r
from uprise.layout.rules import snap
from uprise.magic import LayoutError, MagCell, units

W, H = frame.WIDTH, frame.HEIGHT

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
    for layer in cell.rects:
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
    cell.properties["FIXED_BBOX"] = f"0 0 {units(W)} {units(H)}"
    cell.properties["LEFclass"] = "BLOCK"
    return cell


def tap(cell, diff, cont, xs, keep):
    """Full-height tap under a rail, contacted up to the rail."""
    y0, y1 = keep, H - keep
    cell.rect(diff, xs[0], y0, xs[1], y1)
    lx = r.contacts_across(xs[0], xs[1], margin=0.04)[0]
    ys = r.contacts_across(y0, y1, margin=r.TAP_END)
    for y in ys:
        cell.rect(cont, lx, y, lx + r.LICON, y + r.LICON)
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


def io_labels(cell, x_out=frame.X_IO):
    w = frame.W_IO / 2
    cell.label("metal2", snap(frame.X_IO - w), 0, snap(frame.X_IO + w), 0.14, "A", port=1, direction="input")
    cell.label("metal2", snap(x_out - w), snap(H - 0.14), snap(x_out + w), H, "X", port=4, direction="output")


def strip(cell, kind, x0, x1, y0, rows=r.STRIP_ROWS, length=r.STRIP_LENGTH):
    """One diffusion strip of two stages; returns contact x positions."""
    diff, cont = ("ndiff", "ndiffc") if kind == "n" else ("pdiff", "pdiffc")
    cell.rect(diff, x0, y0, x1, snap(y0 + length))
    xs = r.contacts_across(x0, x1)
    for row in ("da", "s", "db"):
        y = snap(y0 + rows[row])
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

    io_labels(cell)
    return check_frame(cell)


# ============================================================================
# Four inverters of stacked pairs, four strips of two stages each
# ============================================================================

def gate_pair(cell, x, y0, y1, contact_y):
    """Poly bar at x joining the two gates of a stack, contacted at contact_y."""
    h = r.LICON / 2
    pad = h + r.PC_POLY
    cell.rect("poly", snap(x - pad), y0, snap(x + pad), y1)
    cell.rect("polycont", snap(x - h), contact_y, snap(x + h), snap(contact_y + r.LICON))


def gate_rows(cell, y0, x0, x1):
    """The two gates of a stack, as poly rows from x0 to x1."""
    top = snap(y0 + frame.GATE_L)
    cell.rect("poly", x0, y0, x1, top)
    cell.rect("poly", x0, snap(top + r.POLY_SPACE), x1, snap(top + r.POLY_SPACE + frame.GATE_L))


def source_to_rail(cell, kind, xs, y):
    cell.rect("locali", snap(xs[0] - r.LI_END), y, snap(xs[-1] + r.LICON + r.LI_END), snap(y + r.LICON))
    for x in xs[::2]:
        cell.rect("viali", x, y, snap(x + r.MCON), snap(y + r.MCON))
    y0, y1 = snap(y - r.M1_MCON), snap(y + r.LICON + r.M1_MCON)
    if kind == "n":
        cell.rect("metal1", 0, y0, snap(xs[-1] + r.LICON + r.M1_MCON_END), y1)
    else:
        cell.rect("metal1", snap(xs[0] - r.M1_MCON_END), y0, W, y1)


def dly4_stk(topology):
    cell = frame_cell(topology.cell)
    h = r.LICON / 2
    pair = snap(r.GATE_PAIR)
    pad = snap(h + r.PC_POLY)
    n_lane = r.PC_TO_DIFF + r.LICON + r.PC_POLY + r.POLY_SPACE + r.POLY_END
    p_lane = r.PC_TO_PDIFF + r.LICON + r.PC_POLY + r.POLY_SPACE + r.POLY_END

    # strip columns in x: na, nb, pb, pa
    na0 = snap(LANE_LEFT + h + r.PC_TO_DIFF)
    na1 = snap(na0 + topology.wn)
    nb0 = snap(na1 + n_lane)
    nb1 = snap(nb0 + topology.wn)
    pb0 = snap(frame.X_NWELL + 0.18)
    pb1 = snap(pb0 + topology.wp)
    pa0 = snap(pb1 + p_lane)
    pa1 = snap(pa0 + topology.wp)

    # gate contact lanes and the met1 hop in the n-p gap
    lane_na = snap(na1 + r.PC_TO_DIFF + h)
    lane_nb = snap(nb0 - r.PC_TO_DIFF - h)
    lane_pb = snap(pb1 + r.PC_TO_PDIFF + h)
    lane_right = snap(pa1 + r.PC_TO_PDIFF + h)
    hop = snap((nb1 + pb0) / 2)

    if nb1 + 0.34 > frame.X_NWELL + 1e-9:
        raise LayoutError(f"{cell.name}: inner n strip ends {nb1} um, too near the n-well")
    if lane_right + h + r.PC_TO_DIFF > TAP_N[0] + 1e-9:
        raise LayoutError(f"{cell.name}: p strips of {topology.wp} um do not fit the frame")

    # outer strips low, inner strips high, both inside the p-diffusion keep-out
    outer = frame.KEEPOUT["pdiff"]
    inner = snap(H - frame.KEEPOUT["pdiff"] - r.STACK_LENGTH)
    low = {k: snap(outer + v) for k, v in r.STACK_ROWS.items()}
    high = {k: snap(inner + v) for k, v in r.STACK_ROWS.items()}
    nxa = strip(cell, "n", na0, na1, outer, r.STACK_ROWS, r.STACK_LENGTH)
    pxa = strip(cell, "p", pa0, pa1, outer, r.STACK_ROWS, r.STACK_LENGTH)
    nxb = strip(cell, "n", nb0, nb1, inner, r.STACK_ROWS, r.STACK_LENGTH)
    pxb = strip(cell, "p", pb0, pb1, inner, r.STACK_ROWS, r.STACK_LENGTH)

    # The n2 link crosses the inner strips on li1 between their drain and
    # source rows, so the stage 2 contacts sit one li space below it.
    cross = snap(high["s"] - r.LI_SPACE - r.LICON)
    contact2 = snap(cross - r.LI_SPACE - r.LICON)
    contact1 = snap(low["ga"] + pair / 2 - h)
    contact4 = snap(high["gb"] + pair / 2 - h)
    if contact2 < low["gb"] + r.PC_POLY - 1e-9 or cross + r.LICON > high["ga"] + pair - r.PC_POLY + 1e-9:
        raise LayoutError(f"{cell.name}: gate contacts leave their poly bars")

    # stage 1: outer gates, one poly row each from the left lane to pa
    gate_rows(cell, low["ga"], snap(LANE_LEFT - pad), snap(pa1 + r.POLY_END))
    gate_pair(cell, LANE_LEFT, low["ga"], snap(low["ga"] + pair), contact1)

    # stage 2: outer gates, na from its lane and pa from the right lane
    gate_rows(cell, low["gb"], snap(na0 - r.POLY_END), snap(lane_na + pad))
    gate_pair(cell, lane_na, low["gb"], snap(low["gb"] + pair), contact2)
    gate_rows(cell, low["gb"], snap(pa0 - r.POLY_END), snap(lane_right + pad))
    gate_pair(cell, lane_right, low["gb"], snap(low["gb"] + pair), contact2)

    # stage 3: inner gates, contacted beside pb
    gate_rows(cell, high["ga"], snap(nb0 - r.POLY_END), snap(lane_pb + pad))
    gate_pair(cell, lane_pb, high["ga"], snap(high["ga"] + pair), cross)

    # stage 4: inner gates, contacted beside nb
    gate_rows(cell, high["gb"], snap(lane_nb - pad), snap(pb1 + r.POLY_END))
    gate_pair(cell, lane_nb, high["gb"], snap(high["gb"] + pair), contact4)

    # sources to the rails on met1
    source_to_rail(cell, "n", nxa, low["s"])
    source_to_rail(cell, "p", pxa, low["s"])
    source_to_rail(cell, "n", nxb, high["s"])
    source_to_rail(cell, "p", pxb, high["s"])

    # A: I/O track up to the stage 1 contact
    via_stack(cell, LANE_LEFT, snap(low["da"] + h), up=False)
    cell.rect("locali", snap(LANE_LEFT - h), low["da"], snap(LANE_LEFT + h),
              snap(contact1 + r.LICON + r.LI_END))

    # n1: outer drains a, along the bottom to both stage 2 contacts
    cell.rect("locali", snap(nxa[0] - r.LI_END), low["da"], snap(lane_right + h), snap(low["da"] + r.LICON))
    cell.rect("locali", snap(lane_na - h), low["da"], snap(lane_na + h), snap(contact2 + r.LICON))
    cell.rect("locali", snap(lane_na - h - r.LI_END), contact2, snap(lane_na + h + r.LI_END),
              snap(contact2 + r.LICON))
    cell.rect("locali", snap(lane_right - h), low["da"], snap(lane_right + h),
              snap(contact2 + r.LICON + r.LI_END))

    # n2: outer drains b, across the inner strips to the stage 3 contact
    for xs in (nxa, pxa):
        cell.rect("locali", snap(xs[0] - r.LI_END), low["db"], snap(xs[-1] + r.LICON + r.LI_END),
                  snap(low["db"] + r.LICON))
    cell.rect("locali", snap(nxa[0] - r.LI_END), cross, snap(pxa[-1] + r.LICON + r.LI_END),
              snap(cross + r.LICON))

    # n3: inner drains a, over n2 on a met1 hop in the n-p gap to the stage 4 contact
    cell.rect("locali", snap(nxb[0] - r.LI_END), high["da"], snap(pxb[-1] + r.LICON + r.LI_END),
              snap(high["da"] + r.LICON))
    for y in (high["da"], contact4):
        cell.rect("viali", snap(hop - h), y, snap(hop + h), snap(y + r.MCON))
    cell.rect("metal1", snap(hop - h - r.M1_MCON), snap(high["da"] - r.M1_MCON_END),
              snap(hop + h + r.M1_MCON), snap(contact4 + r.MCON + r.M1_MCON_END))
    cell.rect("locali", snap(lane_nb - h - r.LI_END), contact4, snap(hop + h), snap(contact4 + r.LICON))

    # X: inner drains b, along the top to the I/O track
    cell.rect("locali", snap(LANE_LEFT - h), high["db"], snap(pxb[-1] + r.LICON + r.LI_END),
              snap(high["db"] + r.LICON))
    via_stack(cell, LANE_LEFT, snap(high["db"] + h), up=True)

    io_labels(cell)
    return check_frame(cell)


GENERATORS = {1: dly4_std, 2: dly4_stk}


def generate(topology):
    return GENERATORS[topology.stack](topology)
