# ============================================================================
# test_gradient.py   segmented integral model
# ============================================================================

import math

import pytest

import gradient

ALPHA = 1e-3
G = 30.0


def test_rectangle_at_offset_takes_centre_shift():
    rows = gradient.rectangle(10.0, 0.0, 2.0, 1.0)
    assert gradient.equivalent_shift(rows, ALPHA, 0.0, G) == pytest.approx(10e-3, rel=1e-3)
    assert gradient.equivalent_shift(rows, ALPHA, math.pi, G) == pytest.approx(-10e-3, rel=1e-3)


def test_gradient_along_y_leaves_x_offset_alone():
    rows = gradient.rectangle(10.0, 0.0, 2.0, 1.0)
    assert abs(gradient.equivalent_shift(rows, ALPHA, math.pi / 2, G)) < 1e-5


def test_ring_at_origin_shifts_only_at_second_order():
    rows = gradient.ring(0.0, 0.0, 1.0, 4.0)
    small = gradient.equivalent_shift(rows, ALPHA, 0.3, 1e-3)
    assert abs(small) < 1e-7


def test_parallel_rows_favour_the_lower_threshold():
    # a wide device across the gradient conducts most where VT is lowest
    rows = gradient.rectangle(0.0, 0.0, 100.0, 1.0, channel="x")
    shift = gradient.equivalent_shift(rows, ALPHA, math.pi / 2, G)
    assert shift < -1e-3


def test_series_segments_favour_the_higher_threshold():
    rows = gradient.rectangle(0.0, 0.0, 1.0, 100.0, channel="x")
    shift = gradient.equivalent_shift(rows, ALPHA, 0.0, G)
    assert shift > 1e-3


def test_weak_inversion_gm_id_at_room_temperature():
    assert gradient.weak_inversion_gm_id(27.0) == pytest.approx(29.8, abs=0.3)


def test_worst_picks_largest_magnitude_in_either_order():
    assert gradient.worst({0: 0.1, 45: -0.3, 90: 0.2}) == (45, -0.3)
    assert gradient.worst({90: 0.2, 45: -0.3, 0: 0.1}) == (45, -0.3)
    assert gradient.worst({0: -0.1, 45: 0.3}) == (45, 0.3)
    assert gradient.worst({45: 0.3, 0: -0.1}) == (45, 0.3)


@pytest.mark.parametrize("call", [
    lambda: gradient.equivalent_shift([], ALPHA, 0.0, G),
    lambda: gradient.equivalent_shift([(1.0, [])], ALPHA, 0.0, G),
    lambda: gradient.equivalent_shift([(0.0, [(0.0, 0.0)])], ALPHA, 0.0, G),
    lambda: gradient.equivalent_shift([(1.0, [(0.0, 0.0)])], ALPHA, 0.0, 0.0),
    lambda: gradient.rectangle(0.0, 0.0, -1.0, 1.0),
    lambda: gradient.ring(0.0, 0.0, 1.0, 0.0),
    lambda: gradient.worst({}),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_parse_angles_reads_every_angle():
    text = "noise\nangle 0 waffle 0.01 cc -0.5\nangle 15 waffle -0.02 cc 1.5e-1\n"
    assert gradient.parse_angles(text, [0, 15]) == {0: (0.01, -0.5), 15: (-0.02, 0.15)}


@pytest.mark.parametrize("text", [
    "angle 0 waffle 0.01 cc -0.5\n",                                    # angle 15 missing
    "angle 0 waffle 0.01 cc -0.5\nangle 15 waffle cc 0.1\n",             # value missing
    "angle 0 waffle 0.01 cc -0.5\nangle 15 waffle x cc 0.1\n",           # not a number
    "angle 0 waffle 0.01 cc -0.5\nangle 15 waffle nan cc 0.1\n",         # not finite
    "angle 0 waffle 0.01 cc -0.5\nangle 0 waffle 0.01 cc -0.5\nangle 15 waffle 0 cc 0\n",
    "angle 0 waffle 0.01 cc -0.5\nangle 15 cc 0.1 waffle 0.2\n",         # swapped columns
])
def test_parse_angles_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        gradient.parse_angles(text, [0, 15])
