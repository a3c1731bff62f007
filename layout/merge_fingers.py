"""Merge the finger-by-finger MOS of Magic's netlists of the drawn blocks into multi-finger devices."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\s+(.*)$")
SETTING = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?[.\d]+(?:[eE][-+]?\d+)?)([pnum]?)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# summed over the fingers
SUMMED = ("w", "ad", "as", "pd", "ps")
# the same on every finger of one device, and written back as Magic gave them
CARRIED = ("l", "pre_layout")


class MergeError(Exception):
    pass


def parameters(name, text):
    """Summed sizes as numbers, carried settings as written; any other parameter is an error."""
    sizes, carried = {}, {}
    for word in text.split():
        setting = SETTING.match(word)
        if not setting:
            raise MergeError(f"{name}: cannot read '{word}'")
        key, value = setting.group(1).lower(), setting.group(2)
        if key in sizes or key in carried:
            raise MergeError(f"{name} gives {key} twice")
        if key in SUMMED:
            number = NUMBER.match(value)
            if not number:
                raise MergeError(f"{name}: {key}={value} is not a size")
            sizes[key] = float(number.group(1)) * SCALE[number.group(2)]
        elif key in CARRIED:
            carried[key] = value
        elif key == "ng":
            raise MergeError(f"{name} already has ng={value}")
        else:
            raise MergeError(f"{name} has {key}={value}, which the merge does not know")
    return sizes, carried


def orient(drain, source, bulk):
    """Diffusion nets in a fixed order: the one tied to the bulk is the source."""
    if source == bulk or drain == bulk:
        return (source, drain) if drain == bulk else (drain, source)
    return tuple(sorted((drain, source)))


def netlist_lines(text):
    """Magic folds long lines with '+'; join them before reading."""
    return re.sub(r"\n\+", " ", text).splitlines()


def merge(lines):
    # Magic writes each 2 um finger as a transistor of its own, which makes a whole-circuit
    # transient about eight times slower. Fingers that share gate, bulk, both diffusion nets
    # and every carried setting (length among them) are one device; every capacitance and
    # every other device is kept.
    devices = OrderedDict()
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values, carried = parameters(name, rest)
        missing = [key for key in SUMMED + ("l",) if key not in values and key not in carried]
        if missing:
            raise MergeError(f"{name} has no {', '.join(missing)}")

        new_drain, new_source = orient(drain, source, bulk)
        swapped = new_drain != drain
        settings = tuple(sorted(carried.items()))
        key = (model, gate, bulk, new_drain, new_source, settings)
        device = devices.setdefault(key, {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0})
        device["w"] += values["w"]
        device["ng"] += 1
        device["ad"] += values["as"] if swapped else values["ad"]
        device["as"] += values["ad"] if swapped else values["as"]
        device["pd"] += values["ps"] if swapped else values["pd"]
        device["ps"] += values["pd"] if swapped else values["ps"]

    if not devices:
        raise MergeError("no MOS instance found")

    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError(f"expected one .ends, found {len(ends)}")
    merged = []
    for index, ((model, gate, bulk, drain, source, settings), device) in enumerate(devices.items()):
        carried = dict(settings)
        extra = "".join(f" {key}={value}" for key, value in settings if key != "l")
        merged.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model}"
            f" w={device['w'] * 1e6:.6g}u l={carried['l']} ng={device['ng']}"
            f" ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p"
            f" pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u{extra}"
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
    lines = netlist_lines(text)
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
