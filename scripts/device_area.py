"""Nephold device area by block

Sums the drawn area of the kit devices in each block's schematic: W times L for every
MOS, w times l for every resistor and MIM capacitor. This is the area of the devices
alone, with no spacing, wells or wiring, for blocks that are not drawn yet.
"""

import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from stress import joined_lines  # noqa: E402

DEVICE = re.compile(r"^x\S*\s.*?\b(sky130_fd_pr__\S+)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)")


def block_area(path):
    """Device area of one schematic in um2, and the number of devices counted."""
    total, count = 0.0, 0
    for line in joined_lines(path):
        match = DEVICE.match(line)
        if not match:
            continue
        sizes = dict(SIZE.findall(match.group(2)))
        if "w" not in sizes or "l" not in sizes:
            raise SystemExit(f"device_area: no w or l on a device of {path}: {line}")
        total += float(sizes["w"]) * float(sizes["l"])
        count += 1
    return total, count


def main(folder):
    print(f"device_area: reading {folder}")
    print("| Block | Devices | Device area (um2) |")
    print("|---|---|---|")
    for path in sorted(glob.glob(os.path.join(folder, "nephold_*.spice"))):
        area, count = block_area(path)
        if count:
            name = os.path.splitext(os.path.basename(path))[0]
            print(f"| {name} | {count} | {area:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "circuits")
