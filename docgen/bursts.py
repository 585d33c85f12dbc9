"""Table of the enable burst runs, written as doc/bursts.md.

Reads the run folders that `signoff sim ... burst --at en_high=... --at en_low=...`
leaves: each holds the deck's log (ipd_ua) and the wake script's log (t_ns).
The pairs of loud and soft bursts come from `signoff sim ... pair --at loud_first=...
--at gap=...`, whose eye script prints the second burst's figures at 0 V.
A run with a figure missing or unreadable stops the table, except a pair run that failed
(see docgen.runlog), which is listed with its reason and counts as harder than any figure.
"""

import argparse
import re
import sys
from pathlib import Path

from docgen import config, runlog
from meas import wrdata

FOLDER = re.compile(r"^(?P<corner>\w+?)_en_high_(?P<high>[0-9.]+[a-z]?)_en_low_(?P<low>[0-9.]+[a-z]?)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SCALE = {"": 1.0, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GAP_FROM = 300e-9
ROW = "wake_after_burst"


def seconds(text):
    match = re.fullmatch(r"([0-9.]+)([a-z]?)", text)
    if not match or match.group(2) not in SCALE:
        raise wrdata.MeasureError(f"not a duration: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def figures(folder):
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            raise wrdata.MeasureError(f"{path}: no such file")
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise wrdata.MeasureError(f"{path}: not a number: {line.strip()}") from None
    return values


def collect(roots):
    cases = []
    for root in roots:
        runs = Path(root) / "spec" / "burst"
        if not runs.is_dir():
            raise wrdata.MeasureError(f"{runs}: no burst runs")
        for folder in sorted(runs.iterdir()):
            match = FOLDER.match(folder.name)
            if not match:
                continue
            high, low = seconds(match["high"]), seconds(match["low"])
            gap = high >= GAP_FROM
            values = figures(folder)
            if "t_ns" not in values:
                raise wrdata.MeasureError(f"{folder}: no wake-up time")
            if not gap and "ipd_ua" not in values:
                raise wrdata.MeasureError(f"{folder}: no powered-down current after the pulse")
            cases.append({"corner": match["corner"], "kind": "gap" if gap else "pulse",
                          "duration_ns": (low if gap else high) * 1e9, "length_ns": (high + low) * 1e9,
                          "t_ns": values["t_ns"], "ipd_ua": values.get("ipd_ua")})
    if not cases:
        raise wrdata.MeasureError("no burst runs found")
    return cases


def longest(cases):
    # of equal wake-ups the shortest run, to keep the testbench short
    return max(cases, key=lambda case: (case["t_ns"], -case["length_ns"]))


IPD_ROW = "powered_down_current"
PAIR_ROW = "burst_pair"
PAIR_PARAMETERS = ["loud_first", "gap"]
LOUD, SOFT = 200, 20


def collect_pairs(root):
    pairs = []
    for run in runlog.collect(root, "pair", PAIR_PARAMETERS, failed=True):
        loud_first = runlog.number(run, "loud_first")
        if loud_first not in (0, 1):
            raise wrdata.MeasureError(f"{run['folder']}: loud_first is {run['loud_first']}, not 0 or 1")
        failed = run["failed"]
        pairs.append({"corner": run["corner"], "loud_first": loud_first == 1,
                      "gap_ns": seconds(run["gap"]) * 1e9, "failed": failed,
                      "errors": None if failed else int(runlog.one(run, "errors_0v")),
                      "eye": None if failed else runlog.one(run, "eye_0v_pct")})
    return pairs


def hardest(pairs):
    # a failed run first; of equal counts the smaller eye, then the shorter gap
    def key(pair):
        if pair.get("failed"):
            return (1, 0, 0, -pair["gap_ns"])
        return (0, pair["errors"], -pair["eye"], -pair["gap_ns"])
    return max(pairs, key=key)


def pair_label(loud_first, gap_ns):
    first, second = (LOUD, SOFT) if loud_first else (SOFT, LOUD)
    return f"{first} then {second} uA, en low {gap_ns:g} ns"


def render_pairs(pairs, limit, order):
    corners = runlog.corner_order(pairs, order)
    keys = sorted({(pair["loud_first"], pair["gap_ns"]) for pair in pairs}, key=lambda key: (not key[0], key[1]))
    table = {(pair["loud_first"], pair["gap_ns"], pair["corner"]): pair for pair in pairs}

    def cell(key, corner):
        pair = table.get((*key, corner))
        if pair is None:
            return "not run"
        if pair.get("failed"):
            return "no figure, missed"
        text = f"{pair['errors']:d}, {pair['eye']:.3g} %"
        return text if pair["errors"] <= limit else f"{text}, missed"

    header = "| Bursts | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners) + "\n"
    rows = "".join(f"| {pair_label(*key)} | " + " | ".join(cell(key, corner) for corner in corners) + " |\n"
                   for key in keys)
    worst = hardest(pairs)
    failed = [pair for pair in pairs if pair.get("failed")]
    over = [pair for pair in pairs if pair.get("failed") or pair["errors"] > limit]
    verdict = (f"{len(over)} of {len(pairs)} runs miss the {limit:g} wrong bits of the row."
               if over else f"Every run has at most {limit:g} wrong bits.")
    if failed:
        verdict += (f" {len(failed)} of them gave no figure:\n\n"
                    + "".join(f"- {pair_label(pair['loud_first'], pair['gap_ns'])} at {pair['corner']}: "
                              f"{pair['failed']}\n" for pair in failed) + "\n")
    else:
        verdict += " "
    found = ("with no figure" if worst.get("failed")
             else f"with {worst['errors']:d} wrong bits and an eye of {worst['eye']:.3g} %")
    return f"""
## Loud and soft bursts (bits wrong at 0 V, eye about 0 V)

A PRBS7 burst of {LOUD} uA peak to peak is followed by one of {SOFT} uA peak to peak, or the reverse.
The first starts 1 ns after `en` rises and lasts 100 ns. `en` then falls for the gap and the
second burst starts as `en` is high again, or at once when there is no gap. The bits of the second
burst are decided at 0 V from 100 ns after it starts.

{header}{rows}
{verdict}The hardest is {pair_label(worst['loud_first'], worst['gap_ns'])} at {worst['corner']}, {found}.
That pair is the default of the `pair` testbench, which the `{PAIR_ROW}` row judges at every corner.
"""


def label(kind, duration_ns):
    return f"{kind} of {duration_ns:g} ns"


def render(cases, limit, ipd_limit, commands, order=(), netlists="the schematic netlists with estimated wire loads"):
    found = {case["corner"] for case in cases}
    corners = [corner for corner in order if corner in found] + sorted(found - set(order))
    keys = sorted({(case["kind"], case["duration_ns"]) for case in cases})
    table = {(case["kind"], case["duration_ns"], case["corner"]): case for case in cases}

    def cell(key, corner, name, bound):
        case = table.get((*key, corner))
        if case is None:
            return "not run"
        value = case[name]
        return f"{value:.3g}" if value <= bound else f"{value:.3g}, missed"

    def line(key, name, bound):
        return f"| {label(*key)} | " + " | ".join(cell(key, corner, name, bound) for corner in corners) + " |\n"

    header = "| Burst | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners) + "\n"
    wake_rows = "".join(line(key, "t_ns", limit) for key in keys)
    current_rows = "".join(line(key, "ipd_ua", ipd_limit) for key in keys if key[0] == "pulse")
    listing = "".join(f"    {command}\n" for command in commands)
    worst = longest(cases)
    ties = sum(case["t_ns"] == worst["t_ns"] for case in cases)
    tied = (f" {ties} runs reach it, and of those this burst makes the shortest run." if ties > 1 else "")
    over = [case for case in cases if case["t_ns"] > limit]
    verdict = (f"{len(over)} of {len(cases)} runs miss the {limit:g} ns of the wake-up row."
               if over else f"Every run wakes within the {limit:g} ns of the wake-up row.")

    return f"""# Enable bursts

This file is generated by `make bursts` (`python3 -m docgen.bursts`) from the runs of the `burst`
testbench. Do not edit it. The figures are from {netlists}, made by:

{listing}
A gap starts from 400 ns with `en` high, so that the receiver is enabled and settled, and holds
`en` low for the gap. A pulse starts from a settled power-down, holds `en` high for the pulse and
then low for 1 us. In both, `en` then rises again and stays high for 700 ns. The photocurrent is
the PRBS mean of 10 uA with a 2 uA tone at 100 MHz. The wake-up runs from the last rising edge of
`en` to within 0.5 dB of the final gain and 10 mV of the final offset, both taken from the last
200 ns, as in the `wake` testbench.

## Wake-up after the burst (ns)

{header}{wake_rows}
{verdict} The longest is {worst['t_ns']:.3g} ns, after a {label(worst['kind'], worst['duration_ns'])} at {worst['corner']}.{tied}
That burst is the default of the `burst` testbench, which the `{ROW}` row judges at every corner.

## Powered-down current after a pulse (uA)

The supply current is averaged over the last 200 ns before `en` rises again and must agree with
the 200 ns before that within 0.5 uA. The powered-down current row allows {ipd_limit:g} uA.

{header}{current_rows}"""


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="output folders of signoff sim")
    parser.add_argument("--config", default="signoff/durmast_tia.toml")
    parser.add_argument("--pairs", help="output folder of the loud and soft burst pairs")
    parser.add_argument("--command", action="append", default=[], help="a command that made the runs")
    args = parser.parse_args(argv)
    try:
        rows = config.load(args.config)
        limit, ipd_limit = config.row(rows, ROW)["max"], config.row(rows, IPD_ROW)["max"]
        order = [corner["name"] for corner in rows["corner"]]
        text = render(collect(args.runs), limit, ipd_limit, args.command or ["make bursts"], order,
                      config.netlist_words(rows))
        if args.pairs:
            text += render_pairs(collect_pairs(args.pairs), config.row(rows, PAIR_ROW)["max"], order)
    except (wrdata.MeasureError, config.ConfigError, KeyError) as error:
        print(f"bursts: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
