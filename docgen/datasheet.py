"""Datasheet of the macro from the folders of one whole `signoff run`, written as doc/datasheet.md.

Every figure comes from the run: spec/values.csv for the rows, the run logs for
the offset and power-on current, the core's report for the area. The plots are
drawn beforehand by docgen.plots from the same run.
"""

import argparse
import json
import math
import re
import struct
import sys
import tomllib
from pathlib import Path

import numpy as np

from docgen import config, crossings, runlog
from meas import wrdata

MeasureError = wrdata.MeasureError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"
EXTRACTED = "* core, extracted"

PINS = [
    ("iin", "input", "photodiode current, into the main TIA"),
    ("outp, outn", "output", "differential output to the limiting stage, rises with the photocurrent"),
    ("en", "input", "enable, active high"),
    ("ibias", "input", "bias current from the SoC"),
    ("vdd", "supply", "shared with the SerDes logic"),
    ("vss", "supply", "ground"),
]

# picture, testbench, curve file, corners drawn, caption
PLOTS = [
    ("ac_response.png", "ac", "ac.txt", "every", "Transimpedance against frequency at the five corners"),
    ("noise_density.png", "noise", "noise_density.txt", "every",
     "Input-referred noise current density at the five corners"),
    ("supply_ripple.png", "psrr", "psrr.txt", "every",
     "Supply ripple of 10 mV on vdd, referred to the input, at the five corners"),
    ("wake_tt.png", "wake", "wake.txt", "typical", "Wake-up from `en` at tt"),
    ("eye_tt.png", "rx", "rx.txt", "typical", "Eye of a 20 uA peak-to-peak PRBS7 at 5 Gb/s at tt"),
    ("model_ac.png", "model", "model_ac.txt", "present", "The model against the transistors"),
]

# device, cell file, subcircuit, instances
DEVICES = [
    ("M1, input device", "tia.spice", "tia", ["xm1a", "xm1b"]),
    ("PMOS source", "tia.spice", "tia", ["xsrca", "xsrcb"]),
    ("RD, drain resistor", "tia.spice", "tia", ["xrd"]),
    ("Rf, feedback resistor", "tia.spice", "tia", ["xrf"]),
    ("header", "tia.spice", "tia", ["xhead"]),
    ("power-down pull-down", "tia.spice", "tia", ["xpull"]),
    ("pair", "postamp.spice", "postamp", ["xmp1", "xmp2", "xmn1", "xmn2"]),
    ("RL, load", "postamp.spice", "postamp", ["xrlp", "xrln"]),
    ("CB, bridge capacitor", "postamp.spice", "postamp", ["xcbp", "xcbn"]),
    ("Rt, tail resistor", "postamp.spice", "postamp", ["xrt"]),
    ("footer", "postamp.spice", "postamp", ["xmf"]),
    ("trim", "postamp.spice", "postamp", ["xmt"]),
    ("sense", "postamp.spice", "postamp", ["xrsp", "xrsn"]),
    ("dummy photodiode capacitor", "pd_dummy.spice", "pd_dummy", ["xcdiode"]),
    ("dummy photodiode resistor", "pd_dummy.spice", "pd_dummy", ["xrseries"]),
]

OFFSET_LOOP = [
    ("sense resistor, tracking", "ocl.spice", "ocl", ["xrsp", "xrsn"]),
    ("sense resistor, fast paths", "ocl.spice", "ocl", ["xrfsp", "xrfsn"]),
    ("tracking pair", "ocl.spice", "ocl", ["xtp", "xtn"]),
    ("tracking load", "ocl.spice", "ocl", ["xtlp", "xtln"]),
    ("tracking mirror into the integrator", "ocl.spice", "ocl", ["xtop", "xton"]),
    ("dead-zone pair, narrow side", "ocl.spice", "ocl", ["xfap", "xfbn"]),
    ("dead-zone pair, wide side", "ocl.spice", "ocl", ["xfan", "xfbp"]),
    ("fast push", "ocl.spice", "ocl", ["xfao", "xfbo"]),
    ("fast pull", "ocl.spice", "ocl", ["xfmo", "xfbmo"]),
    ("rectifier hold-off", "ocl.spice", "ocl", ["xfath", "xfbth"]),
    ("integrating capacitor", "ocl.spice", "ocl", ["xcip", "xcin"]),
    ("zero resistor", "ocl.spice", "ocl", ["xrzp", "xrzn"]),
    ("common-mode pull", "ocl.spice", "ocl", ["xpullp", "xpulln"]),
    ("replica sink", "ocl.spice", "ocl", ["xdref"]),
    ("reset switch", "ocl.spice", "ocl", ["xrenp", "xrenn", "xrgdp", "xrgdn"]),
]

