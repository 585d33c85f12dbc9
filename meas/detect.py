"""Firings of the offset loop's start detect in a wrdata record.

A firing is a rise of the detect node through half the supply after a start
time: the first rising edge of a start signal (the enable or the light window)
plus a delay. A detect that is already past half the supply at the start time
counts as one firing. The node's peak voltage after the start time is printed
beside the count, so that samples which all count 0 still differ.

The testbenches read the node through a probe of 1 pA and 1 Tohm, which pulls a
node that the loop block does not have to -1 V. Such a record gives no figure:
the rows that judge it fail on the missing figure, and the other figures of
the testbench still stand.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import wake, wrdata

NODE = "v(xdut.xopen.xocl.detect)"
ABSENT = -0.5


class Absent(Exception):
    pass


def firings(time, detect, supply, start):
    if start >= time[-1]:
        raise wrdata.MeasureError("the record ends before the start time")
    if detect.max() < ABSENT:
        raise Absent("the loop block has no start detect node (it reads -1 V through the probe)")
    level = supply / 2
    after = time > start
    values = np.concatenate([[np.interp(start, time, detect)], detect[after]])
    above = values > level
    rises = int(np.sum(above[1:] & ~above[:-1]))
    initial = bool(above[0])
    return rises + int(initial), float(values.max())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs="+", help="wrdata files with time, the detect node, v(vdd) and the start")
    parser.add_argument("--start", default="v(en)", help="column whose first rising edge starts the count")
    parser.add_argument("--delay", type=float, default=0.0, help="from that edge (s)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = []
    try:
        for record in args.records:
            columns = wrdata.read(folder / record, ["time", NODE, "v(vdd)", args.start])
            start = wake.rising_edge(columns["time"], columns[args.start]) + args.delay
            results.append(firings(columns["time"], columns[NODE], float(np.mean(columns["v(vdd)"])), start))
    except wrdata.MeasureError as error:
        print(f"detect: {error}", file=sys.stderr)
        return 1
    except Absent as error:
        print(f"detect: {error}, so no detect figures", file=sys.stderr)
        return 0
    for count, peak in results:
        print(f"detect_fires = {count:d}")
        print(f"detect_peak_v = {peak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
