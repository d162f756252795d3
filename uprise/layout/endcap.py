# ----------------------------------------------------------------------------
# endcap.py : end cap with decap, taps and the I/O track
# ----------------------------------------------------------------------------
from uprise import frame
from uprise.layout import pieces
from uprise.layout import rules as r
from uprise.layout.rules import snap
from uprise.magic import LayoutError

H = frame.HEIGHT
EPS = 1e-9


def island(decap):
    """Contacts and long gates alternating from the first to the last x of the frame."""
    items = [("S", r.LICON)]
    for _ in range(decap.gates):
        items += [("G", decap.l), ("S", r.LICON)]
    result = pieces.Island(decap.wn, decap.wp, items)
    result.place(pieces.X_FIRST)
    return result


def rows_in_y(decap):
    """y of the n strip, both gate contact rows and the p strip.

    The n gates (on VPWR) and the p gates (on VGND) run over the same x, so each
    row of gate contacts sits on its own side of the gap, with poly.2 between the
    two gate ends, and the p strip starts above its own contact row.
    """
    n_top = snap(frame.Y_NDIFF + decap.wn)
    n_contact = snap(n_top + r.PC_TO_DIFF)
    n_poly_top = snap(n_contact + r.LICON + r.PC_POLY_END)
    p_poly_bottom = snap(n_poly_top + r.POLY_SPACE)
    p_contact = snap(p_poly_bottom + r.PC_POLY_END)
    p_bottom = max(frame.Y_PDIFF, snap(p_contact + r.LICON + r.PC_TO_PDIFF))
    p_top = snap(p_bottom + decap.wp)
    return n_top, n_contact, n_poly_top, p_poly_bottom, p_contact, p_bottom, p_top


def generate(topology):
    decap = topology.decap
    cell = pieces.frame_cell(topology.cell)
    n_top, n_contact, n_poly_top, p_poly_bottom, p_contact, p_bottom, p_top = rows_in_y(decap)
    if n_top + r.DIFF_TO_WELL > frame.Y_NWELL + EPS:
        raise LayoutError(f"{cell.name}: a decap nfet of {decap.wn} um reaches within "
                          f"{r.DIFF_TO_WELL} um of the well")
    if p_top + r.POLY_END > H - frame.KEEPOUT["poly"][1] + EPS:
        raise LayoutError(f"{cell.name}: a decap pfet of {decap.wp} um from y {p_bottom} leaves no room "
                          "for its end cap")
    strip = island(decap)
    if strip.x1 > pieces.X_LAST + EPS:
        raise LayoutError(f"{cell.name}: {decap.gates} decap gates of {decap.l} um end at {strip.x1} um, "
                          f"past {pieces.X_LAST} um")

    cell.rect("ndiff", strip.x0, frame.Y_NDIFF, strip.x1, n_top)
    cell.rect("pdiff", strip.x0, p_bottom, strip.x1, p_top)

    # diffusion contacts, n to the VGND strap and p to the VPWR strap
    n_rows = pieces.rows(frame.Y_NDIFF, decap.wn)
    p_rows = pieces.rows(p_bottom, decap.wp)
    for x in strip.where("S"):
        x1 = snap(x + r.LICON)
        for y in n_rows:
            cell.rect("ndiffc", x, y, x1, snap(y + r.LICON))
        for y in p_rows:
            cell.rect("pdiffc", x, y, x1, snap(y + r.LICON))
        low, _ = pieces.strap_mcon(cell, x, "VGND")
        cell.rect("locali", x, low, x1, snap(n_rows[-1] + r.LICON + r.LI_END))
        _, high = pieces.strap_mcon(cell, x, "VPWR")
        cell.rect("locali", x, snap(p_rows[0] - r.LI_END), x1, high)

    # gates, each contacted at its middle, n gates to a VPWR bus and p gates to a VGND bus
    contacts = []
    for x in strip.where("G"):
        x1 = snap(x + decap.l)
        cell.rect("poly", x, snap(frame.Y_NDIFF - r.POLY_END), x1, n_poly_top)
        cell.rect("poly", x, p_poly_bottom, x1, snap(p_top + r.POLY_END))
        xc = snap(x + (decap.l - r.LICON) / 2)
        for y in (n_contact, p_contact):
            cell.rect("polycont", xc, y, snap(xc + r.LICON), snap(y + r.LICON))
            cell.rect("locali", xc, snap(y - r.LI_END), snap(xc + r.LICON), snap(y + r.LICON + r.LI_END))
            cell.rect("viali", xc, y, snap(xc + r.MCON), snap(y + r.MCON))
        contacts.append(xc)
    first, last = snap(contacts[0] - r.M1_MCON_END), snap(contacts[-1] + r.MCON + r.M1_MCON_END)
    cell.rect("metal1", first, snap(n_contact - r.M1_MCON_END), frame.WIDTH - frame.RAIL,
              snap(n_contact + r.MCON + r.M1_MCON_END))
    cell.rect("metal1", frame.RAIL, snap(p_contact - r.M1_MCON_END), last,
              snap(p_contact + r.MCON + r.M1_MCON_END))

    # the column's A or X passes through on the I/O track
    pieces.io_track(cell, frame.X_IO, frame.X_IO, 0, H)
    return pieces.check_frame(cell)
