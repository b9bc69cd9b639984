"""INL and DNL of the haald current DAC from a sweep of its 256 codes.

Python callers:

    from haald_lin import read_sweep, analyse, inl_dnl, SweepError
    current = read_sweep("sweep.txt")      # list of 256 currents, index = code
    lin = analyse(current)                 # Linearity: figures and per-code arrays
    inl, dnl = inl_dnl(current)            # per-code lists, 256 entries each

Definitions (end-point line):
    LSB     = (I255 - I0) / 255
    DNL(k)  = (I(k) - I(k-1)) / LSB - 1      for k = 1 .. 255 (DNL(0) is 0)
    INL(k)  = (I(k) - I0) / LSB - k          for k = 0 .. 255
    dnl_lsb = max |DNL(k)|, k = 1 .. 255
    inl_lsb = max |INL(k)|, k = 0 .. 255
    step_min_lsb = min (I(k) - I(k-1)) / LSB = 1 + min DNL (negative: non-monotonic)

Every input error raises SweepError, a ValueError subclass.
"""
from .sweep import NCODES, SweepError, parse_sweep, read_sweep
from .linearity import FIGURES, Linearity, analyse, inl_dnl, write_table

__all__ = [
    "NCODES", "SweepError", "parse_sweep", "read_sweep",
    "FIGURES", "Linearity", "analyse", "inl_dnl", "write_table",
]
