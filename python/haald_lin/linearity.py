"""INL, DNL and the figures from the 256 currents of a sweep."""
import math
from dataclasses import dataclass
from typing import List

from .sweep import NCODES, SweepError

FIGURES = ("dnl_lsb", "inl_lsb", "step_min_lsb")


@dataclass(frozen=True)
class Linearity:
    current: List[float]   # A, index = code
    lsb: float             # A
    inl: List[float]       # LSB, codes 0 .. 255 (0 at both ends)
    dnl: List[float]       # LSB, codes 0 .. 255 (dnl[0] = 0: no step below code 0)
    dnl_lsb: float         # max |DNL|, codes 1 .. 255
    inl_lsb: float         # max |INL|, codes 0 .. 255
    step_min_lsb: float    # smallest step between adjacent codes

    def figures(self):
        return {name: getattr(self, name) for name in FIGURES}


def _check(current):
    current = [float(c) for c in current]
    if len(current) != NCODES:
        raise SweepError("need %d currents, got %d" % (NCODES, len(current)), "missing")
    for k, c in enumerate(current):
        if not math.isfinite(c):
            raise SweepError("current of code %d is not finite" % k, "nonfinite")
    if not current[-1] > current[0]:
        raise SweepError("full-scale span I(255) - I(0) = %.6g A is not positive"
                         % (current[-1] - current[0]), "span")
    return current


def analyse(current):
    """Figures and per-code INL and DNL of 256 currents (index = code)."""
    current = _check(current)
    i0 = current[0]
    lsb = (current[-1] - i0) / (NCODES - 1)
    inl = [(current[k] - i0) / lsb - k for k in range(NCODES)]
    step = [(current[k] - current[k - 1]) / lsb for k in range(1, NCODES)]
    dnl = [0.0] + [s - 1.0 for s in step]
    return Linearity(
        current=current, lsb=lsb, inl=inl, dnl=dnl,
        dnl_lsb=max(abs(d) for d in dnl[1:]),
        inl_lsb=max(abs(x) for x in inl),
        step_min_lsb=min(step),
    )


def inl_dnl(current):
    """(inl, dnl): two lists of 256 values in LSB, index = code; dnl[0] = 0."""
    lin = analyse(current)
    return lin.inl, lin.dnl


def write_table(lin, path):
    """Write `code current_A inl_lsb dnl_lsb`, one code a line, for plots."""
    with open(path, "w") as f:
        f.write("# code current_A inl_lsb dnl_lsb (lsb = %.9g A; dnl of code 0 is 0)\n"
                % lin.lsb)
        for k in range(NCODES):
            f.write("%d %.9e %.9f %.9f\n" % (k, lin.current[k], lin.inl[k], lin.dnl[k]))
