"""Reading a code sweep: one `code current` pair a line."""
import math
import re

NCODES = 256

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")
_NONFINITE = re.compile(r"[+-]?(?:nan|inf|infinity)\Z", re.IGNORECASE)


class SweepError(ValueError):
    """A sweep that cannot be analysed.

    `reason` is one of: "file", "syntax", "code", "duplicate", "missing",
    "nonfinite", "span"; `line` is the 1-based line number, or None.
    """

    def __init__(self, message, reason, source=None, line=None):
        where = source if source is not None else "<sweep>"
        if line is not None:
            where = "%s:%d" % (where, line)
        super().__init__("%s: %s" % (where, message))
        self.reason = reason
        self.source = source
        self.line = line


def _ranges(codes):
    """[1, 2, 3, 7] -> "1-3, 7"."""
    out = []
    start = prev = None
    for c in codes:
        if prev is not None and c == prev + 1:
            prev = c
            continue
        if start is not None:
            out.append(str(start) if start == prev else "%d-%d" % (start, prev))
        start = prev = c
    if start is not None:
        out.append(str(start) if start == prev else "%d-%d" % (start, prev))
    return ", ".join(out)


def _number(tok):
    if _NUMBER.match(tok):
        return float(tok)
    if _NONFINITE.match(tok):
        return float(tok)
    return None


def parse_sweep(lines, source=None):
    """Parse `code current` lines; return the 256 currents indexed by code."""
    current = [None] * NCODES
    seen_at = {}
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line[0] in "#*":
            continue
        tok = line.split()
        if len(tok) != 2:
            raise SweepError("expected two numbers `code current`, got %d field%s: %r"
                             % (len(tok), "" if len(tok) == 1 else "s", line[:60]),
                             "syntax", source, n)
        code_f, cur = _number(tok[0]), _number(tok[1])
        if code_f is None or cur is None:
            bad = tok[0] if code_f is None else tok[1]
            raise SweepError("not a number: %r in %r" % (bad, line[:60]),
                             "syntax", source, n)
        if not math.isfinite(code_f) or code_f != int(code_f):
            raise SweepError("code %s is not an integer" % tok[0], "code", source, n)
        code = int(code_f)
        if not 0 <= code < NCODES:
            raise SweepError("code %d is outside 0 to %d" % (code, NCODES - 1),
                             "code", source, n)
        if not math.isfinite(cur):
            raise SweepError("current of code %d is not finite (%s)" % (code, tok[1]),
                             "nonfinite", source, n)
        if code in seen_at:
            raise SweepError("code %d given twice (first on line %d)"
                             % (code, seen_at[code]), "duplicate", source, n)
        seen_at[code] = n
        current[code] = cur
    missing = [c for c in range(NCODES) if current[c] is None]
    if missing:
        raise SweepError("%d of %d codes missing (%s): truncated sweep?"
                         % (len(missing), NCODES, _ranges(missing)), "missing", source)
    if not current[NCODES - 1] > current[0]:
        raise SweepError("full-scale span I(255) - I(0) = %.6g A is not positive"
                         % (current[NCODES - 1] - current[0]), "span", source)
    return current


def read_sweep(path):
    """Read a sweep file; return the 256 currents indexed by code."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise SweepError("cannot read: %s" % (e.strerror or e), "file", str(path)) from e
    return parse_sweep(lines, str(path))
