"""What the model reads from the netlists: the coils of the top level and the core's devices."""

import re
from pathlib import Path

from model.network import ModelError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    """Each subcircuit's ports and lines, from the given files and what they include."""
    found = {}
    pending = [Path(path) for path in paths]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                included = path.parent / words[1].strip("\"'")
                if included.is_file():
                    pending.append(included)
            elif keyword == ".subckt":
                current = words[1].lower()
                found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None:
                found[current]["lines"].append(words)
    return found


def coils(path, cell="durmast_tia_open"):
    """Inductance of each coil instance of the top level, keyed by the nets at its ends."""
    cells = subcircuits([path])
    if cell not in cells:
        raise ModelError(f"{path}: no subcircuit {cell}")
    result = {}
    for words in cells[cell]["lines"]:
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if len(nets) < 2 or nets[-1] != "coil":
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "l" not in parameters:
            raise ModelError(f"{path}: coil {words[0]} has no l")
        result[(nets[0], nets[1])] = {"instance": words[0].lower(), "l": value(parameters["l"])}
    return result


def coil_between(found, first, second):
    for (a, b), entry in found.items():
        if {a, b} == {first, second}:
            return entry
    raise ModelError(f"no coil between {first} and {second}")


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def flatten(cells, name, path=(), mapping=None, depth=0):
    """Devices of a subcircuit with their instance path and nets named as in an extraction.

    An inner net of instance x1 becomes x1_net, as Magic names it in a flat netlist.
    """
    if depth > 10:
        raise ModelError("subcircuits nest too deep")
    cell = cells[name]
    mapping = mapping or {port: port for port in cell["ports"]}
    prefix = "".join(part + "_" for part in path)
    devices = []
    for words in cell["lines"]:
        instance = words[0].lower()
        if instance[0] not in "xrc":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = nets[-1] if instance[0] == "x" else instance[0]
        pins = nets[:-1] if instance[0] == "x" else nets[:2]
        named = [mapping.get(net, net if net == "0" else prefix + net) for net in pins]
        if instance[0] == "x" and model in cells:
            inner = dict(zip(cells[model]["ports"], named))
            devices += flatten(cells, model, path + (instance,), inner, depth + 1)
            continue
        devices.append({"path": ".".join(path + (instance,)), "model": model, "nets": named,
                        "parameters": parameters})
    return devices


SIDES = {
    "main": {"out": "vt", "in": "iin", "fb": "iin_fb", "top": "xmain_top", "drain": "dp", "bridge": "lp",
             "gate": "ocp"},
    "replica": {"out": "vr", "in": "rin", "fb": "rin_fb", "top": "xreplica_top", "drain": "dn", "bridge": "ln",
                "gate": "ocn"},
}


def classify(device):
    """Role and side of a core device, from the nets it touches."""
    nets = device["nets"]
    model = device["model"]
    for side, names in SIDES.items():
        out = names["out"]
        if model in MOS:
            drain, gate, source = nets[0], nets[1], nets[2]
            ends = {drain, source}
            if model == "sg13_lv_nmos" and gate == names["in"] and out in ends:
                return "m1", side
            if model == "sg13_lv_pmos" and gate == "vbp" and out in ends:
                return "pmos_source", side
            if model == "sg13_lv_pmos" and names["top"] in ends:
                return "header", side
            if model == "sg13_lv_nmos" and gate == out and names["drain"] in ends:
                return "pair", side
            if model == "sg13_lv_nmos" and gate in ("ocp", "ocn") and names["in"] in ends:
                return "sink", side
            if model == "sg13_lv_nmos" and gate == names["gate"] and gate in ends:
                return "diode", side
        elif model == "rppd":
            ends = set(nets[:2])
            if ends == {out, names["top"]}:
                return "rd", side
            if ends == {out, names["fb"]}:
                return "rf", side
            if ends == {names["drain"], names["bridge"]}:
                return "rl", side
    return "other", None


def core_devices(path):
    cells = subcircuits([path])
    if "core" not in cells:
        raise ModelError(f"{path}: no subcircuit core")
    devices = flatten(cells, "core")
    for device in devices:
        device["role"], device["side"] = classify(device)
    for role in ("m1", "pmos_source", "rd", "rf", "pair", "rl", "sink", "diode"):
        for side in SIDES:
            if not any(device["role"] == role and device["side"] == side for device in devices):
                raise ModelError(f"{path}: no {role} device on the {side} side")
    return devices
