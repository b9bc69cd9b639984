"""python3 -m haald_lin FILE [--table OUT]: print dnl_lsb, inl_lsb, step_min_lsb."""
import argparse
import sys

from .linearity import FIGURES, analyse, write_table
from .sweep import SweepError, read_sweep


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="haald_lin",
        description="INL and DNL of a 256-code sweep of the haald DAC. FILE has one "
                    "`code current` pair a line (amperes, positive for a sink); "
                    "empty lines and lines starting with # or * are ignored.")
    ap.add_argument("file", help="sweep file")
    ap.add_argument("--table", metavar="OUT",
                    help="also write `code current_A inl_lsb dnl_lsb` per code to OUT")
    a = ap.parse_args(argv)
    try:
        lin = analyse(read_sweep(a.file))
    except SweepError as e:
        sys.stderr.write("haald_lin: error: %s\n" % e)
        return 1
    if a.table:
        try:
            write_table(lin, a.table)
        except OSError as e:
            sys.stderr.write("haald_lin: error: cannot write %s: %s\n"
                             % (a.table, e.strerror or e))
            return 1
    for name in FIGURES:
        print("%s = %.9g" % (name, getattr(lin, name)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