# conditions of a row's figures that its description in the configuration leaves out
CONDITIONS = {
    "supply_rejection": "with no photocurrent",
    "supply_rejection_mismatch": "with no photocurrent",
    "powered_down_current": "settled after the pre-charge hold, and in the hold averaged from 1 to 5 us",
    "offset_loop_stability": "with no photocurrent",
}

SINKS = [("correction sink", "core.spice", "core", ["xsinkm", "xsinkr"])]

COILS = [
    ("L1, shunt coil to vdd", "durmast_tia.spice", "durmast_tia_open", ["xl1p", "xl1n"]),
    ("L2, series coil to the output", "durmast_tia.spice", "durmast_tia_open", ["xl2p", "xl2n"]),
]

# figures typed in from the documents; a cell the document does not give stays "not given"
BANDWIDTH_EXTENSION = '"Bandwidth Extension Techniques for CMOS Amplifiers"'
GM_BOOSTED_CASCODE = '"A 19-GHz Broadband Amplifier Using a gm-Boosted Cascode in 0.18-um CMOS"'
PUBLISHED = [
    ("bridged-shunt-series peaked differential amplifiers, k_C = 0.4 and 0.5",
     f"{BANDWIDTH_EXTENSION}, Section VI and Fig. 17(a), (b)",
     "0.18 um CMOS", "14.1 dB (voltage)", "8 GHz", "15 mA from 2 V", "3.0"),
    ("asymmetric T-coil peaked differential amplifier, k_C = 0.3",
     f"{BANDWIDTH_EXTENSION}, Section VI and Fig. 17(c)",
     "0.18 um CMOS", "12 dB (voltage)", "10.4 GHz", "15 mA from 2 V", "4.1"),
    ("gm-boosted cascode broadband amplifier", f"{GM_BOOSTED_CASCODE}, Abstract",
     "0.18 um CMOS", "11 dB (voltage, differential)", "19 GHz", "113 mW", "not given"),
]


def number(value):
    return f"{value:.3g}"


