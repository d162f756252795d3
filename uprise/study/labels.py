# ----------------------------------------------------------------------------
# labels.py : point labels clear of markers and of each other
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    dx: float
    dy: float
    leader: tuple | None = None


# ============================================================================
# Candidates
# ============================================================================

# Right of the point first, then left, above, below and the corners. Further
# out the directions run round every 15 degrees, each stretched onto a square
# so that the label clears its own marker.
NEAR     = ((1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (1, -1), (-1, 1), (-1, -1))
FAR      = tuple((round(math.cos(angle) / max(abs(math.cos(angle)), abs(math.sin(angle))), 6),
                  round(math.sin(angle) / max(abs(math.cos(angle)), abs(math.sin(angle))), 6))
                 for angle in (math.radians(15 * step) for step in range(24)))
RINGS    = 16
ATTEMPTS = 40


def candidate(marker, size, direction, ring, gap):
    """Label box for one direction, ring 0 touching the marker and each further ring a label height out."""
    x0, y0, x1, y1 = marker
    width, height = size
    ux, uy = direction
    step = ring * max(height, gap)
    cx = (x0 + x1) / 2 + ux * ((x1 - x0) / 2 + gap + width / 2 + step)
    cy = (y0 + y1) / 2 + uy * ((y1 - y0) / 2 + gap + height / 2 + step)
    return (cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


def candidates(marker, size, gap):
    yield from ((0, candidate(marker, size, direction, 0, gap)) for direction in NEAR)
    for ring in range(1, RINGS + 1):
        yield from ((ring, candidate(marker, size, direction, ring, gap)) for direction in FAR)


# ============================================================================
# Geometry
# ============================================================================

def overlaps(first, second):
    """Boxes that share area; boxes that only touch do not overlap."""
    return (first[0] < second[2] and second[0] < first[2]
            and first[1] < second[3] and second[1] < first[3])


def inside(box, area):
    return area is None or (box[0] >= area[0] and box[1] >= area[1] and box[2] <= area[2] and box[3] <= area[3])


def nearest_point(box, point):
    return (min(max(point[0], box[0]), box[2]), min(max(point[1], box[1]), box[3]))


def crosses(segment, box):
    """True when the segment runs through the inside of the box (Liang-Barsky clip)."""
    (ax, ay), (bx, by) = segment
    low, high = 0.0, 1.0
    for delta, start, lower, upper in ((bx - ax, ax, box[0], box[2]), (by - ay, ay, box[1], box[3])):
        if delta == 0:
            if not lower < start < upper:
                return False
            continue
        first, second = (lower - start) / delta, (upper - start) / delta
        low, high = max(low, min(first, second)), min(high, max(first, second))
    return high - low > 1e-9


def turn(a, b, c):
    return (b[0] - a[0]) * (c[1] - a[1]) - (b[1] - a[1]) * (c[0] - a[0])


def segments_cross(first, second):
    """True when two segments cross at a point inside both; a shared end does not count."""
    (a, b), (c, d) = first, second
    return turn(a, b, c) * turn(a, b, d) < 0 and turn(c, d, a) * turn(c, d, b) < 0


def grow(box, distance):
    return (box[0] - distance, box[1] - distance, box[2] + distance, box[3] + distance)


def shared(box, own):
    """True when two markers lie less than half a marker apart, as good as on one spot."""
    return (abs(box[0] + box[2] - own[0] - own[2]) < (own[2] - own[0])
            and abs(box[1] + box[3] - own[1] - own[3]) < (own[3] - own[1]))


def obstacles(index, markers, fixed, clearance):
    """Boxes that the label of one marker may not cover.

    These are its own marker, every other marker grown by clearance and the
    fixed boxes. A marker on the same spot as the label's own keeps its bare
    box, and a leader may cross it, because both labels then share their
    places.
    """
    own = markers[index]
    others = [box for number, box in enumerate(markers) if number != index]
    return [own] + [box if shared(box, own) else grow(box, clearance) for box in others] + fixed


# ============================================================================
# Inputs
# ============================================================================

def checked_box(value, what):
    try:
        box = tuple(float(item) for item in value)
    except (TypeError, ValueError):
        raise PlacementError(f"{what} is {value!r}, not four numbers") from None
    if len(box) != 4 or not all(math.isfinite(item) for item in box):
        raise PlacementError(f"{what} is {value!r}, not four finite numbers")
    if box[2] < box[0] or box[3] < box[1]:
        raise PlacementError(f"{what} is {value!r}, whose far corner lies below or left of its near one")
    return box


def checked_size(value, what):
    try:
        size = tuple(float(item) for item in value)
    except (TypeError, ValueError):
        raise PlacementError(f"{what} is {value!r}, not a width and height") from None
    if len(size) != 2 or not all(math.isfinite(item) and item >= 0 for item in size):
        raise PlacementError(f"{what} is {value!r}, not a finite width and height of zero or more")
    return size


# ============================================================================
# Placement
# ============================================================================

def place(markers, sizes, fixed=(), area=None, gap=2.0, clearance=0.0, names=None):
    """Offset of each label's lower-left corner from the centre of its own marker.

    markers holds one box (x0, y0, x1, y1) per label, sizes one (width, height),
    all in display units. fixed holds boxes that no label may cover (markers
    without a label, a legend, a line's own label), and area, when given, the
    box that every label must stay inside. A label keeps gap from its own
    marker and clearance from every other one, so that it is not read as the
    label of a neighbour. A label that finds no free place touching its marker
    is moved further out and gets a leader, drawn from the point that
    Placement.leader gives (on the label box, relative to the marker centre)
    to the marker.
    """
    if len(markers) != len(sizes):
        raise PlacementError(f"{len(markers)} markers but {len(sizes)} label sizes")
    names = list(names) if names is not None else [f"label {index + 1}" for index in range(len(markers))]
    markers = [checked_box(box, f"marker of {name}") for box, name in zip(markers, names)]
    sizes = [checked_size(size, f"size of {name}") for size, name in zip(sizes, names)]
    fixed = [checked_box(box, f"fixed box {index + 1}") for index, box in enumerate(fixed)]
    area = checked_box(area, "area") if area is not None else None
    for value, what in ((gap, "gap"), (clearance, "clearance")):
        if not math.isfinite(value) or value < 0:
            raise PlacementError(f"{what} is {value!r}, not a finite distance of zero or more")

    def free_near(index):
        blocked = obstacles(index, markers, fixed, clearance)
        boxes = (candidate(markers[index], sizes[index], direction, 0, gap) for direction in NEAR)
        return sum(inside(box, area) and not any(overlaps(box, other) for other in blocked) for box in boxes)

    # The most hemmed-in labels choose first, and the input order never decides.
    def key(index):
        x0, y0, x1, y1 = markers[index]
        return (free_near(index), x0 + x1, y0 + y1, sizes[index], names[index])

    # A label left without a place goes to the front and every label chooses again.
    order = sorted(range(len(markers)), key=key)
    for _ in range(ATTEMPTS):
        result, failed = attempt(order, markers, sizes, fixed, area, gap, clearance)
        if failed is None:
            return result
        if failed == order[0]:
            break
        order.remove(failed)
        order.insert(0, failed)
    raise PlacementError(f"no free place for {names[failed]} within {RINGS} label heights of its marker")


def attempt(order, markers, sizes, fixed, area, gap, clearance):
    """Placements in the given order, and the first label that found no place or None."""
    taken, leaders, result = [], [], [None] * len(markers)
    for index in order:
        blocked = obstacles(index, markers, fixed, clearance)
        marker = markers[index]
        centre = ((marker[0] + marker[2]) / 2, (marker[1] + marker[3]) / 2)
        others = [box for number, box in enumerate(markers) if number != index and not shared(box, marker)] + fixed
        for ring, box in candidates(marker, sizes[index], gap):
            if not inside(box, area) or any(overlaps(box, other) for other in blocked + taken):
                continue
            if any(crosses(segment, box) for segment in leaders):
                continue
            leader = None
            if ring:
                leader = (nearest_point(box, centre), centre)
                if any(crosses(leader, other) for other in others + taken):
                    continue
                if any(segments_cross(leader, segment) for segment in leaders):
                    continue
                leaders.append(leader)
            taken.append(box)
            start = leader and (leader[0][0] - centre[0], leader[0][1] - centre[1])
            result[index] = Placement(box[0] - centre[0], box[1] - centre[1], start)
            break
        else:
            return result, index
    return result, None
