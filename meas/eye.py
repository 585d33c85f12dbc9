"""Vertical eye and bit errors of a bit pattern at the receiver output, at mid-eye and at 0 V.

Each record X.txt (time, v(outp), v(outn)) comes with X.timing, written by the
deck, which gives the start of bit 0 of the pattern (first_bit), the rising
edge of en (enable), the light's arrival (light), the dark current at iin
(dark) and the number of bits to judge (judged_bits). Bits are judged from a
settling time after the later of enable and light. The sampling delay is
searched over one bit and a latency of up to a few bits, separately for each
threshold.

At mid-eye the threshold is the output's mean over the judged bits and the
opening is the lowest one less the highest zero. For a slicer at 0 V the
opening is twice the smaller of the lowest one and minus the highest zero.
Both are given over the swing (mean of ones less mean of zeros). The mid-eye
figures are printed for the first record only, the figures at 0 V for each
record in order, and with more than one record the worst of them: the most
bits wrong at 0 V, then the smallest eye about 0 V, with its light delay after
enable and its dark current. A suffix, where given, is added to every name.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import wrdata
from meas.prbs import PATTERNS, RUN_LENGTH, runs

TIMING = ("first_bit", "enable", "light", "dark", "judged_bits")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_timing(path):
    if not path.is_file():
        raise wrdata.MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise wrdata.MeasureError(f"{path}: not a number: {line.strip()}") from None
    missing = [name for name in TIMING if name not in values or not math.isfinite(values[name])]
    if missing:
        raise wrdata.MeasureError(f"{path}: no {' '.join(missing)}")
    return values


def judged(first_bit, enable, light, period, count, settle=100e-9):
    begin = max(enable, light) + settle
    first = max(0, math.ceil((begin - first_bit) / period - 1e-6))
    return np.arange(first, first + int(count))


def sweep(samples_at, bits, indices, opening, max_delay_bits, period, points):
    """Best (opening, delay, samples) over the sampling delays."""
    best = None
    for delay in np.linspace(0, max_delay_bits * period, max_delay_bits * points, endpoint=False):
        samples = samples_at(delay)
        ones = samples[bits[indices] == 1]
        zeros = samples[bits[indices] == 0]
        swing = ones.mean() - zeros.mean()
        if swing <= 0:
            continue
        value = opening(ones, zeros) / swing
        if best is None or value > best[0]:
            best = (value, delay, samples, swing)
    if best is None:
        raise wrdata.MeasureError("no sampling delay gives a positive swing")
    return best


def droop(samples, bits, indices, swing, settle_bits=4):
    """Worst fall towards 0 V over each long run, in % of the half swing.

    The fall runs from the run's bit settle_bits, past the edge's own settling, to its last bit.
    """
    found = [(first, length, level) for first, length, level in runs(list(bits[indices])) if length >= RUN_LENGTH]
    if not found:
        raise wrdata.MeasureError(f"no run of {RUN_LENGTH} identical bits among the judged bits")
    falls = []
    for first, length, level in found:
        start, end = samples[first + settle_bits], samples[first + length - 1]
        falls.append(100 * ((start - end) if level else (end - start)) / (swing / 2))
    return max(falls)


def evaluate(time, signal, bits, first_bit, period, skip=8, max_delay_bits=4, points=200, indices=None,
             long_runs=False):
    bits = np.asarray(bits, dtype=int)
    indices = np.arange(skip, len(bits)) if indices is None else np.asarray(indices)
    if len(indices) < 20:
        raise wrdata.MeasureError("too few bits to judge")
    if indices[-1] >= len(bits):
        raise wrdata.MeasureError("the pattern is shorter than the judged bits")
    if first_bit + indices[0] * period < time[0]:
        raise wrdata.MeasureError("the waveform starts after the first judged bit")
    if first_bit + (indices[-1] + max_delay_bits) * period > time[-1]:
        raise wrdata.MeasureError("the waveform ends before the last judged bit")

    starts = first_bit + indices * period

    def samples_at(delay):
        return np.interp(starts + delay, time, signal)

    span = np.linspace(starts[0], starts[-1] + period, 20 * len(indices))
    threshold = np.mean(np.interp(span, time, signal))
    wanted = bits[indices] == 1

    mid, mid_delay, mid_samples, mid_swing = sweep(
        samples_at, bits, indices, lambda ones, zeros: ones.min() - zeros.max(),
        max_delay_bits, period, points)
    zero, zero_delay, zero_samples, zero_swing = sweep(
        samples_at, bits, indices, lambda ones, zeros: 2 * min(ones.min(), -zeros.max()),
        max_delay_bits, period, points)
    result = {"eye_pct": 100 * mid, "errors": int(np.sum((mid_samples > threshold) != wanted)),
              "delay_ps": mid_delay * 1e12, "swing_mv": mid_swing * 1e3, "bits": len(indices),
              "eye_0v_pct": 100 * zero, "errors_0v": int(np.sum((zero_samples > 0) != wanted)),
              "centre_mv": 1e3 * (zero_samples[wanted].mean() + zero_samples[~wanted].mean()) / 2}
    if long_runs:
        result["droop_pct"] = droop(zero_samples, bits, indices, zero_swing)
    return result


FIRST = ("eye_pct", "errors", "delay_ps", "swing_mv", "bits")
EVERY = ("eye_0v_pct", "errors_0v", "centre_mv")


def worst(results):
    return max(results, key=lambda result: (result["errors_0v"], -result["eye_0v_pct"]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs="+", help="X.txt, each with its X.timing")
    parser.add_argument("--pattern", choices=sorted(PATTERNS), default="prbs7")
    parser.add_argument("--period", type=float, default=200e-12)
    parser.add_argument("--settle", type=float, default=100e-9, help="from the later of enable and light (s)")
    parser.add_argument("--suffix", default="", help="added to every printed name")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = []
    try:
        for record in args.records:
            path = folder / record
            timing = read_timing(path.with_suffix(".timing"))
            columns = wrdata.read(path, ["time", "v(outp)", "v(outn)"])
            indices = judged(timing["first_bit"], timing["enable"], timing["light"], args.period,
                             timing["judged_bits"], args.settle)
            bits = PATTERNS[args.pattern](int(indices[-1]) + 1)
            signal = columns["v(outp)"] - columns["v(outn)"]
            result = evaluate(columns["time"], signal, bits, timing["first_bit"], args.period,
                              indices=indices, long_runs=args.pattern == "runs")
            result.update(light_ns=(timing["light"] - timing["enable"]) * 1e9, dark_ua=timing["dark"] * 1e6)
            results.append(result)
    except (wrdata.MeasureError, ValueError) as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1

    def show(name, value):
        print(f"{name}{args.suffix} = {value:.6g}")

    for name in FIRST:
        show(name, results[0][name])
    for result in results:
        for name in EVERY + (("droop_pct",) if "droop_pct" in result else ()):
            show(name, result[name])
    if len(results) > 1:
        bad = worst(results)
        show("errors_0v_worst", bad["errors_0v"])
        show("eye_0v_worst_pct", bad["eye_0v_pct"])
        show("worst_light_ns", bad["light_ns"])
        show("worst_dark_ua", bad["dark_ua"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