def read_json(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


# an absolute path after a space, quote, bracket or the start of a line
MACHINE_PATH = re.compile(r"(?:^|(?<=[\s`'\"(\[=]))/[\w.-]+(?:/[\w.-]*)*")
COMMIT = re.compile(r"\bcommit [0-9a-f]{7,40}\b")


def machine_paths(text):
    return [found.group(0) for found in MACHINE_PATH.finditer(text)]


def run_verdict(run, run_name):
    # the run is named by its commit, never by its folder, which is a machine's own path
    if not run_name:
        raise MeasureError("no run name: give --run-name with the run's commit, such as 'CI run at commit 3aeff0f'")
    if not COMMIT.search(run_name):
        raise MeasureError(f"run name {run_name!r} names no commit ('commit <hash>')")
    if machine_paths(run_name):
        raise MeasureError(f"run name {run_name!r} holds a path")
    report = read_json(Path(run) / "report.json")
    if "verdict" not in report:
        raise MeasureError(f"{run}/report.json: no verdict")
    return report["verdict"]


def run_label(run, run_name):
    return f"{run_name}, verdict {run_verdict(run, run_name)}"


def footer_label(run, run_name):
    return f"{run_name} ({run_verdict(run, run_name)})"


def printed(path, names):
    """Values the deck printed as `name = value`; each must appear exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            found.setdefault(match[1], []).append(match[2])
    values = {}
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise MeasureError(f"{path}: {name} printed {len(texts)} times")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {texts[0]}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return values


def summary(spec, values, typical=TYPICAL):
    """Least, typical and greatest value of a row, and whether every value meets its limit."""
    found = [entry for entry in values if entry["row"] == spec["name"]]
    if not found:
        return None
    for entry in found:
        if entry["unit"] != spec.get("unit", ""):
            raise MeasureError(f"{spec['name']}: unit {entry['unit']!r} in the run, {spec.get('unit', '')!r} in the row")
    low, high = spec.get("min"), spec.get("max")
    numbers = [entry["value"] for entry in found]
    at_typical = [entry["value"] for entry in found if entry["corner"] == typical]
    middle = crossings.worst(at_typical, low, high) if at_typical else None
    met = crossings.margin(crossings.worst(numbers, low, high), low, high) >= 0
    return min(numbers), middle, max(numbers), met


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise MeasureError(f"{spec['name']}: no limit")
    if spec.get("corners") == [TYPICAL]:
        text += f" at {TYPICAL}"
    return text


def row_label(spec):
    label = spec["name"]
    if "samples" in spec:
        label += f", {spec['samples']} samples"
    if spec.get("stretch"):
        label += " (stretch)"
    return label


def unmeasured_reasons(report):
    spec = report.get("checks", {}).get("spec", {})
    reasons = {}
    for item in spec.get("items", []):
        reasons[item["name"]] = item.get("pending") or item.get("text", "")
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), not measured: (.+)", note)
        if match:
            reasons[match[1]] = match[2]
    return reasons


def spec_line(spec, values, source, reason=None, condition=None):
    found = summary(spec, values)
    if found is None:
        cells = ["not measured"] * 3
        status = f"not measured: {reason or 'the run has no value for this row'}"
    else:
        least, middle, greatest, met = found
        cells = [number(least), number(middle) if middle is not None else f"not run at {TYPICAL}", number(greatest)]
        status = "met" if met else "missed"
    label = row_label(spec) + (f", {condition}" if condition else "")
    return (f"| {label} | {limit_text(spec)} | " + " | ".join(cells)
            + f" | {spec.get('unit', '')} | {source} | {status} |")


def bench_source(spec_dir, bench):
    if bench == "model":
        return "model"
    folder = Path(spec_dir) / bench
    if not folder.is_dir():
        return "not run"
    netlists = sorted(folder.glob("*/cells.spice"))
    if not netlists:
        raise MeasureError(f"{folder}: no run folder with its cells.spice")
    kinds = {EXTRACTED in path.read_text(errors="replace") for path in netlists}
    if len(kinds) != 1:
        raise MeasureError(f"{folder}: some runs simulate the extracted core and some do not")
    return "extracted core" if kinds.pop() else "schematic"


def curves(spec_dir, bench, name, corners):
    """Curve file of a testbench at each corner, or None and the reason it is absent.

    A file missing from a run whose deck writes it is an error; a deck that does not
    write it yet, or a model testbench that was not run, leaves the plot out.
    """
    folder = Path(spec_dir) / bench
    if not folder.is_dir():
        if bench == "model":
            return None, "model run not found"
        raise MeasureError(f"{folder}: no such folder")
    found = {}
    for corner in corners:
        path = folder / corner / name
        if path.is_file():
            found[corner] = path
            continue
        deck = folder / corner / "run.sp"
        if not deck.is_file():
            raise MeasureError(f"{folder / corner}: no run.sp")
        if name not in deck.read_text(errors="replace"):
            return None, f"the run's {bench} testbench does not write {name}"
        raise MeasureError(f"{path}: no such file")
    if not found:
        raise MeasureError(f"{folder}: no run at any corner")
    return found, None


def plot_corners(spec_dir, bench, which, corners):
    if which == "every":
        return corners
    if which == "typical":
        return [TYPICAL]
    folder = Path(spec_dir) / bench
    return [corner for corner in corners if (folder / corner).is_dir()] if folder.is_dir() else []


def offsets(spec_dir, corners):
    """Residual offset over each corner's mismatch samples, from the residual testbench."""
    folder = Path(spec_dir) / "residual"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    table, stopped = {}, []
    for corner in corners:
        samples = [path for path in folder.iterdir()
                   if re.fullmatch(re.escape(corner) + r"_sample_\d+", path.name)]
        if not samples:
            continue
        logs, failed = [], []
        for path in sorted(samples):
            try:
                logs.append(printed(path / "run.log", ["offset_mv", "offset_ua", "la_offset_mv"]))
            except MeasureError:
                # a run that ngspice stopped is listed; any other missing figure stops the datasheet
                reason = runlog.failure(path)
                if reason is None:
                    raise
                failed.append((path.name, reason))
        if not logs:
            raise MeasureError(f"{folder}: no sample at {corner} gave figures")
        stopped.extend(failed)
        millivolts = np.array([log["offset_mv"] for log in logs])
        microamps = np.array([log["offset_ua"] for log in logs])
        limiting = np.array([log["la_offset_mv"] for log in logs])
        table[corner] = (len(logs), millivolts.mean(), millivolts.std(), microamps.max(), limiting.std())
    return table, stopped


def power_on(spec_dir, corners):
    return {corner: printed(Path(spec_dir) / "supply" / corner / "run.log", ["ipo_ua", "pre_hold_us"])
            for corner in corners}


def gds_extent(path):
    """Width and height in um of a flat GDS, from its boundaries and boxes."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    position, element, scale = 0, None, None
    xs, ys = [], []
    while position + 4 <= len(data):
        length, record = struct.unpack(">HB", data[position:position + 3])
        if length < 4:
            raise MeasureError(f"{path}: broken record at byte {position}")
        body = data[position + 4:position + length]
        if record == 0x03:
            exponent = (body[8] & 0x7F) - 64
            mantissa = int.from_bytes(body[9:16], "big") / 2 ** 56
            scale = mantissa * 16 ** exponent * 1e6
        elif record in (0x09, 0x0A, 0x0B):
            # a path's width or a reference's transform would move the edge, and a flat core has neither
            raise MeasureError(f"{path}: not flat, has paths or references")
        elif record in (0x08, 0x0C, 0x15, 0x2D, 0x11):
            element = record
        elif record == 0x10 and element in (0x08, 0x2D):
            points = struct.unpack(f">{len(body) // 4}i", body)
            xs += points[0::2]
            ys += points[1::2]
        elif record == 0x04:
            break
        position += length
    if scale is None or not xs:
        raise MeasureError(f"{path}: no units or no shapes")
    return (max(xs) - min(xs)) * scale, (max(ys) - min(ys)) * scale


def core_layout(core):
    core = Path(core)
    report = read_json(core / "report.json")
    try:
        area = float(report["figures"]["core.area_um2"])
        wiring = float(report["figures"]["core.wiring_fF"])
        checks = report["checks"]
        drc, lvs = checks["drc"], checks["lvs"]
        lvs_text = "; ".join(item["text"] for item in lvs["items"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{core}/report.json: no {error}") from None
    width, height = gds_extent(core / "cells" / "core" / "flat.gds")
    if abs(width * height / area - 1) > 0.01:
        raise MeasureError(f"{core}: {width:.1f} by {height:.1f} um is not the reported {area:.0f} um2")
    return {"verdict": report.get("verdict"), "area": area, "width": width, "height": height,
            "wiring": wiring, "drc": drc["status"], "lvs": lvs["status"], "lvs_text": lvs_text}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match[1]) * scale.get(match[2], 1)


def subcircuits(path):
    """Instance lines of each subcircuit, comments removed, continuation lines joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), {})
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and not keyword.startswith("."):
            current[keyword] = words[1:]
    return cells


