"""Extracted netlist with its fingers merged"""
import argparse
import re
import sys

PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class ReduceError(RuntimeError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ReduceError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_mos(words):
    """Terminals, model and parameters of one transistor line."""
    name, drain, gate, source, body, model, *rest = words
    parameters = {}
    for word in rest:
        match = PARAMETER.match(word)
        if not match:
            raise ReduceError(f"cannot read {word!r} on {name}")
        parameters[match.group(1).lower()] = number(match.group(2))
    for key in ("w", "l"):
        if key not in parameters:
            raise ReduceError(f"{name} has no {key}")
    return name, drain, gate, source, body, model, parameters


def reduce(lines, keep_nets=()):
    """The netlist's lines with parallel fingers of one size merged into one device.

    Devices whose drain, gate and source are one net are dropped, as LVS drops them.
    Fingers are merged only where drain and source, gate, body, model, width and length all
    agree, so the merged device keeps the kit's per-finger width. Devices on a net in
    keep_nets are left as drawn."""
    merged = {}
    order = []
    out = []
    dropped = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "fet" not in " ".join(words[5:6]):
            out.append(line)
            continue
        name, drain, gate, source, body, model, parameters = parse_mos(words)
        if drain == gate == source:
            dropped += 1
            continue
        if keep_nets and {drain, gate, source} & set(keep_nets):
            out.append(line)
            continue

        # orient each finger by its source and drain nets
        low, high = sorted((drain, source))
        area = {drain: parameters.get("ad", 0.0), source: parameters.get("as", 0.0)}
        perimeter = {drain: parameters.get("pd", 0.0), source: parameters.get("ps", 0.0)}
        if drain == source:
            area = {drain: parameters.get("ad", 0.0) + parameters.get("as", 0.0)}
            perimeter = {drain: parameters.get("pd", 0.0) + parameters.get("ps", 0.0)}
        key = (low, gate, high, body, model, parameters["w"], parameters["l"])
        if key not in merged:
            merged[key] = {"fingers": 0, "area": {low: 0.0, high: 0.0},
                           "perimeter": {low: 0.0, high: 0.0}, "place": len(out)}
            order.append(key)
            out.append(None)
        device = merged[key]
        device["fingers"] += int(round(parameters.get("nf", 1)))
        for net in area:
            device["area"][net] += area[net]
            device["perimeter"][net] += perimeter[net]

    # write each merged device where its first finger stood
    for index, key in enumerate(order):
        low, gate, high, body, model, width, length = key
        device = merged[key]
        fingers = device["fingers"]
        source_area = device["area"][high] if high != low else 0.0
        source_perimeter = device["perimeter"][high] if high != low else 0.0
        out[device["place"]] = (
            f"XR{index} {low} {gate} {high} {body} {model} w={width * fingers:.6g} l={length:.6g} "
            f"nf={fingers} ad={device['area'][low]:.6g} pd={device['perimeter'][low]:.6g} "
            f"as={source_area:.6g} ps={source_perimeter:.6g}")
    return out, len(order), dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    parser.add_argument("--keep", nargs="*", default=[], help="nets whose devices stay as drawn")
    arguments = parser.parse_args()
    with open(arguments.extracted, encoding="latin-1") as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise ReduceError("continuation lines are not expected in the extraction")
    before = sum(1 for line in lines if line.split()[:1] and line.split()[0].upper().startswith("X"))
    out, devices, dropped = reduce(lines, arguments.keep)
    with open(arguments.reduced, "w", encoding="latin-1") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"reduce_extraction: {before} devices in, {devices} merged transistors out, "
          f"{dropped} dummies dropped, into {arguments.reduced}")


if __name__ == "__main__":
    try:
        main()
    except (ReduceError, OSError) as error:
        print(f"reduce_extraction: error: {error}")
        sys.exit(1)
