"""Table of the runs at the crossing corners, written as doc/crossings.md.

The figures are the ones signoff writes to spec/values.csv; each is set
against its row's limit from the configuration. A row with no figure at a
corner counts as missed.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from docgen import config
from meas import wrdata

HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise wrdata.MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise wrdata.MeasureError(f"{path}: header is not {','.join(HEADER)}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise wrdata.MeasureError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise wrdata.MeasureError(f"{path}:{number}: not a number: {value}") from None
            if not math.isfinite(number_value) or not where.split():
                raise wrdata.MeasureError(f"{path}:{number}: garbled line")
            values.append({"row": row, "corner": where.split()[0], "value": number_value,
                           "unit": unit, "netlist": netlist})
    return values


def margin(value, low, high):
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def worst(values, low, high):
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    return f"at most {high:g} {unit}".strip()


def judge(spec, values, corner):
    found = [entry["value"] for entry in values if entry["row"] == spec["name"] and entry["corner"] == corner]
    if not found:
        return None, False
    value = worst(found, spec.get("min"), spec.get("max"))
    return value, margin(value, spec.get("min"), spec.get("max")) >= 0


def render(rows, benches, corners, values, commands, netlists="the schematic netlists with estimated wire loads"):
    judged = [spec for spec in rows
              if spec["figure"].split(".")[0] in benches and "samples" not in spec]
    unbuilt = [spec["name"] for spec in rows if spec["figure"].split(".")[0] not in benches]
    sampled = [spec["name"] for spec in rows if "samples" in spec]
    names = [corner["name"] for corner in corners]

    table = "| Row | Limit | " + " | ".join(names) + " |\n|---|---|" + "---|" * len(names) + "\n"
    missed = []
    for spec in judged:
        cells = []
        for corner in names:
            value, met = judge(spec, values, corner)
            if value is None:
                cells.append("no figure")
            else:
                cells.append(f"{value:.4g}, {'met' if met else 'missed'}")
            if not met:
                missed.append((spec, corner, value))
        label = spec["name"] + (" (stretch)" if spec.get("stretch") else "") + (" (typical)" if "corners" in spec else "")
        table += f"| {label} | {limit_text(spec)} | " + " | ".join(cells) + " |\n"

    corner_table = "| Corner | Process | Supply | Temperature | Passives and HBT |\n|---|---|---|---|---|\n"
    for corner in corners:
        passives = "/".join(str(corner.get(key, "typical")) for key in ("res", "cap", "hbt"))
        corner_table += (f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | "
                         f"{corner['temp']:g} C | {passives} |\n")

    if missed:
        summary = "The rows missed at a crossing:\n\n" + "".join(
            f"- {spec['name']} at {corner}: "
            + (f"{value:.4g} {spec.get('unit', '')}".rstrip() if value is not None else "no figure")
            + (", a stretch row" if spec.get("stretch") else "") + "\n"
            for spec, corner, value in missed)
    else:
        summary = "Every row is met at every crossing.\n"
    listing = "".join(f"    {command}\n" for command in commands)
    left_out = ""
    if sampled:
        left_out += f"The mismatch rows ({', '.join(sampled)}) are left out, because each testbench runs once. "
    if unbuilt:
        left_out += f"The rows without a testbench yet ({', '.join(unbuilt)}) are left out. "
    if any("corners" in spec for spec in judged):
        left_out += "A row marked typical is set at tt alone by the specification and is shown here for reference."

    return f"""# Runs at the crossing corners

The specification's ranges also allow corners that CI does not run: slow and cold at high
supply, fast and hot at low supply, and passives skewed against the transistors. Every
testbench was run once at each of them on {netlists}. This file is generated by `make crossings` (`python3 -m docgen.crossings`)
from the values file that signoff leaves. Do not edit it. The runs were made by:

{listing}
{corner_table}
A figure is the worst that the testbench printed at that corner for the row, and it is met
or missed against the row's limit. {left_out.rstrip()}

{table}
{summary}"""


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--config", default="sweeps/crossings.toml")
    parser.add_argument("--command", action="append", default=[], help="a command that made the run")
    args = parser.parse_args(argv)
    try:
        merged = config.load(args.config)
        with open(args.config, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
        if not corners:
            raise config.ConfigError(f"{args.config}: no corners of its own")
        benches = {bench["name"] for bench in merged["bench"]}
        text = render(merged["spec"], benches, corners, read_values(args.values),
                      args.command or ["make crossings"], config.netlist_words(merged))
    except (wrdata.MeasureError, config.ConfigError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