def device(cells, cell, name, where):
    words = cells.get(cell, {}).get(name)
    if words is None:
        raise MeasureError(f"{where}: no {name} in {cell}")
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                parameters[key.lower()] = spice_number(value)
            except MeasureError as error:
                raise MeasureError(f"{where}: {name}: {error}") from None
    return positional[-1], parameters


def component_groups(folder, groups, deck=None):
    """One line a group of instances, which must all be sized alike.

    With the deck of a run, every instance must also match that deck, so the
    table cannot show sizes the run did not simulate.
    """
    folder = Path(folder)
    parsed = {}
    run_cells = None
    if deck:
        # the run's deck holds some cells itself and includes the rest from cells.spice beside it
        run_cells = subcircuits(deck)
        beside = Path(deck).parent / "cells.spice"
        if beside.is_file():
            run_cells = {**subcircuits(beside), **run_cells}
    rows = []
    for label, file, cell, names in groups:
        if file not in parsed:
            parsed[file] = subcircuits(folder / file)
        sizes = [device(parsed[file], cell, name, folder / file) for name in names]
        if any(size != sizes[0] for size in sizes):
            raise MeasureError(f"{folder / file}: {', '.join(names)} are not sized alike")
        if run_cells is not None:
            for name, size in zip(names, sizes):
                if device(run_cells, cell, name, deck) != size:
                    raise MeasureError(f"{folder / file}: {name} differs from the run's {deck}")
        rows.append((label, cell, names, *sizes[0]))
    return rows


