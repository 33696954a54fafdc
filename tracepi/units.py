"""Supplies and times as the command line and file names spell them."""
from __future__ import annotations

import re

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def parse_si(text: str) -> float:
    """'50m' -> 0.05, '0.45' -> 0.45, '20p' -> 2e-11. Anything else is an error."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)\s*[Vs]?\s*", str(text))
    if not m:
        raise ValueError(f"not a number with an SI suffix: {text!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def millivolts(v: float) -> int:
    mv = round(v * 1000)
    if abs(mv - v * 1000) > 1e-6:
        raise ValueError(f"supply {v!r} V is not a whole number of millivolts")
    return mv


def vdd_name(v: float) -> str:
    """0.7 -> '0p70', 0.45 -> '0p45', -0.05 -> 'm0p05': supplies are named by millivolts, never by a float's
    printout."""
    mv = millivolts(v)
    # the sign apart, so that floor division does not name -50 mV as -1 V and 950 mV
    sign, mv = ("m" if mv < 0 else ""), abs(mv)
    return sign + (f"{mv // 1000}p{(mv % 1000) // 10:02d}" if mv % 10 == 0 else f"{mv // 1000}p{mv % 1000:03d}")


def steps(nominal: float, step: float, vmin: float) -> list[float]:
    """Supplies from nominal down by step, not below vmin, in whole millivolts."""
    nom, st, lo = millivolts(nominal), millivolts(step), millivolts(vmin)
    if st <= 0:
        raise ValueError(f"supply step {step!r} V must be positive")
    if lo > nom:
        raise ValueError(f"lowest supply {vmin!r} V is above nominal {nominal!r} V")
    return [mv / 1000 for mv in range(nom, lo - 1, -st)]


def lowest_step(nominal: float, step: float) -> float:
    """The lowest supply of the ladder nominal, nominal - step, ... that is above 0 V, in whole millivolts."""
    nom, st = millivolts(nominal), millivolts(step)
    if st <= 0:
        raise ValueError(f"supply step {step!r} V must be positive")
    if nom <= 0:
        raise ValueError(f"nominal supply {nominal!r} V must be positive")
    return (nom - (nom - 1) // st * st) / 1000


def sig5(x: float) -> str:
    """Five significant digits, as Liberty numbers are written (architecture, section 8). A number of 1e5
    or more is written whole (184910, not 1.8491e+05): the same value in fewer bytes, which keeps a
    library of picoseconds near a cell's floor within its size budget."""
    text = f"{float(x):.5g}"
    if "e+" in text:
        return f"{float(text):.0f}"
    return text
