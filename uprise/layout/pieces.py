# ----------------------------------------------------------------------------
# pieces.py : frame, taps, straps and via stacks shared by every cell
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from uprise import frame
from uprise.layout import rules as r
from uprise.layout.rules import snap
from uprise.magic import LayoutError, MagCell, units

W, H = frame.WIDTH, frame.HEIGHT
EPS = 1e-9

# Taps under the rails, each inside its own well or substrate
TAP_P = ((0.13, 0.41), (0.13, snap(frame.Y_NWELL - 0.13)))                 # diff/tap.11
TAP_N = ((snap(W - 0.46), snap(W - 0.18)), (frame.Y_PDIFF, snap(H - 0.18)))   # diff/tap.10

# First and last x that a slice's diffusion may take
X_FIRST = snap(TAP_P[0][1] + r.DIFF_SPACE)
X_LAST = snap(TAP_N[0][0] - r.DIFF_SPACE)

Y_X_JOG = frame.Y_X_JOG


# ============================================================================
# Diffusion islands
# ============================================================================

@dataclass
class Island:
    """One diffusion island: its strips, and its contacts and gates from left to right."""
    wn: float
    wp: float
    items: list
    x0: float = 0.0

    def place(self, x0):
        self.x0 = x0
        self.xs = []
        x, previous = snap(x0 + r.DIFF_END), None
        for kind, size in self.items:
            if previous is not None:
                x = snap(x + (r.POLY_SPACE if previous == kind == "G" else r.GATE_SPACE))
            self.xs.append(x)
            x = snap(x + size)
            previous = "G" if kind == "G" else "C"
        self.x1 = snap(x + r.DIFF_END)
        return self.x1

    def where(self, kind):
        return [x for (k, _), x in zip(self.items, self.xs) if k == kind]

    @property
    def drain(self):
        return self.where("D")[0]

    @property
    def pad(self):
        return self.xs[0]


def rows(y0, width):
    """Bottom edges of the contact rows across a strip."""
    return r.contacts_across(y0, snap(y0 + width))


# ============================================================================
# Frame check
# ============================================================================

def check_frame(cell):
    """Refuses any shape that enters a y keep-out or leaves the outline."""
    for layer in cell.rects:
        for box in cell.shapes(layer):
            x0, y0, x1, y1 = box
            if x0 < -EPS or x1 > W + EPS or y0 < -EPS or y1 > H + EPS:
                raise LayoutError(f"{cell.name}: {layer} {box} leaves the {W} x {H} um frame")
            if layer == "nwell" and y0 < frame.NWELL_FROM_BOTTOM - EPS:
                raise LayoutError(f"{cell.name}: nwell {box} is within {frame.NWELL_FROM_BOTTOM} um "
                                  "of the bottom edge, where the band of the slice below ends")
            reaches = (y0 < EPS, y1 > H - EPS)
            if any(edge_band(layer, x0, x1, side) for side, reached in zip(("bottom", "top"), reaches) if reached):
                continue
            key = frame.KEEPOUT_OF.get(layer)
            if key is None:
                if any(reaches):
                    raise LayoutError(f"{cell.name}: {layer} {box} reaches a y edge")
                continue
            bottom, top = frame.KEEPOUT[key]
            if y0 < bottom - EPS or y1 > H - top + EPS:
                raise LayoutError(f"{cell.name}: {layer} {box} is within {bottom if y0 < bottom - EPS else top} "
                                  "um of a y edge")
    check_implants(cell)
    return cell


def check_implants(cell):
    """The implant that Magic grows around each device of a flavour keeps its y keep-outs."""
    grow = frame.IMPLANT_GROW
    for layer, implant in frame.IMPLANT_OF.items():
        bottom, top = frame.KEEPOUT[implant]
        for box in cell.shapes(layer):
            y0, y1 = box[1] - grow, box[3] + grow
            if y0 < bottom - EPS or y1 > H - top + EPS:
                raise LayoutError(f"{cell.name}: the {implant} that Magic grows around {layer} {box} runs from "
                                  f"{y0:.3f} to {y1:.3f} um, inside its keep-outs of {bottom} and {top} um")


def edge_band(layer, x0, x1, side):
    return any(b0 - EPS <= x0 and x1 <= b1 + EPS and edges in ("both", side)
               for b0, b1, edges in frame.EDGE_LAYERS.get(layer, []))


# ============================================================================
# Frame: rails, well band, straps and taps
# ============================================================================

