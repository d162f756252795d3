# ----------------------------------------------------------------------------
# pins.py : A and X ports on the frame's bottom and top edges
# ----------------------------------------------------------------------------
import re

from uprise import frame
from uprise.magic import SCALE, LayoutError

EDGE = {"A": "bottom", "X": "top"}
TRACK = (frame.X_IO - frame.W_IO / 2, frame.X_IO + frame.W_IO / 2)
TOLERANCE = 1e-6


# ============================================================================
# Readers
# ============================================================================

def mag_ports(text):
    """Port labels of a .mag text as {name: [(layer, box in um)]}."""
    if not text.startswith("magic\n"):
        raise LayoutError("not a Magic layout: the first line is not 'magic'")
    ports = {}
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if not line.startswith("flabel "):
            continue
        fields = line.split()
        if len(fields) != 14:
            raise LayoutError(f"line {number}: {line!r} is not a label")
        try:
            box = tuple(int(value) / SCALE for value in fields[3:7])
        except ValueError:
            raise LayoutError(f"line {number}: {line!r} has a coordinate that is not an integer") from None
        following = lines[number] if number < len(lines) else ""
        if following.startswith("port "):
            ports.setdefault(fields[13], []).append((fields[1], box))
    return ports


def lef_ports(text, macro):
    """SIZE and the PORT rectangles of every PIN of one LEF macro, {name: [(layer, box)]}."""
    found = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    if not found:
        raise LayoutError(f"the LEF holds no complete MACRO {macro}")
    body = found.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise LayoutError(f"MACRO {macro} gives no SIZE")
    ports = {}
    for pin in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        layer = None
        for line in pin.group(2).splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None or len(words) != 6 or words[5] != ";":
                    raise LayoutError(f"PIN {pin.group(1)} of {macro}: cannot read {line.strip()!r}")
                try:
                    box = tuple(float(value) for value in words[1:5])
                except ValueError:
                    raise LayoutError(f"PIN {pin.group(1)} of {macro}: cannot read {line.strip()!r}") from None
                ports.setdefault(pin.group(1), []).append((layer, box))
    return (float(size.group(1)), float(size.group(2))), ports


# ============================================================================
# Check
# ============================================================================

def meets_edge(box, edge, height):
    x0, y0, x1, y1 = box
    on_track = x0 <= TRACK[0] + TOLERANCE and x1 >= TRACK[1] - TOLERANCE
    at_edge = abs(y0) < TOLERANCE if edge == "bottom" else abs(y1 - height) < TOLERANCE
    return on_track and at_edge


def check_edges(ports, height, layer):
    """A must meet the bottom edge and X the top edge, across the whole I/O track, on layer."""
    for name, edge in EDGE.items():
        boxes = [box for found, box in ports.get(name, []) if found == layer]
        if not boxes:
            raise LayoutError(f"port {name} has no {layer} shape")
        if not any(meets_edge(box, edge, height) for box in boxes):
            raise LayoutError(f"port {name} does not meet the {edge} edge across the I/O track "
                              f"{TRACK[0]:.3f} to {TRACK[1]:.3f} um on {layer}")
