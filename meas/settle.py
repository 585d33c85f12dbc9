"""Start-up time after a supply ramp.

Time runs from the supply first reaching its minimum, and for comparison from
the supply reaching 99% of its final value. The bias (vdd - vbp)
must be within 1% of its final value and the output common mode and the
differential output within 10 mV of theirs. Final values are the means over
the last stretch of the run.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata


def crossing(time, values, level):
    above = values >= level
    if not above.any():
        raise wrdata.MeasureError(f"the supply never reaches {level} V")
    index = int(np.argmax(above))
    if index == 0:
        raise wrdata.MeasureError("the supply starts above its minimum")
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def last_miss(time, values, tolerance, final_span):
    final = values[time > time[-1] - final_span].mean()
    missed = np.abs(values - final) > tolerance
    return time[np.nonzero(missed)[0][-1]] if missed.any() else time[0], final


def start_time(time, vdd, vbp, outp, outn, vmin, final_span, bias_tol=0.01, level_tol=10e-3):
    if time[-1] - time[0] < 2 * final_span:
        raise wrdata.MeasureError("record too short for its final span")
    start = crossing(time, vdd, vmin)
    drive = vdd - vbp
    final_drive = drive[time > time[-1] - final_span].mean()
    if final_drive < 0.1:
        raise wrdata.MeasureError("no bias: vbp sits at the supply")
    times = [last_miss(time, drive, bias_tol * final_drive, final_span)[0],
             last_miss(time, 0.5 * (outp + outn), level_tol, final_span)[0],
             last_miss(time, outp - outn, level_tol, final_span)[0]]
    # from the supply within 1% of its final value too, to tell a slow ramp from a slow start
    final_supply = vdd[time > time[-1] - final_span].mean()
    top = crossing(time, vdd, 0.99 * final_supply)
    return {"t_ns": max(0.0, (max(times) - start) * 1e9), "supply_ns": start * 1e9,
            "after_ramp_ns": max(0.0, (max(times) - top) * 1e9)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", nargs="*")
    parser.add_argument("--apart", action="append", default=[],
                        help="a record judged by its own row: printed under its name only")
    parser.add_argument("--vmin", type=float, default=1.08)
    parser.add_argument("--final", type=float, default=200e-9)
    args = parser.parse_args(argv)

    if not args.data and not args.apart:
        parser.error("no record given")

    status = 0
    for name in args.data + args.apart:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
        try:
            columns = wrdata.read(path, ["time", "v(vdd)", "v(xdut.xopen.vbp)", "v(outp)", "v(outn)"])
            result = start_time(columns["time"], columns["v(vdd)"], columns["v(xdut.xopen.vbp)"],
                                columns["v(outp)"], columns["v(outn)"], args.vmin, args.final)
        except wrdata.MeasureError as error:
            print(f"startup: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        if name not in args.apart:
            print(f"t_ns = {result['t_ns']:.6g}")
        print(f"{Path(name).stem}_ns = {result['t_ns']:.6g}")
        print(f"{Path(name).stem}_after_ramp_ns = {result['after_ramp_ns']:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