def micrometres(parameters, key, name):
    if key not in parameters:
        raise MeasureError(f"{name}: no {key}=")
    return f"{round(parameters[key] * 1e6, 4):g}"


def component_table(rows):
    lines = ["| Device | Cell | Instances | Type | W (um) | L (um) | Fingers |", "|---|---|---|---|---|---|---|"]
    for label, cell, names, model, parameters in rows:
        fingers = f"{parameters['ng']:g}" if "ng" in parameters else "n/a"
        lines.append(f"| {label} | {cell} | {', '.join(names)} | {model} | {micrometres(parameters, 'w', names[0])} "
                     f"| {micrometres(parameters, 'l', names[0])} | {fingers} |")
    return "\n".join(lines)


def coil_table(rows):
    lines = ["| Coil | Instances | Inductance (nH) |", "|---|---|---|"]
    for label, cell, names, model, parameters in rows:
        if model != "coil" or "l" not in parameters:
            raise MeasureError(f"{names[0]}: not a coil with l=")
        lines.append(f"| {label} | {', '.join(names)} | {round(parameters['l'] * 1e9, 3):g} |")
    return "\n".join(lines)


def block_diagram(readme):
    readme = Path(readme)
    try:
        text = readme.read_text()
    except OSError as error:
        raise MeasureError(f"{readme}: {error.strerror}") from None
    match = re.search(r"## Block diagram\s*\n\s*```\n(.*?)\n```", text, re.S)
    if not match:
        raise MeasureError(f"{readme}: no block diagram")
    return match[1]


def top_pins(folder):
    line = next((line for line in (Path(folder) / "durmast_tia.spice").read_text().splitlines()
                 if line.lower().startswith(".subckt durmast_tia ")), None)
    if line is None:
        raise MeasureError(f"{folder}/durmast_tia.spice: no durmast_tia")
    pins = line.split()[2:]
    listed = [pin for names, _, _ in PINS for pin in names.split(", ")]
    if sorted(pins) != sorted(listed):
        raise MeasureError(f"pins of durmast_tia are {' '.join(pins)}, the table has {' '.join(listed)}")
    return pins