def frame_cell(name):
    cell = MagCell(name)
    cell.rect("nwell", 0, frame.Y_NWELL, W, H)
    cell.rect("pwell", 0, 0, W, frame.Y_NWELL)
    cell.rect("metal1", 0, 0, frame.RAIL, H)
    cell.rect("metal1", W - frame.RAIL, 0, W, H)
    cell.label("metal1", 0, 0, frame.RAIL, H, "VGND", port=2)
    cell.label("metal1", W - frame.RAIL, 0, W, H, "VPWR", port=3)

    # straps that the sources reach, each stopping one met1 space short of the other rail
    gap = snap(frame.RAIL + r.M1_SPACE)
    cell.rect("metal1", 0, frame.STRAP_VGND[0], snap(W - gap), frame.STRAP_VGND[1])
    cell.rect("metal1", gap, frame.STRAP_VPWR[0], W, frame.STRAP_VPWR[1])

    tap(cell, "psubdiff", "psubdiffcont", *TAP_P)
    tap(cell, "nsubdiff", "nsubdiffcont", *TAP_N)
    cell.properties["FIXED_BBOX"] = f"0 0 {units(W)} {units(H)}"
    cell.properties["LEFclass"] = "BLOCK"
    return cell


def tap(cell, diff, cont, xs, ys):
    """Tap under a rail, contacted up to the rail."""
    cell.rect(diff, xs[0], ys[0], xs[1], ys[1])
    lx = r.contacts_across(xs[0], xs[1], margin=r.DIFF_SIDE)[0]
    rows = r.contacts_across(ys[0], ys[1], margin=r.TAP_END)
    for y in rows:
        cell.rect(cont, lx, y, snap(lx + r.LICON), snap(y + r.LICON))
    cell.rect("locali", lx, snap(rows[0] - r.LI_END), snap(lx + r.LICON), snap(rows[-1] + r.LICON + r.LI_END))
    for y in r.contacts_across(rows[0], rows[-1] + r.LICON, size=r.MCON, pitch=r.MCON_PITCH, margin=0):
        cell.rect("viali", lx, y, snap(lx + r.MCON), snap(y + r.MCON))


def strap_mcon(cell, x, rail):
    """mcon from a source's li column onto its strap, with the li that reaches it."""
    y0, y1 = frame.STRAP_VGND if rail == "VGND" else frame.STRAP_VPWR
    y = snap((y0 + y1 - r.MCON) / 2)
    cell.rect("viali", x, y, snap(x + r.MCON), snap(y + r.MCON))
    return y, snap(y + r.MCON)


# ============================================================================
# Gate contacts and via stacks
# ============================================================================

def gate_contact(cell, x):
    """Poly contact with its left edge at x in the gate row, and its li pad."""
    yc = frame.Y_GATE
    h = r.LICON / 2
    cell.rect("polycont", x, snap(yc - h), snap(x + r.LICON), snap(yc + h))
    cell.rect("locali", x, snap(yc - h - r.LI_END), snap(x + r.LICON), snap(yc + h + r.LI_END))


def via_stack(cell, x, y):
    """mcon, met1 and via1 centred on (x, y); returns the met2 extent in y."""
    h = r.MCON / 2
    cell.rect("viali", snap(x - h), snap(y - h), snap(x + h), snap(y + h))
    v = r.VIA_DRAWN / 2
    extra = r.M1_VIA_END - r.M1_VIA
    cell.rect("metal1", snap(x - v - extra), snap(y - v), snap(x + v + extra), snap(y + v))
    cell.rect("via1", snap(x - v), snap(y - v), snap(x + v), snap(y + v))
    return snap(y - v - extra), snap(y + v + extra)


def io_track(cell, x0, x1, y0, y1):
    cell.rect("metal2", snap(x0 - frame.W_IO / 2), y0, snap(x1 + frame.W_IO / 2), y1)


def input_a(cell):
    """A from the bottom edge up to the first gate contact, on the I/O track."""
    _, top = via_stack(cell, frame.X_IO, frame.Y_GATE)
    io_track(cell, frame.X_IO, frame.X_IO, 0, top)


def output_x(cell, x):
    """X from the last drain column at x, up and over to the I/O track and the top edge."""
    bottom, _ = via_stack(cell, x, frame.Y_GATE)
    io_track(cell, x, x, bottom, Y_X_JOG[1])
    io_track(cell, min(x, frame.X_IO), max(x, frame.X_IO), *Y_X_JOG)
    io_track(cell, frame.X_IO, frame.X_IO, Y_X_JOG[0], H)


def io_labels(cell, x_out=frame.X_IO):
    w = frame.W_IO / 2
    cell.label("metal2", snap(frame.X_IO - w), 0, snap(frame.X_IO + w), 0.14, "A", port=1, direction="input")
    cell.label("metal2", snap(x_out - w), snap(H - 0.14), snap(x_out + w), H, "X", port=4, direction="output")
