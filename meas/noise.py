"""Shares of the integrated output noise, by block.

Reads the `print all` listing of ngspice's noise summary plot, where each device
has its integrated output noise (V rms) as onoise_total_<device> and each of its
sources as onoise_total_<device>_<source>. A share is the block's noise power over
the total; the device powers must add up to the total. With several listings,
one a photocurrent mean, each figure name ends in that listing's label.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from meas.wrdata import MeasureError

CORE = "xdut.xopen.xcore."

GROUPS = [
    ("tia_main", CORE + "xmain."),
    ("tia_replica", CORE + "xreplica."),
    ("dummy", CORE + "xdummy."),
    ("postamp", CORE + "xpost."),
    ("bias", "xdut.xopen.xbias."),
    ("startup", "xdut.xopen.xstartup."),
    ("offset_loop", "xdut.xopen.xocl."),
    ("coils", "xdut.xopen.xl"),
    ("photodiode", "xpd."),
    ("load", "xload."),
]

# an extracted core is flat, so its devices are told apart by the nets they touch
NETS = [
    ("dummy", ("xdummy_",), ()),
    ("postamp", ("xpost_",), ("dp", "dn", "lp", "ln", "vcms")),
    ("tia_main", ("xmain_",), ("iin", "iin_fb", "vt")),
    ("tia_replica", ("xreplica_",), ("rin", "rin_fb", "vr")),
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


def core_groups(path):
    """Block of each device of a flat core netlist, by its instance name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    groups, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0].lower() not in "xrc":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word][:-1]
        if not nets:
            raise MeasureError(f"{path}: unreadable device line: {line!r}")
        groups[words[0].lower()] = net_group(nets)
    if not groups:
        raise MeasureError(f"{path}: no core subcircuit")
    return groups


def net_group(nets):
    for group, prefixes, names in NETS:
        if any(net.startswith(prefixes) or net in names for net in nets):
            return group
    return "other"


def group_of(device, core=None):
    # ngspice prefixes each instance path with the device letter, "n." for OSDI devices
    path = device.split(".", 1)[1] if "." in device else device
    for group, prefix in GROUPS:
        if path.startswith(prefix):
            return group
    if core is not None and path.startswith(CORE):
        instance = path[len(CORE):].split(".", 1)[0]
        if instance not in core:
            raise MeasureError(f"{device}: no such device in the core netlist")
        return core[instance]
    return "other"


def shares(total, entries, tolerance=0.05, core=None):
    devices = device_totals(entries)
    power = sum(value ** 2 for value in devices.values())
    if abs(power / total ** 2 - 1) > tolerance:
        raise MeasureError(f"device noise adds to {power ** 0.5:.4g} V, not the total {total:.4g} V")
    result = {group: 0.0 for group, _ in GROUPS}
    result["other"] = 0.0
    for device, value in devices.items():
        result[group_of(device, core)] += 100 * value ** 2 / total ** 2
    largest = max(devices, key=devices.get)
    return result, largest, 100 * devices[largest] ** 2 / total ** 2


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("listings", nargs="+")
    parser.add_argument("--labels", help="one label a listing, comma-separated, appended to its figure names")
    parser.add_argument("--netlist", help="cells netlist of the run, for a flat extracted core")
    args = parser.parse_args(argv)
    labels = args.labels.split(",") if args.labels else [None]
    if len(labels) != len(args.listings):
        print(f"noise: {len(args.listings)} listings and {len(labels) if args.labels else 'no'} labels",
              file=sys.stderr)
        return 1

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = []
    try:
        core = core_groups(folder / args.netlist) if args.netlist else None
        for listing, label in zip(args.listings, labels):
            found.append((label, *shares(*read(folder / listing), core=core)))
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for label, result, largest, largest_pct in found:
        suffix = f"_{label}" if label else ""
        for group, pct in result.items():
            print(f"share_{group}_pct{suffix} = {pct:.4g}")
        print(f"largest device{f' ({label})' if label else ''}: {largest}")
        print(f"share_largest_device_pct{suffix} = {largest_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
