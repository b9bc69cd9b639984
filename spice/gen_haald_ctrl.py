#!/usr/bin/env python3
"""Write the SPICE subcircuit of haald_ctrl from its Yosys-mapped Verilog.

usage: python3 spice/gen_haald_ctrl.py NETLIST.v OUT.spice [--cells KIT.spice]

NETLIST.v is the structural netlist that rtl/synth.tcl writes (cells of the
IHP SG13G2 standard-cell library, named port connections, no assign).  Each
cell's port order is read from the kit's SPICE library (by default
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice) and
ports are mapped by name; VDD and VSS go to the subcircuit's supplies.  The
output has no .include of the kit's cells: the benches include them.
Standard library only.
"""
import argparse
import os
import re
import sys

TOP = "haald_ctrl"
# subcircuit pins after VDD VSS: scalars as they are, buses bit 0 first
PIN_ORDER = ["CLK", "RST_N", "D", "Q"]
SUPPLIES = ("VDD", "VSS")


def die(msg):
    sys.stderr.write("gen_haald_ctrl: %s\n" % msg)
    sys.exit(1)


def read_cell_ports(path):
    """Map each .subckt name in the kit's library to its port list."""
    ports = {}
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        die("cannot read cell library %s: %s" % (path, e.strerror))
    text = re.sub(r"\n\+", " ", text)          # join continuation lines
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            ports[tok[1]] = [t for t in tok[2:] if "=" not in t]
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(ref, buses):
    """Verilog net reference -> SPICE node name."""
    ref = ref.strip()
    if ref.startswith("\\"):
        ref = ref[1:].strip()
    m = re.fullmatch(r"([A-Za-z_$][\w$]*)\s*\[\s*(\d+)\s*\]", ref)
    if m:
        base, bit = m.group(1), int(m.group(2))
        return "%s%d" % (base, bit)
    if re.fullmatch(r"\d+'[bh][01]", ref) or re.fullmatch(r"1'b[01xz]", ref):
        die("constant %s on a cell pin: map constants to tie cells (hilomap)" % ref)
    if ref in buses:
        die("whole bus %s on a one-bit pin" % ref)
    if not re.fullmatch(r"[\w$.\[\]]+", ref):
        die("cannot map net reference %r" % ref)
    return re.sub(r"[\[\]$.]", "_", ref)


def parse_netlist(path):
    try:
        with open(path) as f:
            raw = f.read()
    except OSError as e:
        die("cannot read netlist %s: %s" % (path, e.strerror))
    first = raw.splitlines()[0].strip() if raw.strip() else ""
    text = strip_comments(raw)
    m = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m or m.group(1) != TOP:
        die("no module %s in %s" % (TOP, path))
    body = m.group(3)
    if re.search(r"\bassign\b", body):
        die("netlist has assign statements; map them to cells (insbuf)")
    # port and wire declarations
    width = {}
    direction = {}
    for d in re.finditer(r"\b(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?([^;]+);", body):
        kind, msb, lsb, names = d.groups()
        for n in names.split(","):
            n = n.strip().lstrip("\\").strip()
            if msb is not None:
                width[n] = (int(msb), int(lsb))
            else:
                width.setdefault(n, None)
            if kind != "wire":
                direction[n] = kind
    buses = {n for n, w in width.items() if w}
    # cell instances: TYPE NAME ( .PIN(NET), ... );
    cells = []
    inst_re = re.compile(r"(\\?\S+)\s+(\\\S+\s|\S+)\s*\(\s*(\..*?)\)\s*;", re.S)
    for i in inst_re.finditer(body):
        ctype, iname, conns = i.group(1), i.group(2).strip(), i.group(3)
        if ctype in ("input", "output", "inout", "wire"):
            continue
        pins = {}
        for c in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns):
            pins[c.group(1)] = c.group(2)
        cells.append((ctype, iname.lstrip("\\"), pins))
    return first, direction, width, buses, cells


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys-mapped Verilog of haald_ctrl")
    ap.add_argument("output", help="SPICE file to write")
    ap.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
        help="the kit's standard-cell SPICE library (for port order)")
    a = ap.parse_args()

    lib = read_cell_ports(a.cells)
    first, direction, width, buses, cells = parse_netlist(a.netlist)
    if set(direction) != set(PIN_ORDER):
        die("module ports %s, expected %s" % (sorted(direction), PIN_ORDER))
    pins = list(SUPPLIES)
    for p in PIN_ORDER:
        w = width.get(p)
        if w:
            lo, hi = min(w), max(w)
            pins += ["%s%d" % (p, b) for b in range(lo, hi + 1)]
        else:
            pins.append(p)
    if not cells:
        die("no cell instances in %s" % a.netlist)

    lines = [
        "* haald_ctrl: 8-bit register with asynchronous active-low reset",
        "* GENERATED FILE, do not edit: written by spice/gen_haald_ctrl.py",
        "* from the Yosys-mapped netlist %s (rtl/haald_ctrl.sv, rtl/synth.tcl)" % a.netlist,
    ]
    if first.startswith("/*"):
        lines.append("* netlist header: %s" % first.strip("/* ").strip())
    lines += [
        "* cells of the IHP SG13G2 standard-cell library, port order from",
        "* sg13g2_stdcell.spice; the kit's cells are not included here",
        "",
        ".subckt %s %s" % (TOP, " ".join(pins)),
    ]
    count = {}
    used = set()
    for ctype, iname, conn in cells:
        if ctype not in lib:
            die("cell %s (instance %s) is not in %s" % (ctype, iname, a.cells))
        count[ctype] = count.get(ctype, 0) + 1
        unknown = set(conn) - set(lib[ctype])
        if unknown:
            die("instance %s: pins %s not on %s" % (iname, sorted(unknown), ctype))
        nodes = []
        for p in lib[ctype]:
            if p in SUPPLIES:
                nodes.append(p)
            elif p in conn and conn[p]:
                n = net_name(conn[p], buses)
                used.add(n)
                nodes.append(n)
            else:
                # an output left open (e.g. Q_N): its own node
                nodes.append("nc_%s_%s" % (re.sub(r"\W", "_", iname), p))
        inst = "X" + re.sub(r"[^\w]", "_", iname)
        lines.append("%s %s %s" % (inst, " ".join(nodes), ctype))
    lines.append(".ends %s" % TOP)
    missing = [p for p in pins if p not in SUPPLIES and p not in used]
    if missing:
        die("pins not connected to any cell: %s" % " ".join(missing))
    summary = "* cells: " + ", ".join(
        "%d %s" % (n, c) for c, n in sorted(count.items()))
    lines.insert(lines.index(""), summary)
    try:
        with open(a.output, "w") as f:
            f.write("\n".join(lines) + "\n")
    except OSError as e:
        die("cannot write %s: %s" % (a.output, e.strerror))


if __name__ == "__main__":
    main()
