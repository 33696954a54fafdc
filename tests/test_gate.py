"""The unseen-point gate's bound: 5% or 2 ps, whichever is larger (architecture, section 11)."""
import random

from tracepi import sweep


def test_percent_limit_just_inside_and_past():
    # 100 ps direct: 5% is 5 ps, above the 2 ps floor
    assert sweep.gate_error(104.99, 100.0)[1]
    assert not sweep.gate_error(105.01, 100.0)[1]
    assert not sweep.gate_error(94.99, 100.0)[1]


def test_ps_floor_just_inside_and_past():
    # 20 ps direct: 5% is 1 ps, so the 2 ps floor holds
    assert sweep.gate_error(21.99, 20.0)[1]
    assert not sweep.gate_error(22.01, 20.0)[1]


def test_error_is_absolute_and_symmetric():
    assert sweep.gate_error(90.0, 100.0)[0] == sweep.gate_error(110.0, 100.0)[0] == 10.0


def test_unseen_points_off_grid_and_in_last_interval():
    i1, i2 = [5, 10, 20, 40], [0.36, 0.72, 1.44]
    pts = sweep.unseen_points(i1, i2, random.Random("fixed"))
    assert len(pts) == sweep.UNSEEN_RANDOM + 1
    for x1, x2 in pts:
        assert i1[0] < x1 < i1[-1] and i2[0] < x2 < i2[-1]
        assert x1 not in i1 and x2 not in i2
    x1, x2 = pts[-1]
    assert i1[-2] < x1 < i1[-1] and i2[-2] < x2 < i2[-1]
    # fixed seed: the same points again
    assert pts == sweep.unseen_points(i1, i2, random.Random("fixed"))
