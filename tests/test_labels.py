# ----------------------------------------------------------------------------
# test_labels.py : label placement in display units
# ----------------------------------------------------------------------------
import math

import pytest

from uprise.study import labels
from uprise.study.labels import PlacementError, place

AREA  = (0.0, 0.0, 640.0, 480.0)
LABEL = (84.0, 14.0)
GAP   = 1.4


def marker(x, y, half=4.0):
    return (x - half, y - half, x + half, y + half)


def label_boxes(markers, sizes, placements):
    boxes = []
    for box, size, placement in zip(markers, sizes, placements):
        x, y = (box[0] + box[2]) / 2 + placement.dx, (box[1] + box[3]) / 2 + placement.dy
        boxes.append((x, y, x + size[0], y + size[1]))
    return boxes


def assert_clear(markers, sizes, placements, fixed=(), area=AREA, clearance=0.0):
    """Every label inside the area, clear of every marker, fixed box and other label, and off its neighbours."""
    boxes = label_boxes(markers, sizes, placements)
    for index, box in enumerate(boxes):
        assert labels.inside(box, area), f"label {index} leaves the area"
        for other in list(markers) + list(fixed):
            assert not labels.overlaps(box, other), f"label {index} covers {other}"
        for number, other in enumerate(markers):
            if number != index and not labels.shared(other, markers[index]):
                assert not labels.overlaps(box, labels.grow(other, clearance)), f"label {index} is near {other}"
        for number, other in enumerate(boxes):
            if number != index:
                assert not labels.overlaps(box, other), f"labels {index} and {number} overlap"


# ============================================================================
# Geometry
# ============================================================================

def test_touching_boxes_do_not_overlap_and_a_hundredth_past_does():
    assert not labels.overlaps((0, 0, 10, 10), (10, 0, 20, 10))
    assert labels.overlaps((0, 0, 10, 10), (9.99, 0, 20, 10))
    assert not labels.overlaps((0, 0, 10, 10), (0, 10, 10, 20))
    assert labels.overlaps((0, 0, 10, 10), (0, 9.99, 10, 20))


def test_a_label_at_the_edge_of_the_area_is_inside_and_a_hundredth_past_is_not():
    assert labels.inside((630.0, 0.0, 640.0, 10.0), AREA)
    assert not labels.inside((630.01, 0.0, 640.01, 10.0), AREA)


def test_segment_through_a_box_and_past_its_corner():
    assert labels.crosses(((-5, 5), (15, 5)), (0, 0, 10, 10))
    assert not labels.crosses(((-5, 11), (15, 11)), (0, 0, 10, 10))
    assert not labels.crosses(((-5, 10), (15, 10)), (0, 0, 10, 10))
    assert labels.crosses(((5, -5), (5, 15)), (0, 0, 10, 10))


def test_segments_cross_inside_both_but_not_at_a_shared_end():
    assert labels.segments_cross(((0, 0), (10, 10)), ((0, 10), (10, 0)))
    assert not labels.segments_cross(((0, 0), (10, 10)), ((10, 10), (20, 0)))
    assert not labels.segments_cross(((0, 0), (10, 0)), ((0, 1), (10, 1)))


# ============================================================================
# Placement
# ============================================================================

def test_a_free_first_choice_is_kept():
    markers = [marker(100, 100), marker(400, 300)]
    placements = place(markers, [LABEL, LABEL], area=AREA, gap=GAP)
    for placement in placements:
        assert placement.dx == pytest.approx(4.0 + GAP)
        assert placement.dy == pytest.approx(-LABEL[1] / 2)
        assert placement.leader is None


def test_a_point_at_the_right_edge_is_labelled_on_its_left():
    (placement,) = place([marker(630, 240)], [LABEL], area=AREA, gap=GAP)
    assert placement.dx == pytest.approx(-4.0 - GAP - LABEL[0])
    assert placement.leader is None


def test_two_points_a_fraction_of_a_marker_apart():
    # clkdlybuf4s18_1 and _2 of the delay against area plot, 0.6 ps apart
    markers = [marker(200.0, 240.0), marker(200.0, 241.3)]
    sizes = [(84.0, 14.3), (84.0, 14.3)]
    placements = place(markers, sizes, area=AREA, gap=GAP)
    assert_clear(markers, sizes, placements)


