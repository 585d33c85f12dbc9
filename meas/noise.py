"""Shares of the integrated output noise, by block.

Reads the `print all` listing of ngspice's noise summary plot, where each device
has its integrated output noise (V rms) as onoise_total_<device> and each of its
sources as onoise_total_<device>_<source>. A share is the block's noise power over
the total; the device powers must add up to the total.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from meas.wrdata import MeasureError

GROUPS = [
    ("tia_main", "xdut.xopen.xcore.xmain."),
    ("tia_replica", "xdut.xopen.xcore.xreplica."),
    ("dummy", "xdut.xopen.xcore.xdummy."),
    ("postamp", "xdut.xopen.xcore.xpost."),
    ("bias", "xdut.xopen.xbias."),
    ("startup", "xdut.xopen.xstartup."),
    ("coils", "xdut.xopen.xl"),
    ("photodiode", "xpd."),
    ("load", "xload."),
]

LINE = re.compile(r"^onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    total = None
    entries = {}
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: unreadable line: {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path}: not a number: {line!r}") from None
        if match["name"] is None:
            total = value
        else:
            entries[match["name"]] = value
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no total output noise")
    if not entries:
        raise MeasureError(f"{path}: no device contributions")
    return total, entries


def device_totals(entries):
    """Entries that are no other entry's source."""
    names = sorted(entries)
    sources = set()
    for name in names:
        prefix = name + "_"
        for other in names:
            if other.startswith(prefix):
                sources.add(other)
    return {name: value for name, value in entries.items() if name not in sources}


def group_of(device):
    # ngspice prefixes each instance path with the device letter, "n." for OSDI devices
    path = device.split(".", 1)[1] if "." in device else device
    for group, prefix in GROUPS:
        if path.startswith(prefix):
            return group
    return "other"


def shares(total, entries, tolerance=0.05):
    devices = device_totals(entries)
    power = sum(value ** 2 for value in devices.values())
    if abs(power / total ** 2 - 1) > tolerance:
        raise MeasureError(f"device noise adds to {power ** 0.5:.4g} V, not the total {total:.4g} V")
    result = {group: 0.0 for group, _ in GROUPS}
    result["other"] = 0.0
    for device, value in devices.items():
        result[group_of(device)] += 100 * value ** 2 / total ** 2
    largest = max(devices, key=devices.get)
    return result, largest, 100 * devices[largest] ** 2 / total ** 2


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("listing")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.listing
    try:
        result, largest, largest_pct = shares(*read(path))
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for group, pct in result.items():
        print(f"share_{group}_pct = {pct:.4g}")
    print(f"largest device: {largest}")
    print(f"share_largest_device_pct = {largest_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
