"""Recovery of the receiver from an overload in the middle of a PRBS.

The record X.txt (time, v(outp), v(outn)) comes with X.timing, which gives the
start of bit 0 (first_bit), the rising edge of en (enable), the light's arrival
(light) and the overload's start and end (overload_start, overload_end). The
bits from 100 ns after the light to the overload set the settled state: the
sampling delay for a slicer at 0 V, and the mean output of the ones and of the
zeros, whose midpoint is the centre. Those bits must all be right at 0 V.

After the overload, each bit's sample less the settled mean of its own value is
the output's shift from the centre; it is averaged over the bit and the seven
before it, which takes out most of the pattern's ISI. A bit misses when that
shift is over 10 mV or when it is wrong at 0 V. The recovery time runs from the
end of the overload to the sampling instant of the last bit that misses, and at
least 50 ns of bits must follow it, so a record that ends while the receiver
still recovers gives no figure.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import eye, wrdata
from meas.prbs import prbs7

TIMING = ("first_bit", "enable", "light", "overload_start", "overload_end")
SMOOTH_BITS = 8


def read_timing(path):
    if not path.is_file():
        raise wrdata.MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = eye.LINE.match(line)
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


def recovery(time, signal, timing, period=200e-12, settle=100e-9, tolerance=10e-3, hold=50e-9,
             max_delay_bits=4, points=200):
    first_bit, end = timing["first_bit"], timing["overload_end"]
    if not timing["light"] < timing["overload_start"] < end:
        raise wrdata.MeasureError("the overload must start after the light and end after it starts")
    begin = max(timing["enable"], timing["light"]) + settle
    first = max(0, math.ceil((begin - first_bit) / period - 1e-6))
    last = math.floor((timing["overload_start"] - first_bit) / period) - max_delay_bits - 1
    if last - first < 127:
        raise wrdata.MeasureError("fewer than 127 settled bits before the overload")
    count = math.floor((time[-1] - first_bit) / period) - max_delay_bits
    if count <= last or first_bit + first * period < time[0]:
        raise wrdata.MeasureError("the record does not hold the settled bits and the overload")
    bits = np.array(prbs7(count))
    settled = np.arange(first, last + 1)

    def samples_at(delay, indices=settled):
        return np.interp(first_bit + indices * period + delay, time, signal)

    _, delay, reference, swing = eye.sweep(samples_at, bits, settled,
                                           lambda ones, zeros: 2 * min(ones.min(), -zeros.max()),
                                           max_delay_bits, period, points)
    wanted = bits[settled] == 1
    if np.any((reference > 0) != wanted):
        raise wrdata.MeasureError("bits are wrong at 0 V before the overload, so the receiver is not settled")
    one, zero = reference[wanted].mean(), reference[~wanted].mean()

    after = np.arange(math.ceil((end - first_bit - delay) / period - 1e-9), count)
    window = np.arange(after[0] - SMOOTH_BITS + 1, count)
    instants = first_bit + window * period + delay
    values = samples_at(delay, window)
    shift = values - np.where(bits[window] == 1, one, zero)
    smoothed = np.convolve(shift, np.ones(SMOOTH_BITS) / SMOOTH_BITS, mode="valid")
    instants, values, bits_after = instants[SMOOTH_BITS - 1:], values[SMOOTH_BITS - 1:], bits[after]
    wrong = (values > 0) != (bits_after == 1)
    off = np.abs(smoothed) > tolerance

    def last_time(flags):
        return instants[np.nonzero(flags)[0][-1]] if flags.any() else end

    settled_at = max(last_time(off | wrong), end)
    if instants[-1] - settled_at < hold:
        raise wrdata.MeasureError(f"the record ends within {hold * 1e9:g} ns of the last bit that misses, "
                                  f"at {(settled_at - end) * 1e9:.1f} ns after the overload")
    return {"t_ns": (settled_at - end) * 1e9, "centre_ns": (last_time(off) - end) * 1e9,
            "bits_ns": (last_time(wrong) - end) * 1e9, "errors_0v": int(wrong.sum()),
            "excursion_mv": float(np.abs(smoothed).max()) * 1e3, "centre_mv": (one + zero) / 2 * 1e3,
            "swing_mv": swing * 1e3}


NAMES = ("t_ns", "centre_ns", "bits_ns", "errors_0v", "excursion_mv", "centre_mv", "swing_mv")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?", default="overload.txt", help="X.txt with its X.timing")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.record
    try:
        timing = read_timing(path.with_suffix(".timing"))
        columns = wrdata.read(path, ["time", "v(outp)", "v(outn)"])
        result = recovery(columns["time"], columns["v(outp)"] - columns["v(outn)"], timing)
    except wrdata.MeasureError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
