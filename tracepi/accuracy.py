"""The bound on every delay and slew table (architecture, section 11): 5% or 2 ps, whichever is larger."""
from __future__ import annotations

BOUND_PCT = 5.0
BOUND_PS = 2.0


def bound(direct_ps: float) -> float:
    """The largest allowed error (ps) against a direct run of `direct_ps`."""
    return max(BOUND_PCT / 100 * abs(direct_ps), BOUND_PS)


def error(table_ps: float, direct_ps: float) -> tuple[float, bool]:
    """Error (ps) of a table's value against a direct run, and whether it is within the bound."""
    err = abs(table_ps - direct_ps)
    return err, err <= bound(direct_ps)
