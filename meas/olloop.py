"""Phase margin of the offset loop in each of its states, by Tian's method.

Each state has a voltage-run and a current-run record, as for meas.loop. The
margin at a crossover is 180 degrees plus the loop's phase there, brought into
(-180, 180], so a phase that has wrapped past -180 degrees, or a lead that
reaches +180, gives a small or negative margin. Of several crossovers the
smallest margin is taken.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import loop, wrdata


def margins(frequency, gain):
    """(margin in degrees, crossover frequency) at every downward crossing of unity gain."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise wrdata.MeasureError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise wrdata.MeasureError("loop gain never falls below one")
    found = []
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        fraction = low / (low - high)
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        margin = (180 + at + 180) % 360 - 180
        if margin == -180:
            margin = 180.0
        found.append((float(margin), float(np.exp(np.log(frequency[index]) + fraction
                                                  * (np.log(frequency[index + 1]) - np.log(frequency[index]))))))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("pairs", nargs="+", help="voltage-run and current-run records, in pairs, one pair a state")
    parser.add_argument("--current", default="probe_current")
    parser.add_argument("--node", default="probe_voltage", help="v(y), the forward side")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        print("olloop: records must come in pairs", file=sys.stderr)
        return 1

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = []
    try:
        for first, second in zip(args.pairs[::2], args.pairs[1::2]):
            run_1 = wrdata.read(folder / first, ["frequency", args.current, args.node])
            run_2 = wrdata.read(folder / second, ["frequency", args.current, args.node])
            if len(run_1["frequency"]) != len(run_2["frequency"]) or \
                    not np.allclose(run_1["frequency"], run_2["frequency"]):
                raise wrdata.MeasureError(f"{first}, {second}: the two runs have different frequencies")
            gain = loop.tian(run_1[args.current], run_1[args.node], run_2[args.current], run_2[args.node])
            frequency = np.real(run_1["frequency"])
            margin, crossover = min(margins(frequency, gain))
            results.append((margin, crossover, 20 * np.log10(abs(gain[0]))))
    except wrdata.MeasureError as error:
        print(f"olloop: {error}", file=sys.stderr)
        return 1
    for margin, crossover, dc_gain in results:
        print(f"pm_deg = {margin:.6g}")
        print(f"ugf_mhz = {crossover / 1e6:.6g}")
        print(f"dc_gain_db = {dc_gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
