"""Merge the parallel fingers of an extracted netlist into one instance each."""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnumk]?)$", re.IGNORECASE)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    """A line the merge does not understand."""


def value(text):
    """A SPICE number with an optional scale suffix."""
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parse_device(line):
    """Name, nets (d, g, s, b), model and parameters of one transistor line."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise NetlistError(f"not a transistor line: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"parameter without a value in {line!r}")
        parameters[key.lower()] = value(text)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise NetlistError(f"{name} has no {key}")
    return name, [drain, gate, source, bulk], model, parameters


def merge(lines):
    """The netlist with each group of parallel, equal fingers as one instance with ng fingers."""
    header, devices, others, footer = [], [], [], []
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
            header.append(line)
        elif words and words[0].lower().startswith(".ends"):
            inside = False
            footer.append(line)
        elif not inside:
            header.append(line) if not footer else footer.append(line)
        elif words and words[0][0] in "xXmM" and len(words) > 5 and words[5].startswith("sg13_"):
            devices.append(parse_device(line))
        else:
            others.append(line)
    if not devices:
        raise NetlistError("no transistor in the netlist")

    # Group fingers that share gate, bulk, model, finger size and the pair of channel nets
    groups, dropped = {}, 0
    for name, (drain, gate, source, bulk), model, parameters in devices:
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (model, gate, bulk, frozenset((drain, source)), parameters["w"], parameters["l"])
        groups.setdefault(key, []).append((name, drain, source, parameters))

    merged = []
    for (model, gate, bulk, _, width, length), fingers in groups.items():
        name, drain, source, _ = fingers[0]
        sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, finger_drain, _, parameters in fingers:
            flipped = finger_drain != drain
            for key in sums:
                sums[SWAPPED[key] if flipped else key] += parameters[key]
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} ad={sums['ad']:.6g} pd={sums['pd']:.6g} "
                      f"as={sums['as']:.6g} ps={sums['ps']:.6g} w={width * len(fingers):.6g} l={length:.6g} "
                      f"ng={len(fingers)} pre_layout=0")
    note = (f"* {len(devices)} extracted transistors merged into {len(merged)} by layout/merge_fingers.py, "
            f"{dropped} dummies with every terminal on one net left out")
    return header[:1] + [note] + header[1:] + merged + others + footer, len(devices), len(merged), dropped


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines, before, after, dropped = merge(source.read_text().splitlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}")
        return 1
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {source} to {target}, {before} transistors to {after}, {dropped} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
