#!/usr/bin/env python3
"""DNL and INL of the drawn array plan under a linear conductance gradient of 1 % per mm.

Every unit is taken as a linear conductance, so the figures are first order only.
"""

import re
import sys

import numpy as np

PITCH = 19.66
ROW_PITCH = 11.62
SLOPE = 1e-5  # 1 % per mm, per um


def placement(path):
    text = open(path).read()
    plan = re.search(r"set rows \{(.*?)\n\}", text, re.S).group(1)
    where = {}
    for row, line in re.findall(r"(-?\d+) \{([^}]*)\}", plan):
        row = int(row)
        items = line.split()
        for column, name in zip(items[::2], items[1::2]):
            if name != "D":
                shift = PITCH / 2 if abs(row) == 1 else 0.0
                where[name] = (int(column) * PITCH + shift, row * ROW_PITCH)
    return where


def output_currents(conductance):
    # nodes 0 to 7 (7 is N1), legs 8 to 15, termination 16; both buses at 0 V
    currents = np.zeros(256)
    for code in range(256):
        matrix = np.zeros((17, 17))
        source = np.zeros(17)
        source[7] = 1.0

        def join(a, b, g):
            matrix[a, a] += g
            if b is not None:
                matrix[b, b] += g
                matrix[a, b] -= g
                matrix[b, a] -= g

        for bit in range(1, 8):
            join(bit, bit - 1, conductance[f"SER{bit}"])
        for bit in range(8):
            join(bit, 8 + bit, conductance[f"LEG{bit}"])
            switch = "SWO" if code >> bit & 1 else "SWD"
            join(8 + bit, None, conductance[f"{switch}{bit}"])
        join(0, 16, conductance["TERM0"])
        join(16, None, conductance["TERM1"])

        volts = np.linalg.solve(matrix, source)
        currents[code] = sum(volts[8 + bit] * conductance[f"SWO{bit}"] for bit in range(8) if code >> bit & 1)
    return currents


def main(path):
    where = placement(path)
    centre = np.mean(list(where.values()), axis=0)
    for axis, label in ((0, "x"), (1, "y")):
        conductance = {name: 1 + SLOPE * (xy[axis] - centre[axis]) for name, xy in where.items()}
        current = output_currents(conductance)
        lsb = (current[255] - current[0]) / 255
        dnl = np.diff(current) / lsb - 1
        inl = (current - current[0]) / lsb - np.arange(256)
        print(f"1 %/mm along {label}: dnl {np.max(np.abs(dnl)):.3f} LSB at code {np.argmax(np.abs(dnl)) + 1}, "
              f"inl {np.max(np.abs(inl)):.3f} LSB")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "layout/haald_ladder.tcl")
