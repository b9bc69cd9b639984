"""Joins the fingers of each ladder unit in Magic's extraction into one device with ng,
and drops the shorted dummies, so the DAC benches simulate 33 devices rather than 656.

usage: python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict

FINGERS = 8


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def main(source, target):
    lines = open(source).read().splitlines()
    units = OrderedDict()
    kept = []
    dropped = 0
    for line in lines:
        if not line.startswith("X"):
            kept.append(line)
            continue
        fields = line.split()
        drain, gate, source_net, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if len({drain, gate, source_net, bulk}) == 1:
            dropped += 1
            continue
        key = (gate, bulk, model, params["l"], frozenset((drain, source_net)))
        unit = units.setdefault(key, {"fingers": [], "nets": (drain, source_net)})
        unit["fingers"].append((drain, source_net, params))

    devices = []
    for index, ((gate, bulk, model, length, _), unit) in enumerate(units.items()):
        fingers = unit["fingers"]
        if len(fingers) != FINGERS:
            raise SystemExit(f"{len(fingers)} fingers between {sorted(unit['nets'])}, expected {FINGERS}")
        widths = {params["w"] for _, _, params in fingers}
        if len(widths) != 1:
            raise SystemExit(f"unequal fingers between {sorted(unit['nets'])}: {sorted(widths)}")
        drain, source_net = unit["nets"]
        area = {drain: 0.0, source_net: 0.0}
        perimeter = {drain: 0.0, source_net: 0.0}
        for finger_drain, finger_source, params in fingers:
            area[finger_drain] += value(params["ad"])
            perimeter[finger_drain] += value(params["pd"])
            area[finger_source] += value(params["as"])
            perimeter[finger_source] += value(params["ps"])
        width = value(widths.pop()) * FINGERS
        devices.append(
            f"Xu{index} {drain} {gate} {source_net} {bulk} {model} w={width:.4g} l={length} ng={FINGERS}"
            f" ad={area[drain]:.5g} pd={perimeter[drain]:.5g} as={area[source_net]:.5g} ps={perimeter[source_net]:.5g}"
        )

    ends = next(i for i, line in enumerate(kept) if line.startswith(".ends"))
    header = [f"* written by layout/merge_fingers.py from {source}: {len(devices)} units of"
              f" {FINGERS} fingers, {dropped} shorted dummy fingers dropped"]
    out = header + kept[:ends] + devices + kept[ends:]
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"{target}: {len(devices)} units, {dropped} dummy fingers dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
