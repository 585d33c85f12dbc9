"""Wake-up time from the enable's rising edge, the first or, after a burst, the last.

The photocurrent carries a small tone. Over a window of one tone period that
slides along the record, the output's mean is the offset and the tone's
fitted amplitude is the gain. The final values are the averages over the
last stretch of the run, which must agree with the stretch before it, so a run
that is still settling gives no figure. The wake-up time ends with the last
window that misses 0.5 dB of final gain or 10 mV of final offset. Against a
budget, the margin (budget less wake-up time) is printed as well.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata


def rising_edge(time, enable, last=False):
    level = 0.5 * (enable.min() + enable.max())
    if enable.max() - enable.min() < 0.1:
        raise wrdata.MeasureError("enable never switches")
    above = enable > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if len(edges) == 0:
        raise wrdata.MeasureError("enable has no rising edge")
    index = edges[-1] if last else edges[0]
    fraction = (level - enable[index]) / (enable[index + 1] - enable[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def windows(time, signal, tone, start, samples_per_period=200, steps_per_period=20):
    """Offset and tone amplitude over sliding one-period windows.

    Each window is fitted with a parabola plus the tone, so that a settling offset
    does not leak into the tone's amplitude.
    """
    period = 1 / tone
    step = period / samples_per_period
    grid, values = wrdata.uniform(time, signal, step)
    length = samples_per_period
    stride = samples_per_period // steps_per_period
    local = np.arange(length) * step
    centred = (local - local.mean()) / period
    basis = np.column_stack([np.ones(length), centred, centred ** 2,
                             np.cos(2 * np.pi * tone * local), np.sin(2 * np.pi * tone * local)])
    solver = np.linalg.pinv(basis)
    first = int(np.searchsorted(grid, start))
    ends, offsets, gains = [], [], []
    for begin in range(first, len(grid) - length + 1, stride):
        chunk = values[begin:begin + length]
        offsets.append(chunk.mean())
        coefficients = solver @ chunk
        gains.append(np.hypot(coefficients[3], coefficients[4]))
        ends.append(grid[begin + length - 1] + step)
    return np.array(ends), np.array(offsets), np.array(gains)


def wake_time(time, signal, enable, tone, final_span, offset_tol=10e-3, gain_tol_db=0.5, last=False):
    start = rising_edge(time, enable, last)
    if time[-1] - start < 2 * final_span + 2 / tone:
        raise wrdata.MeasureError("record too short after enable for two final spans")
    ends, offsets, gains = windows(time, signal, tone, start)

    last = ends > time[-1] - final_span
    before = (ends > time[-1] - 2 * final_span) & ~last
    final_offset, final_gain = offsets[last].mean(), gains[last].mean()
    if final_gain <= 0:
        raise wrdata.MeasureError("no tone at the output")
    drift_offset = abs(offsets[before].mean() - final_offset)
    drift_gain = abs(20 * np.log10(gains[before].mean() / final_gain))
    if drift_offset > offset_tol / 5 or drift_gain > gain_tol_db / 5:
        raise wrdata.MeasureError(
            f"not final: offset drifts {drift_offset * 1e3:.2f} mV, gain {drift_gain:.3f} dB over the last spans")

    with np.errstate(divide="ignore"):
        gain_error = np.abs(20 * np.log10(np.maximum(gains, 1e-30) / final_gain))
    missed = (np.abs(offsets - final_offset) > offset_tol) | (gain_error > gain_tol_db)
    settled_from = ends[np.nonzero(missed)[0][-1]] if missed.any() else ends[0]
    return {"t_ns": (settled_from - start) * 1e9, "offset_mv": final_offset * 1e3,
            "gain_mv": final_gain * 1e3, "enable_ns": start * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", nargs="?", default="wake.txt")
    parser.add_argument("--tone", type=float, default=100e6)
    parser.add_argument("--final", type=float, default=200e-9, help="span of the final values (s)")
    parser.add_argument("--last", action="store_true", help="time from the last rising edge of enable")
    parser.add_argument("--budget", type=float, help="wake-up budget (s), for budget_margin_ns")
    args = parser.parse_args(argv)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    try:
        columns = wrdata.read(path, ["time", "v(outp)", "v(outn)", "v(en)"])
        result = wake_time(columns["time"], columns["v(outp)"] - columns["v(outn)"],
                           columns["v(en)"], args.tone, args.final, last=args.last)
    except wrdata.MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name in ("t_ns", "offset_mv", "gain_mv"):
        print(f"{name} = {result[name]:.6g}")
    if args.budget is not None:
        print(f"budget_margin_ns = {args.budget * 1e9 - result['t_ns']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
