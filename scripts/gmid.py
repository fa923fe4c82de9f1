#!/usr/bin/env python3
"""gm/ID tables for the three device types at each locked corner."""
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", 0),
    "ss_hot": ("ss", 85),
    "ff_cold": ("ff", 0),
}
DEVICES = {
    "nfet_01v8": +1,
    "nfet_01v8_lvt": +1,
    "pfet_01v8": -1,
}
LENGTHS = [0.15, 0.3, 0.5, 1.0]
WIDTH = 5.0
VDS = 0.6


def deck(device, corner, out):
    """One deck that sweeps every length of one device at one corner."""
    sign = DEVICES[device]
    process, temp = CORNERS[corner]
    model = f"sky130_fd_pr__{device}"
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = ["gm/ID sweep", f".lib {LIBRARY} {process}", f".temp {temp}",
             "vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH} l={length} "
                     f"as={area} ad={area} ps={perimeter} pd={perimeter}")
        saves += [f"i(vd{index})"] + [f"@m.xm{index}.m{model}[{name}]"
                                      for name in ("gm", "gds", "cgg")]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              f"wrdata {out} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(device, corner, folder):
    """Return rows of l, vgs, gm/ID, ID/W, ft, gm/gds for one device and corner."""
    work = os.path.join(folder, f"{device}_{corner}")
    os.makedirs(work)
    out = os.path.join(work, "sweep.txt")
    path = os.path.join(work, "sweep.sp")
    with open(path, "w") as handle:
        handle.write(deck(device, corner, out))
    result = subprocess.run(["ngspice", "-b", path], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(out):
        raise RuntimeError(f"ngspice failed for {device} {corner}\n{result.stdout[-2000:]}")
    data = np.loadtxt(out)
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS):
        base = 8 * index
        drain = np.abs(data[:, base + 1])
        gm = np.abs(data[:, base + 3])
        gds = np.abs(data[:, base + 5])
        cgg = np.abs(data[:, base + 7])
        for point in np.flatnonzero(drain > 1e-9):
            rows.append([length, round(vgs[point], 3),
                         gm[point] / drain[point], drain[point] / WIDTH,
                         gm[point] / (2 * np.pi * cgg[point]),
                         gm[point] / gds[point]])
    return rows


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gmid"
    os.makedirs(target, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    workers = max(1, min(4, os.cpu_count() or 1))
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(workers) as pool:
        results = pool.map(lambda job: (job, sweep(*job, folder)), jobs)
        for (device, corner), rows in results:
            name = os.path.join(target, f"{device}_{corner}.csv")
            with open(name, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs_v", "gm_id", "id_w_a_per_um", "ft_hz", "gm_gds"])
                for row in rows:
                    writer.writerow([f"{value:.6g}" for value in row])
            print(f"gmid: wrote {name} ({len(rows)} points)", flush=True)


if __name__ == "__main__":
    main()
