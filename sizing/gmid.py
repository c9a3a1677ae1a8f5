#!/usr/bin/env python3
"""gm/ID tables of the kit's 1.8 V devices, from ngspice DC sweeps."""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
}
CORNERS = {"typical": ("tt", 1.8, 27), "slow": ("ss", 1.7, -20), "fast": ("ff", 1.9, 85)}
WIDTH = 5.0
STEP = 0.01


def library():
    return Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")


def deck(device, polarity, length, process, vdd, temp, output):
    sign = 1 if polarity == "n" else -1
    return f"""* gm/ID sweep {device} L={length}
.lib {library()} {process}
.temp {temp}
.param vds={sign * vdd / 2}
vd d 0 {{vds}}
vg g 0 0
xm d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1
+ ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * (WIDTH + 0.29)} ps={2 * (WIDTH + 0.29)}
.control
dc vg 0 {sign * vdd} {sign * STEP}
wrdata {output} i(vd)
.endc
.end
"""


def sweep(device, polarity, length, corner, folder):
    process, vdd, temp = CORNERS[corner]
    output = folder / f"{device}_{length}_{corner}.dat"
    path = folder / f"{device}_{length}_{corner}.sp"
    path.write_text(deck(device, polarity, length, process, vdd, temp, output))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if done.returncode or not output.exists():
        raise SystemExit(f"ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    data = np.loadtxt(output)
    vgs, current = np.abs(data[:, 0]), np.abs(data[:, 1])
    return vgs, current, vdd


def table(vgs, current):
    gm = np.gradient(current, vgs)
    valid = current > 1e-12
    gm_id = np.where(valid, gm / np.maximum(current, 1e-30), 0.0)
    return gm, gm_id


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    corners = arguments.corner or list(CORNERS)
    summary = []
    points = [(corner, device, polarity, length) for corner in corners
              for device, (polarity, lengths) in DEVICES.items() for length in lengths]
    with tempfile.TemporaryDirectory() as work, concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        runs = [pool.submit(sweep, device, polarity, length, corner, Path(work)) for corner, device, polarity, length in points]
        for (corner, device, polarity, length), run in zip(points, runs):
            vgs, current, vdd = run.result()
            gm, gm_id = table(vgs, current)
            rows = zip(vgs, current / WIDTH, gm / WIDTH, gm_id)
            name = out / f"{device}_l{length}_{corner}.csv"
            with name.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["vgs_v", "id_per_um_a", "gm_per_um_s", "gm_id_per_v"])
                writer.writerows((f"{a:.3f}", f"{b:.5e}", f"{c:.5e}", f"{d:.3f}") for a, b, c, d in rows)

            # constant-current threshold at 100 nA x W/L
            critical = current / WIDTH * length
            vth = float(np.interp(1e-7, critical, vgs)) if critical.max() > 1e-7 else float("nan")
            summary.append((corner, device, length, vth))
    with (out / "summary.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um", "vth_100na_v"])
        writer.writerows((c, d, l, f"{v:.3f}") for c, d, l, v in summary)
    for row in summary:
        print(f"{row[0]:8s} {row[1]:15s} L={row[2]:<5} Vth(100 nA·W/L) = {row[3]:.3f} V")


if __name__ == "__main__":
    main()
