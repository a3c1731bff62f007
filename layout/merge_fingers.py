"""Merge the finger-by-finger MOS of Magic's ribe_core netlist into multi-finger devices."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\s+(.*)$")
SIZE = re.compile(r"(\w+)=([-+.\deE]+)([pu]?)")
SCALE = {"": 1.0, "u": 1e-6, "p": 1e-12}


class MergeError(Exception):
    pass


def parameters(text):
    values = {}
    for name, number, unit in SIZE.findall(text):
        values[name] = float(number) * SCALE[unit]
    return values


def orient(drain, source, bulk):
    """Diffusion nets in a fixed order: the one tied to the bulk is the source."""
    if source == bulk or drain == bulk:
        return (source, drain) if drain == bulk else (drain, source)
    return tuple(sorted((drain, source)))


def merge(lines):
    # Magic writes each 2 um finger as a transistor of its own, which makes a whole-circuit
    # transient about eight times slower. Fingers that share gate, bulk, length and both
    # diffusion nets are one device; every capacitance and every other device is kept.
    devices = OrderedDict()
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise MergeError(f"{name} has no {', '.join(missing)}")
        if values.get("ng", 1) != 1:
            raise MergeError(f"{name} already has ng={values['ng']:g}")

        new_drain, new_source = orient(drain, source, bulk)
        swapped = new_drain != drain
        key = (model, gate, bulk, new_drain, new_source, round(values["l"] * 1e9))
        device = devices.setdefault(key, {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0})
        device["w"] += values["w"]
        device["ng"] += 1
        device["ad"] += values["as"] if swapped else values["ad"]
        device["as"] += values["ad"] if swapped else values["as"]
        device["pd"] += values["ps"] if swapped else values["pd"]
        device["ps"] += values["pd"] if swapped else values["ps"]
        device["l"] = values["l"]

    if not devices:
        raise MergeError("no MOS instance found")

    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError(f"expected one .ends, found {len(ends)}")
    merged = []
    for index, ((model, gate, bulk, drain, source, _), device) in enumerate(devices.items()):
        merged.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model}"
            f" w={device['w'] * 1e6:.4g}u l={device['l'] * 1e6:.4g}u ng={device['ng']}"
            f" ad={device['ad'] * 1e12:.5g}p as={device['as'] * 1e12:.5g}p"
            f" pd={device['pd'] * 1e6:.5g}u ps={device['ps'] * 1e6:.5g}u"
        )
    return kept[: ends[0]] + merged + kept[ends[0]:]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/merge_fingers.py MAGIC_NETLIST OUT", file=sys.stderr)
        return 2
    source, target = (Path(path) for path in argv)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"merge_fingers: cannot read {source}: {error.strerror}", file=sys.stderr)
        return 1
    # Magic folds long lines with '+'; join them before reading
    lines = re.sub(r"\n\+", " ", text).splitlines()
    try:
        merged = merge(lines)
    except MergeError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merged) + "\n")
    count = sum(1 for line in merged if line.startswith("XM"))
    print(f"merge_fingers: {count} devices written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
