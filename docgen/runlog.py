"""Run folders that `signoff sim BENCH --at NAME=VALUE ... --samples N` leaves, and their figures.

A folder is named CORNER, then _NAME_VALUE for each parameter (signoff sorts them
by name and writes a plain number as a float, 0 as 0.0), then _sample_N for a
mismatch sample. The deck's log is run.log and a post
script's is post.log; a figure is a line "name = number", and a name printed
twice keeps both values in order.

A run that ngspice stopped (no post.log, and run.log names the stop) or whose post
script printed its own error and no figure is a failed run: a sweep's table lists it
with its reason instead of a figure. Any other missing or garbled log stops the table.
"""

import math
import re
from pathlib import Path

from meas import wrdata

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder, logs=("run.log", "post.log")):
    values = {}
    for log in logs:
        path = Path(folder) / log
        if not path.is_file():
            raise wrdata.MeasureError(f"{path}: no such file")
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise wrdata.MeasureError(f"{path}: not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise wrdata.MeasureError(f"{path}: not finite: {line.strip()}")
            values.setdefault(match.group(1), []).append(value)
    return values


# lines of run.log that say ngspice stopped the run, and post.log's own error line
STOPPED = re.compile(r"(timestep too small|simulation\(s\) aborted|no figures|singular matrix)", re.I)
POST_ERROR = re.compile(r"^(\w+): (.+)$")


def failure(folder):
    """The reason a run failed, or None when its logs hold figures (or are missing or garbled)."""
    folder = Path(folder)
    run_log, post_log = folder / "run.log", folder / "post.log"
    if not run_log.is_file():
        return None
    if not post_log.is_file():
        stops = [line for line in run_log.read_text().splitlines() if STOPPED.search(line)]
        # an error line names the stop better than a warning before it
        stops.sort(key=lambda line: "error" not in line.lower())
        return "ngspice: " + " ".join(stops[0].split()) if stops else None
    lines = [line.strip() for line in post_log.read_text().splitlines() if line.strip()]
    if lines and not any(FIGURE.match(line) for line in lines):
        errors = [line for line in lines if POST_ERROR.match(line)]
        if errors:
            return errors[0]
    return None


def parse(name, parameters):
    """(corner, {parameter: text}, sample or None), or None for a folder of another sweep."""
    for order in (sorted(parameters), list(parameters)):
        pattern = r"(?P<corner>[a-z0-9]+(?:_[a-z0-9]+)*?)"
        for index, parameter in enumerate(order):
            pattern += rf"_{re.escape(parameter)}_(?P<p{index}>[0-9.eE+-]+[a-z]?)"
        pattern += r"(?:_sample_(?P<sample>\d+))?"
        match = re.fullmatch(pattern, name)
        if match:
            break
    else:
        return None
    values = {parameter: match.group(f"p{index}") for index, parameter in enumerate(order)}
    sample = match.group("sample")
    return match.group("corner"), values, None if sample is None else int(sample)


def collect(root, bench, parameters, logs=("run.log", "post.log"), failed=False):
    """Every run of the bench under root, as dicts with corner, the parameters, sample and figures.

    With failed, a failed run comes back with its reason under "failed" and no figures.
    """
    runs = Path(root) / "spec" / bench
    if not runs.is_dir():
        raise wrdata.MeasureError(f"{runs}: no {bench} runs")
    found = []
    for folder in sorted(runs.iterdir()):
        parsed = parse(folder.name, parameters) if folder.is_dir() else None
        if parsed is None:
            continue
        corner, values, sample = parsed
        reason = failure(folder) if failed else None
        found.append({"corner": corner, **values, "sample": sample, "folder": folder, "failed": reason,
                      "figures": {} if reason else figures(folder, logs)})
    if not found:
        raise wrdata.MeasureError(f"{runs}: no runs with {' '.join(parameters)}")
    return found


def one(run, name):
    """The run's only value of a figure."""
    values = run["figures"].get(name)
    if not values:
        raise wrdata.MeasureError(f"{run['folder']}: no {name}")
    if len(values) != 1:
        raise wrdata.MeasureError(f"{run['folder']}: {name} printed {len(values)} times")
    return values[0]


def every(run, name, count=None):
    values = run["figures"].get(name)
    if not values:
        raise wrdata.MeasureError(f"{run['folder']}: no {name}")
    if count is not None and len(values) != count:
        raise wrdata.MeasureError(f"{run['folder']}: {name} printed {len(values)} times, not {count}")
    return values


def number(run, parameter):
    """A parameter given as a plain number, which signoff writes as a float."""
    try:
        return float(run[parameter])
    except ValueError:
        raise wrdata.MeasureError(f"{run['folder']}: {parameter} is not a number: {run[parameter]}") from None


def corner_order(runs, order=()):
    found = {run["corner"] for run in runs}
    return [corner for corner in order if corner in found] + sorted(found - set(order))
