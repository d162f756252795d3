# ----------------------------------------------------------------------------
# magic.py : writes Magic .mag text for sky130A
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from uprise import frame

SCALE = 200             # internal units per micron at magscale 1 2
TIMESTAMP = 0           # fixed, so rebuilt files compare equal

# Magic's own order of the types that the generators draw
LAYER_ORDER = [
    "nwell", "pwell", "nmos", "pmos", "ndiff", "pdiff", "psubdiff", "nsubdiff",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "poly",
    "nfetlvt", "pfethvt", "pfetlvt", "polycont",
    "locali", "viali", "metal1", "via1", "metal2",
]

PORT_USE = {"VGND": "ground", "VPWR": "power"}


class LayoutError(ValueError):
    pass


def units(value):
    """Microns to internal units, refusing anything off the 5 nm grid."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise LayoutError(f"coordinate {value!r} is not a number")
    scaled = value * SCALE
    whole = round(scaled)
    if abs(scaled - whole) > 1e-6:
        raise LayoutError(f"{value} um is off the {frame.GRID} um grid")
    return whole


@dataclass
class Label:
    layer: str
    box: tuple
    text: str
    port: int = 0
    direction: str = "bidirectional"


@dataclass
class Use:
    cell: str
    instance: str
    x: float
    y: float
    width: float
    height: float


@dataclass
class MagCell:
    name: str
    rects: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    uses: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYER_ORDER:
            raise LayoutError(f"layer {layer!r} is not drawn by this writer")
        box = tuple(units(v) for v in (x0, y0, x1, y1))
        if box[0] >= box[2] or box[1] >= box[3]:
            raise LayoutError(f"{layer} box {x0} {y0} {x1} {y1} is empty")
        self.rects.setdefault(layer, []).append(box)
        return box

    def label(self, layer, x0, y0, x1, y1, text, port=0, direction="bidirectional"):
        if layer not in LAYER_ORDER:
            raise LayoutError(f"layer {layer!r} is not drawn by this writer")
        if not text or any(c.isspace() for c in text):
            raise LayoutError(f"label {text!r} is not a single word")
        box = tuple(units(v) for v in (x0, y0, x1, y1))
        self.labels.append(Label(layer, box, text, port, direction))

    def use(self, cell, instance, x, y, width=frame.WIDTH, height=frame.HEIGHT):
        for v in (x, y, width, height):
            units(v)
        self.uses.append(Use(cell, instance, x, y, width, height))

    def shapes(self, layer):
        return [tuple(v / SCALE for v in box) for box in self.rects.get(layer, [])]

    def text(self):
        lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {TIMESTAMP}"]
        for layer in LAYER_ORDER:
            boxes = sorted(set(self.rects.get(layer, [])), key=lambda b: (b[1], b[0], b[3], b[2]))
            if boxes:
                lines.append(f"<< {layer} >>")
                lines += [f"rect {b[0]} {b[1]} {b[2]} {b[3]}" for b in boxes]
        for use in self.uses:
            lines += [
                f"use {use.cell}  {use.instance}",
                f"timestamp {TIMESTAMP}",
                f"transform 1 0 {units(use.x)} 0 1 {units(use.y)}",
                f"box 0 0 {units(use.width)} {units(use.height)}",
            ]
        if self.labels:
            lines.append("<< labels >>")
            for lab in self.labels:
                b = lab.box
                lines.append(f"flabel {lab.layer} s {b[0]} {b[1]} {b[2]} {b[3]} 0 FreeSans 160 0 0 0 {lab.text}")
                if lab.port:
                    use = PORT_USE.get(lab.text, "signal")
                    lines.append(f"port {lab.port} nsew {use} {lab.direction}")
        if self.properties:
            lines.append("<< properties >>")
            lines += [f"string {key} {value}" for key, value in self.properties.items()]
        lines.append("<< end >>")
        return "\n".join(lines) + "\n"


def parse_rects(text):
    """Reads back the rectangles of a .mag text, by layer, in microns."""
    layers = {}
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
            continue
        if line.startswith("rect "):
            fields = line.split()
            if layer is None or len(fields) != 5:
                raise LayoutError(f"line {number}: {line!r} is not a rectangle of a layer")
            try:
                box = tuple(int(v) / SCALE for v in fields[1:])
            except ValueError:
                raise LayoutError(f"line {number}: {line!r} has a coordinate that is not an integer")
            layers.setdefault(layer, []).append(box)
    if not text.startswith("magic\n"):
        raise LayoutError("not a Magic layout: the first line is not 'magic'")
    return layers