def crossing_table(values_path, sweep, merged):
    with open(sweep, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise MeasureError(f"{sweep}: no corners")
    values = crossings.read_values(values_path)
    benches = {bench["name"] for bench in merged["bench"]}
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Unit |", "|---|---|" + "---|" * (len(corners) + 1)]
    for spec in merged["spec"]:
        if spec["figure"].split(".")[0] not in benches or "samples" in spec:
            continue
        cells = []
        for corner in corners:
            value, met = crossings.judge(spec, values, corner)
            cells.append("no figure" if value is None else f"{number(value)}, {'met' if met else 'missed'}")
        lines.append(f"| {row_label(spec)} | {limit_text(spec)} | " + " | ".join(cells) + f" | {spec.get('unit', '')} |")
    return "\n".join(lines)


def corner_table(corners):
    lines = ["| Corner | MOS | Supply (V) | Temperature (C) | Resistors, capacitors, HBT |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(str(corner.get(key, "typical")) for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return "\n".join(lines)


def render(run, merged, values, report, core, *, label, out_dir, cells="cells", readme=None, crossing=None,
           warn=print):
    run = Path(run)
    spec_dir = run / "spec"
    corners = merged["corner"]
    names = [corner["name"] for corner in corners]
    reasons = unmeasured_reasons(report)
    sources = {}

    def source(bench):
        if bench not in sources:
            sources[bench] = bench_source(spec_dir, bench)
        return sources[bench]

    def typical(row):
        spec = config.row(merged, row)
        found = summary(spec, values)
        if found is None or found[1] is None:
            return "not measured"
        return f"{number(found[1])} {spec.get('unit', '')}"

    top_pins(cells)
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]

    out = [f"Generated by `python3 -m docgen.datasheet` (`make datasheet`) from a whole signoff run ({label}). "
           "Do not edit by hand.", ""]
    out += ["# durmast-tia", "",
            "durmast-tia is a photodiode transimpedance front end for the receive slice of a short-reach "
            "fibre transceiver, delivered as a hard macro on IHP SG13G2. The photodiode current at `iin` is "
            "converted by a shunt-feedback TIA and a differential post-amplifier into a voltage between `outp` "
            "and `outn` for the limiting stage. The post-amplifier's loads are peaked by a bridged-shunt-series "
            f"network ({BANDWIDTH_EXTENSION}, Section III). A replica TIA with a dummy photodiode network drives "
            "the other input of the post-amplifier, so supply ripple reaches both outputs alike. The macro "
            "powers down between bursts and wakes from `en`. An offset-cancellation loop senses the outputs and "
            "sinks the photocurrent's mean and the offset at the two TIA inputs, so the output is centred on 0 V "
            "for a decision there.", ""]

    out += ["## Pins", "", "| Pin | Direction | Function |", "|---|---|---|"]
    out += [f"| {', '.join(f'`{pin}`' for pin in names_.split(', '))} | {direction} | {function} |"
            for names_, direction, function in PINS]
    out += ["", "## Block diagram", "", "```", block_diagram(readme or ROOT / "README.md"), "```", "",
            "The core (main and replica TIA, dummy network, post-amplifier, the loop's two sinks) is the drawn "
            "block. The bias, start-up circuit, the loop block and the four coils are placed outside it.", ""]

    out += ["## Operating conditions", "",
            "| Condition | Range |", "|---|---|",
            f"| supply `vdd` | {min(supplies):g} to {max(supplies):g} V |",
            f"| temperature | {min(temperatures):g} to {max(temperatures):g} C |",
            "| bias current into `ibias` | 100 uA |",
            "| photodiode | 150 fF with 20 ohm in series |",
            "| load at `outp`, `outn` | transistor copy of the limiting stage's input pair |", "",
            "The macro has no logic. `en` is a level, buffered by two inverters, that switches the TIA headers, "
            "the post-amplifier footer and the bias mirror. The reference divider stays on in power-down.", "",
            "The figures below are taken at these corners:", "", corner_table(corners), ""]

    out += ["## Specification", "",
            "| Row | Limit | Least | Typical (tt) | Greatest | Unit | Source | Status |",
            "|---|---|---|---|---|---|---|---|"]
    for spec in merged["spec"]:
        bench = spec["figure"].split(".")[0]
        out.append(spec_line(spec, values, source(bench), reasons.get(spec["name"]), CONDITIONS.get(spec["name"])))
    out += ["",
            "Least and greatest are taken over every corner and sample. Where a testbench gives a row several "
            "values at one corner (both TIA loops, the loop's two states, two light timings, two ramps or windows, "
            "the mismatch samples), the typical "
            "column holds the one nearest the limit. A stretch row gates nothing. Rows from the testbench "
            "`model` come from the behavioural model. Every other testbench simulates the C-only extraction of "
            "the drawn core, with the bias, start-up circuit, loop block, coils and top level as schematics "
            "with estimated wire loads. signoff's values file labels these figures \"schematic\" because the "
            "bias, start-up circuit and loop block have no layout.", "",
            "The powered_down_current row is met by the current settled after the pre-charge hold, and its "
            "figure in the hold is the average from 1 to 5 us (Power-on). With the 10 uA mean of the 20 uA "
            "stream the offset loop's small-error margin is below 45 degrees at ff_cold, and at ff_cold some "
            "mismatch samples keep a small limit cycle after a wake-up. With the stream's 10 uA mean the supply "
            "ripple referred to the input is higher at every corner, still within the limit.", "",
            "| Row | Figure | Measured as |", "|---|---|---|"]
    for spec in merged["spec"]:
        about = spec.get("about", "")
        if spec["name"] in CONDITIONS:
            about += f", {CONDITIONS[spec['name']]}"
        out.append(f"| {spec['name']} | `{spec['figure']}` | {about} |")
    out.append("")

    out += ["## Crossing corners", ""]
    if crossing:
        values_path, sweep = crossing
        out += [f"The specification's ranges also allow corners that CI does not run. Every testbench was run once "
                f"at each of the corners of `{sweep}` (`make crossings`), and its values file "
                f"`{values_path}` gives the worst figure of each row there.", "",
                crossing_table(values_path, sweep, merged), ""]
    else:
        out += ["The specification's ranges also allow corners that CI does not run: slow and cold at the high "
                "supply, fast and hot at the low supply, and passives skewed against the transistors. Their runs "
                "are tabulated in `doc/crossings.md` (`make crossings`), which is generated from its own run.", ""]

    out += ["## Offset", ""]
    table, stopped = offsets(spec_dir, names)
    if table:
        out += ["The offset-cancellation loop removes the photocurrent's mean and the untrimmed offset at the TIA "
                "inputs. The residual testbench applies the 10 uA mean of the PRBS, lets the loop settle and "
                "prints the output offset that is left, referred to the input through the transimpedance at "
                "100 MHz of the same run, for every sample of the fixed-seed mismatch run. The offset at the "
                "drains of the limiting stage's copy is that stage's own and is given for its later use. The "
                "extraction gives every finger its own mismatch draw.", "",
                "| Corner | Samples | Mean (mV) | Sigma (mV) | Worst referred to the input (uA) "
                "| Sigma at the limiting stage's drains (mV) |",
                "|---|---|---|---|---|---|"]
        out += [f"| {corner} | {count} | {number(mean)} | {number(sigma)} | {number(worst)} | {number(limiting)} |"
                for corner, (count, mean, sigma, worst, limiting) in table.items()]
        missing = [corner for corner in names if corner not in table]
        if missing:
            out += ["", f"The run has no mismatch samples at {', '.join(missing)}."]
        if stopped:
            out += ["", "Samples that ngspice stopped, so they give no offset and are not counted above:", ""]
            out += [f"- {name}: {reason}" for name, reason in stopped]
    else:
        out.append("The run has no mismatch samples, so no offset is given.")
    out += ["", "## Burst timing", "",
            "The loop is reset to equal sink drives while `en` is low or the supply is not yet good, so every "
            "burst starts from zero correction, whatever the length of the `en` gap before it. The burst's "
            "light may start when `en` rises or later, and bits are valid from 100 ns after the later of "
            "the two. While the error is large the loop integrates fast, and as the error falls it steps "
            "down to tracking, so a soft burst after a loud one and light arriving late are acquired by the "
            "error itself, without a timer.", ""]

    out += ["## Power-on", "",
            "After the supply ramps up in 100 ns with `en` low, the start-up circuit holds `pre` while the "
            "pre-charge divider draws current. The powered-down row judges this current too, averaged from 1 "
            "to 5 us, as well as the current 17 us after the ramp, at least twice the longest hold. The hold is "
            "measured from the start of the ramp (supply testbench, `ipo_ua` and `pre_hold_us`).", "",
            "| Corner | Current averaged from 1 to 5 us (uA) | `pre` falls after (us) |", "|---|---|---|"]
    out += [f"| {corner} | {number(found['ipo_ua'])} | {number(found['pre_hold_us'])} |"
            for corner, found in power_on(spec_dir, names).items()]
    out += ["", "Later in the hold, before `pre` falls, the supply current rises above 20 uA at ff_hot and "
            "ff_cold, while the start-up circuit's trigger on its timer node conducts.", ""]

    out += ["## Typical characteristics", ""]
    for picture, bench, name, which, caption in PLOTS:
        found, reason = curves(spec_dir, bench, name, plot_corners(spec_dir, bench, which, names))
        if found is None:
            warn(f"datasheet: {reason}, {picture} is missing")
            out += [f"The plot \"{caption}\" is missing: {reason}.", ""]
            continue
        if not (Path(out_dir) / picture).is_file():
            raise MeasureError(f"{Path(out_dir) / picture}: no such file, run make plots first")
        out += [f"![{caption}, {source(bench)}]({picture})", ""]

    layout = core_layout(core)
    out += ["## Layout", "",
            f"The core is drawn by `layout/core.py` and measures {layout['width']:.1f} by {layout['height']:.1f} um "
            f"({layout['area']:.0f} um2). Its sign-off run (verdict {layout['verdict']}) reports DRC "
            f"{layout['drc']} and LVS {layout['lvs']} ({layout['lvs_text']}), and the C-only extraction adds "
            f"{layout['wiring']:.0f} fF of wiring.", "",
            "![Drawn core](layout.png)", ""]

    devices = component_groups(cells, DEVICES, spec_dir / "ac" / TYPICAL / "run.sp")
    # the extraction renames the core's devices, so the sinks are read from the schematic alone
    sinks = component_groups(cells, SINKS)
    loop_devices = component_groups(cells, OFFSET_LOOP, spec_dir / "ac" / TYPICAL / "run.sp")
    coils = component_groups(cells, COILS, spec_dir / "ac" / TYPICAL / "run.sp")
    out += ["## Components", "",
            "The sizes are those of the schematic netlists in `cells/`, which the drawn core matches by LVS, and "
            "equal those of the run's deck. W is the total width of one instance.", "",
            component_table(devices), "",
            "The offset loop's sinks are in the core and its block `ocl` outside it:", "",
            component_table(sinks + loop_devices), "",
            "The coils are lumped models (`cells/coil.spice`) with a Q of 8 at 4 GHz and 2.5 fF per nH at each "
            "end.", "", coil_table(coils), ""]

    out += ["## Comparison with published designs", "",
            "The published gains are voltage gains and the macro's is a transimpedance, so the columns compare "
            "bandwidth, power and bandwidth extension ratio (BWER) more directly than gain. The macro's figures "
            "are typical (tt) from this run. Its BWER was not measured, because the run has no unpeaked "
            "reference.", "",
            "| Design | Source | Technology | Gain | Bandwidth | Power | BWER |", "|---|---|---|---|---|---|---|",
            f"| durmast-tia | this run, {source('ac')} | IHP SG13G2, 130 nm | {typical('transimpedance')} "
            f"| {typical('bandwidth')} | {typical('active_power')} | not measured |"]
    out += [f"| {design} | {cited} | {technology} | {gain} | {bandwidth} | {power} | {bwer} |"
            for design, cited, technology, gain, bandwidth, power, bwer in PUBLISHED]
    out += ["", f"Table II of {BANDWIDTH_EXTENSION} gives an ideal BWER of 3.92 for a flat bridged-shunt-series "
            "response at k_C = 0.4, and 4 with 2 dB of ripple.", ""]
    text = "\n".join(out) + "\n"
    if machine_paths(text):
        raise MeasureError(f"the datasheet would name a machine's path: {', '.join(machine_paths(text))}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a whole signoff run, such as build/signoff/durmast_tia")
    parser.add_argument("--core", required=True, help="folder of the core's signoff run")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--config", default="signoff/durmast_tia.toml")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--run-name", help="what made the run and its commit, such as 'CI run at commit 3aeff0f'")
    parser.add_argument("--crossings", help="spec/values.csv of the crossing run")
    parser.add_argument("--crossings-config", default="sweeps/crossings.toml")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        merged = config.load(args.config)
        run = Path(args.run)
        text = render(run, merged, crossings.read_values(run / "spec" / "values.csv"),
                      read_json(run / "report.json"), args.core,
                      label=run_label(run, args.run_name), out_dir=out.parent, cells=args.cells,
                      crossing=(args.crossings, args.crossings_config) if args.crossings else None,
                      warn=lambda text: print(text, file=sys.stderr))
    except (MeasureError, config.ConfigError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
