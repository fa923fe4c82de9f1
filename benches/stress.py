"""Device stress over a transient, from the deck's netlist and its raw file."""
import os
import re

import numpy as np

from measure import MeasureError

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
CHANNEL_ON_V = 0.3


def read_raw(path):
    """Read an ngspice raw file of one real transient plot (ASCII or binary)."""
    if not os.path.exists(path):
        raise MeasureError(f"missing raw file {path}")
    with open(path, "rb") as handle:
        blob = handle.read()
    names, count, offset, binary = [], None, 0, True
    lines = blob.split(b"\n")
    position = 0
    variables = None
    for line in lines:
        position += len(line) + 1
        text = line.decode("latin-1").strip()
        if text.startswith("Flags:") and "complex" in text:
            raise MeasureError("raw file holds a complex plot")
        if text.startswith("No. Variables:"):
            variables = int(text.split(":")[1])
        elif text.startswith("No. Points:"):
            count = int(text.split(":")[1])
        elif text.startswith("Variables:"):
            continue
        elif variables is not None and len(names) < variables and re.match(r"^\d+\s", text):
            names.append(text.split()[1].lower())
        elif text in ("Binary:", "Values:"):
            binary = text == "Binary:"
            offset = position
            break
    if variables is None or count is None or len(names) != variables or offset == 0:
        raise MeasureError(f"raw file {path} has no readable header")
    if binary:
        data = np.frombuffer(blob, dtype="<f8", count=variables * count, offset=offset)
        if data.size != variables * count:
            raise MeasureError(f"raw file {path} is cut short")
        data = data.reshape(count, variables)
    else:
        numbers = blob[offset:].split()
        values = [float(token) for index, token in enumerate(numbers) if index % (variables + 1) != 0]
        if len(values) != variables * count:
            raise MeasureError(f"raw file {path} is cut short")
        data = np.array(values).reshape(count, variables)
    return {name: data[:, index] for index, name in enumerate(names)}


def joined_lines(path):
    """Lines of one SPICE file with continuations joined and comments dropped."""
    if not os.path.exists(path):
        raise MeasureError(f"missing netlist {path}")
    joined = []
    with open(path, encoding="latin-1") as handle:
        for raw in handle:
            line = raw.split("$ ")[0].rstrip()
            if not line or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return joined


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and includes followed."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    result = []
    for line in joined_lines(path):
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            target = words[1].strip("'\"")
            if "libs.tech" in target:
                continue
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            result += logical_lines(target, seen)
        else:
            result.append(line)
    return result


def parse(lines):
    """Subcircuit definitions and top-level instance lines."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), [port.lower() for port in ports], [])
            continue
        if keyword == ".ends":
            if current:
                subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if keyword.startswith("."):
            continue
        (current[2] if current else top).append(words)
    return subcircuits, top


def devices(subcircuits, instances, prefix="", mapping=None, depth=0):
    """Yield (path, kind, drain, gate, source, bulk) for every kit MOS below the instances."""
    mapping = mapping or {}
    if depth > 20:
        raise MeasureError("subcircuit nesting too deep")
    for words in instances:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower()
        nets = [node.lower() for node in nodes[:-1]]

        def resolve(net):
            if net in ("0", "gnd"):
                return "0"
            return mapping.get(net, prefix + net)

        name = prefix + words[0].lower()
        match = MOS_MODEL.match(model)
        if match and len(nets) == 4:
            drain, gate, source, bulk = (resolve(net) for net in nets)
            yield name, match.group(1), drain, gate, source, bulk
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nets):
                raise MeasureError(f"{name} has {len(nets)} nodes for {len(ports)} ports of {model}")
            inner = {port: resolve(net) for port, net in zip(ports, nets)}
            yield from devices(subcircuits, body, name + ".", inner, depth + 1)


def node(wave, name):
    """A node voltage from a raw file, by either of ngspice's spellings."""
    if name == "0":
        return np.zeros_like(wave["time"])
    for key in (f"v({name})", name):
        if key in wave:
            return wave[key]
    raise MeasureError(f"node {name} is not in the raw file")


def branch(wave, source):
    """A voltage source's current from a raw file."""
    for key in (f"i({source})", f"{source}#branch"):
        if key in wave:
            return wave[key]
    raise MeasureError(f"current of {source} is not in the raw file")


def worst_stress(wave, mos_list):
    """Worst terminal-pair voltage, the device that sets it, worst junction bias and the ranking."""
    def voltage(name):
        return node(wave, name)

    worst, where = 0.0, None
    junction, junction_where = 0.0, None
    ranking = []
    for name, kind, drain, gate, source, bulk in mos_list:
        vd, vg, vs, vb = (voltage(node) for node in (drain, gate, source, bulk))
        sign = 1.0 if kind == "n" else -1.0
        pairs = {"gs": vg - vs, "gd": vg - vd, "ds": vd - vs}
        channel_off = (sign * (vg - vs) < CHANNEL_ON_V) & (sign * (vg - vd) < CHANNEL_ON_V)
        gate_bulk = np.where(channel_off, np.abs(vg - vb), 0.0)
        for label, value in list(pairs.items()) + [("gb off", gate_bulk)]:
            peak = float(np.max(np.abs(value)))
            ranking.append((peak, f"{name} {label}"))
            if peak > worst:
                worst, where = peak, f"{name} {label}"
        reverse = max(float(np.max(sign * (vd - vb))), float(np.max(sign * (vs - vb))))
        if reverse > junction:
            junction, junction_where = reverse, name
    return worst, where, junction, junction_where, sorted(ranking, reverse=True)
