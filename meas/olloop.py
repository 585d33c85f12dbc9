"""Phase margin of the offset loop in each held state and photocurrent mean, by Tian's method.

Each case (a state at a mean) has a voltage-run and a current-run record,
olloop_<state>_<mean>_v.txt and olloop_<state>_<mean>_i.txt, as for meas.loop.
The margin at a crossover is 180 degrees plus the loop's phase there, brought
into (-180, 180], so a phase that has wrapped past -180 degrees, or a lead that
reaches +180, gives a small or negative margin. Of several crossovers the
smallest margin is taken, and pm_deg is the smallest over every case.

The states are given fastest first. At each mean the highest crossover must
fall from one state to the next; if it does not, the sources that hold the
states have not reached the timers, and no margin is printed.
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


def measure(folder, case, current="probe_current", node="probe_voltage"):
    """Worst margin, its crossover, the highest crossover and the gain in dB at the lowest frequency."""
    run_1 = wrdata.read(folder / f"olloop_{case}_v.txt", ["frequency", current, node])
    run_2 = wrdata.read(folder / f"olloop_{case}_i.txt", ["frequency", current, node])
    if len(run_1["frequency"]) != len(run_2["frequency"]) or \
            not np.allclose(run_1["frequency"], run_2["frequency"]):
        raise wrdata.MeasureError(f"{case}: the two runs have different frequencies")
    gain = loop.tian(run_1[current], run_1[node], run_2[current], run_2[node])
    found = margins(np.real(run_1["frequency"]), gain)
    margin, crossover = min(found)
    return {"margin": margin, "crossover": crossover, "highest": max(frequency for _, frequency in found),
            "dc_gain_db": float(20 * np.log10(abs(gain[0])))}


def out_of_order(results, states, means):
    """Means at which the highest crossover does not fall from each state to the next."""
    wrong = []
    for mean in means:
        highest = [results[f"{state}_{mean}"]["highest"] for state in states]
        if any(later >= earlier for earlier, later in zip(highest, highest[1:])):
            wrong.append(mean)
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("states", nargs="+", help="held states, fastest first")
    parser.add_argument("--means", default="0,10,100", help="photocurrent means in uA, as in the record names")
    args = parser.parse_args(argv)
    means = [mean for mean in args.means.split(",") if mean]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    results, failed = {}, []
    for state in args.states:
        for mean in means:
            case = f"{state}_{mean}"
            try:
                results[case] = measure(folder, case)
            except wrdata.MeasureError as error:
                failed.append(case)
                print(f"olloop: {error}", file=sys.stderr)
    for case, result in results.items():
        print(f"pm_deg_{case} = {result['margin']:.6g}")
        print(f"ugf_mhz_{case} = {result['crossover'] / 1e6:.6g}")
        print(f"dc_gain_db_{case} = {result['dc_gain_db']:.6g}")
    if failed:
        print(f"olloop: no margin for {', '.join(failed)}", file=sys.stderr)
        return 1

    wrong = out_of_order(results, args.states, means)
    if wrong:
        print(f"olloop: the crossover does not fall from {' to '.join(args.states)} at "
              f"{', '.join(wrong)} uA; the states are not held", file=sys.stderr)
        return 1
    worst = min(results, key=lambda case: results[case]["margin"])
    print(f"worst case: {worst}")
    print(f"pm_deg = {results[worst]['margin']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
