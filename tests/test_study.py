"""Histogram bins of the study report."""
from tracepi import study


def test_histogram_edges_and_open_bins():
    rows = dict(study.histogram([-12.0, -5.0, -0.5, 0.0, 0.99, 1.0, 4.99, 5.0, 11.0]))
    assert rows["< -10"] == 1
    assert rows["[-5, -4)"] == 1          # -5 falls in the bin that starts at it
    assert rows["[-1, 0)"] == 1
    assert rows["[0, 1)"] == 2            # 0.0 and 0.99
    assert rows["[1, 2)"] == 1
    assert rows["[4, 5)"] == 1
    assert rows["[5, 10)"] == 1
    assert rows[">= 10"] == 1
    assert sum(rows.values()) == 9