@pytest.mark.parametrize("left_edge, kept", [(190.0, True), (189.99, False)])
def test_clearance_from_a_neighbour_just_met_and_a_hundredth_short(left_edge, kept):
    markers = [(96.0, 96.0, 104.0, 104.0), (left_edge, 96.0, left_edge + 8.0, 104.0)]
    sizes = [(80.0, 14.0), (80.0, 14.0)]
    placements = place(markers, sizes, area=AREA, gap=2.0, clearance=4.0)
    assert (placements[0].dx == 6.0 and placements[0].dy == -7.0) == kept
    assert_clear(markers, sizes, placements, clearance=4.0)


def test_two_markers_on_one_spot_share_their_places_under_a_clearance():
    markers = [marker(200.0, 240.0), marker(200.0, 240.3), marker(200.0, 226.0), marker(222.0, 232.0)]
    sizes = [(84.0, 14.3)] * 4
    placements = place(markers, sizes, area=AREA, gap=GAP, clearance=4.2)
    assert_clear(markers, sizes, placements, clearance=4.2)


def test_a_fixed_box_on_the_first_choice_is_left_clear():
    legend = (105.0, 90.0, 200.0, 110.0)
    markers = [marker(100, 100)]
    placements = place(markers, [LABEL], fixed=[legend], area=AREA, gap=GAP)
    assert_clear(markers, [LABEL], placements, fixed=[legend])
    assert placements[0].dx < 0


@pytest.mark.parametrize("first, second", [((120.0, 14.0), (40.0, 10.0)), ((40.0, 10.0), (120.0, 14.0))])
def test_unequal_labels_in_both_orders(first, second):
    markers = [marker(300, 200), marker(306, 204)]
    placements = place(markers, [first, second], area=AREA, gap=GAP)
    assert_clear(markers, [first, second], placements)
    swapped = place(list(reversed(markers)), [second, first], area=AREA, gap=GAP)
    assert list(reversed(swapped)) == placements


def test_a_hemmed_in_label_moves_out_with_a_leader():
    centre = marker(320, 240)
    ring = [marker(320 + dx, 240 + dy) for dx in (-100, -50, 0, 50, 100) for dy in (-24, -12, 0, 12, 24)
            if (dx, dy) != (0, 0)]
    markers = [centre]
    placements = place(markers, [LABEL], fixed=ring, area=AREA, gap=GAP)
    assert_clear(markers, [LABEL], placements, fixed=ring)
    placement = placements[0]
    assert placement.leader is not None
    box = label_boxes(markers, [LABEL], placements)[0]
    start = (320 + placement.leader[0], 240 + placement.leader[1])
    assert box[0] <= start[0] <= box[2] and box[1] <= start[1] <= box[3]


def test_a_crowded_column_of_points():
    markers = [marker(200 + 12 * (k % 3), 150 + 9 * k) for k in range(14)]
    sizes = [(60.0 + 4 * k, 14.0) for k in range(14)]
    placements = place(markers, sizes, area=AREA, gap=GAP, clearance=4.2)
    assert_clear(markers, sizes, placements, clearance=4.2)


def test_no_room_fails():
    with pytest.raises(PlacementError, match="no free place for label 1"):
        place([marker(20, 20)], [LABEL], area=(0.0, 0.0, 40.0, 40.0), gap=GAP)


@pytest.mark.parametrize("markers, sizes, match", [
    ([(math.nan, 0, 8, 8)], [LABEL], "not four finite numbers"),
    ([marker(100, 100)], [(-3.0, 14.0)], "not a finite width and height"),
    ([marker(100, 100)], [(84.0, math.inf)], "not a finite width and height"),
    ([(8, 8, 0, 0)], [LABEL], "far corner lies below or left"),
    ([(0, 0, 8)], [LABEL], "not four finite numbers"),
    ([marker(100, 100)], [LABEL, LABEL], "1 markers but 2 label sizes"),
    ([("0,0", 0, 8, 8)], [LABEL], "not four numbers"),
])
def test_garbled_input_fails(markers, sizes, match):
    with pytest.raises(PlacementError, match=match):
        place(markers, sizes, area=AREA, gap=GAP)


def test_garbled_fixed_box_area_or_gap_fails():
    with pytest.raises(PlacementError, match="fixed box 1"):
        place([marker(100, 100)], [LABEL], fixed=[(0, 0, math.nan, 4)], area=AREA)
    with pytest.raises(PlacementError, match="area"):
        place([marker(100, 100)], [LABEL], area=(0, 0, -1, 480))
    with pytest.raises(PlacementError, match="gap"):
        place([marker(100, 100)], [LABEL], area=AREA, gap=-1.0)
    with pytest.raises(PlacementError, match="clearance"):
        place([marker(100, 100)], [LABEL], area=AREA, clearance=math.nan)
