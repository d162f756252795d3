# ----------------------------------------------------------------------------
# chain.py : layout of the inverter chains in the slice frame
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from uprise import frame
from uprise.layout import pieces
from uprise.layout import rules as r
from uprise.layout.rules import snap
from uprise.magic import LayoutError

H = frame.HEIGHT
HALF = r.LICON / 2


# ============================================================================
# Islands of a chain
# ============================================================================

def islands(topology):
    """One island per stage; the cap units of a node sit ahead of the stage that it drives."""
    result = []
    caps_in = 0
    for stage in topology.stages:
        items = []
        for _ in range(caps_in):
            items += [("S", r.LICON), ("G", topology.cap_l)]
        # fingers alternate about shared columns: S G D, S G D G S, S G D G S G D
        gates = [("G", stage.l)] * stage.stack
        items += [("S", r.LICON)]
        for finger in range(stage.fingers):
            items += gates + [("D" if finger % 2 == 0 else "S", r.LICON)]
        result.append(pieces.Island(stage.wn, stage.wp, items))
        caps_in = stage.caps
    x = pieces.X_FIRST
    for island in result:
        x = snap(island.place(x) + r.DIFF_SPACE)
    return result


def need(topology):
    """Width that the chain needs, with the frame's margin on the right, or past its last comb."""
    chain = islands(topology)
    width = snap(chain[-1].x1 + frame.WIDTH - pieces.X_LAST)
    for comb in combs(topology, chain):
        width = max(width, snap(comb.x1 + r.M1_SPACE + frame.RAIL))
    return width


# ============================================================================
# Trim combs
# ============================================================================

@dataclass
class Comb:
    """A trim on one node: its spine from the gate row and its fingers' extent in x."""
    trim: object
    spine: tuple
    x0: float
    x1: float


def combs(topology, chain):
    """Each trim's spine sits on its node's link, midway from the drain column to the next contact."""
    result = []
    for trim in topology.trims:
        source, target = chain[trim.node - 1], chain[trim.node]
        x = snap((source.drain + target.pad + r.LICON) / 2 - r.MCON / 2)
        spine = (snap(x - r.M1_MCON), snap(x + r.MCON + r.M1_MCON))
        span = snap(2 * trim.fingers * frame.TRIM_PITCH + frame.TRIM_WIDTH)
        x0 = spine[0] if trim.side == "right" else snap(spine[0] - span + frame.TRIM_WIDTH)
        result.append(Comb(trim, spine, x0, snap(x0 + span)))
    return result


def check_combs(name, found):
    """Every comb between the rails' spacing, and clear of the other combs and spines."""
    low, high = snap(frame.RAIL + r.M1_SPACE), snap(frame.WIDTH - frame.RAIL - r.M1_SPACE)
    for comb in found:
        if comb.x0 < low - 1e-9 or comb.x1 > high + 1e-9:
            raise LayoutError(f"{name}: the trim on node {comb.trim.node} runs from {comb.x0} to {comb.x1} um, "
                              f"outside {low} to {high} um")
        for other in found:
            # the two combs of one node share its spine
            if other is comb or other.trim.node == comb.trim.node:
                continue
            for x0, x1 in ((other.x0, other.x1), other.spine):
                if comb.x0 < x1 + r.M1_SPACE - 1e-9 and x0 < comb.x1 + r.M1_SPACE - 1e-9:
                    raise LayoutError(f"{name}: the trim on node {comb.trim.node} runs into the trim on "
                                      f"node {other.trim.node}")


def draw_comb(cell, comb):
    """Node fingers up from a bar, between fingers hung from the VPWR strap."""
    trim = comb.trim
    x = snap(comb.spine[0] + r.M1_MCON)
    cell.rect("viali", x, snap(frame.Y_GATE - r.MCON / 2), snap(x + r.MCON), snap(frame.Y_GATE + r.MCON / 2))
    cell.rect("metal1", comb.spine[0], snap(frame.Y_GATE - r.MCON / 2 - r.M1_MCON_END), comb.spine[1],
              frame.TRIM_BAR[1])
    cell.rect("metal1", comb.x0, frame.TRIM_BAR[0], comb.x1, frame.TRIM_BAR[1])
    top = snap(frame.TRIM_LOW + trim.length)
    for k in range(2 * trim.fingers + 1):
        x = snap(comb.x0 + k * frame.TRIM_PITCH)
        if k % 2:
            cell.rect("metal1", x, frame.TRIM_LOW, snap(x + frame.TRIM_WIDTH), frame.STRAP_VPWR[0])
        else:
            cell.rect("metal1", x, frame.TRIM_BAR[0], snap(x + frame.TRIM_WIDTH), top)


# ============================================================================
# Drawing
# ============================================================================

def draw_island(cell, island, topology):
    n_rows = pieces.rows(frame.Y_NDIFF, island.wn)
    p_rows = pieces.rows(frame.Y_PDIFF, island.wp)
    n_top = snap(frame.Y_NDIFF + island.wn)
    p_top = snap(frame.Y_PDIFF + island.wp)
    pad_bottom = snap(frame.Y_GATE - HALF - r.LI_END)
    pad_top = snap(frame.Y_GATE + HALF + r.LI_END)
    if n_top + r.PC_TO_DIFF > frame.Y_GATE - HALF + 1e-9 or n_rows[-1] + r.LICON + r.LI_END + r.LI_SPACE > pad_bottom + 1e-9:
        raise LayoutError(f"{cell.name}: an nfet of {island.wn} um reaches the gate contact row")
    if p_rows[0] - r.LI_END - r.LI_SPACE < pad_top - 1e-9:
        raise LayoutError(f"{cell.name}: a pfet of {island.wp} um puts its first contact too near the gate row")
    if p_top + r.POLY_END > H - frame.KEEPOUT["poly"][1] + 1e-9:
        raise LayoutError(f"{cell.name}: a pfet of {island.wp} um leaves no room for its end cap")

    cell.rect("ndiff", island.x0, frame.Y_NDIFF, island.x1, n_top)
    cell.rect("pdiff", island.x0, frame.Y_PDIFF, island.x1, p_top)

    # diffusion contacts, sources down or up to their straps, drains across the gap
    for (kind, _), x in zip(island.items, island.xs):
        if kind == "G":
            continue
        x1 = snap(x + r.LICON)
        for y in n_rows:
            cell.rect("ndiffc", x, y, x1, snap(y + r.LICON))
        for y in p_rows:
            cell.rect("pdiffc", x, y, x1, snap(y + r.LICON))
        n_end = snap(n_rows[-1] + r.LICON + r.LI_END)
        p_end = snap(p_rows[0] - r.LI_END)
        if kind == "S":
            low, _ = pieces.strap_mcon(cell, x, "VGND")
            cell.rect("locali", x, low, x1, n_end)
            _, high = pieces.strap_mcon(cell, x, "VPWR")
            cell.rect("locali", x, p_end, x1, high)
        else:
            cell.rect("locali", x, snap(n_rows[0] - r.LI_END), x1, snap(p_rows[-1] + r.LICON + r.LI_END))

    # gates, joined in the gate row by one bar that carries the contact
    gates = [(x, size) for (kind, size), x in zip(island.items, island.xs) if kind == "G"]
    for x, length in gates:
        cell.rect("poly", x, snap(frame.Y_NDIFF - r.POLY_END), snap(x + length), snap(p_top + r.POLY_END))
    # a flavour other than the plain devices is drawn as its own Magic type over each gate
    for kind, y0, y1 in ((topology.nfet, frame.Y_NDIFF, n_top), (topology.pfet, frame.Y_PDIFF, p_top)):
        device = frame.DEVICE_TYPE.get(kind)
        for x, length in gates if device else ():
            cell.rect(device, x, y0, snap(x + length), y1)
    x_end = snap(gates[-1][0] + gates[-1][1])
    cell.rect("poly", snap(island.pad - r.PC_POLY), snap(frame.Y_GATE - HALF - r.PC_POLY_END),
              x_end, snap(frame.Y_GATE + HALF + r.PC_POLY_END))
    pieces.gate_contact(cell, island.pad)


def link(cell, source, target):
    """li along the gate row from one island's drain column to the next island's contact."""
    cell.rect("locali", source.drain, snap(frame.Y_GATE - HALF), snap(target.pad + r.LICON),
              snap(frame.Y_GATE + HALF))


def generate(topology):
    cell = pieces.frame_cell(topology.cell)
    chain = islands(topology)
    if chain[-1].x1 > pieces.X_LAST + 1e-9:
        raise LayoutError(f"{cell.name}: the chain ends at {chain[-1].x1} um, past {pieces.X_LAST} um")
    if abs(chain[0].pad + HALF - frame.X_IO) > 1e-9:
        raise LayoutError(f"{cell.name}: the first gate contact is not on the I/O track")

    for island in chain:
        draw_island(cell, island, topology)
    for source, target in zip(chain, chain[1:]):
        link(cell, source, target)
    found = combs(topology, chain)
    check_combs(cell.name, found)
    for comb in found:
        draw_comb(cell, comb)

    pieces.input_a(cell)
    pieces.output_x(cell, snap(chain[-1].drain + HALF))
    pieces.io_labels(cell)
    return pieces.check_frame(cell)
