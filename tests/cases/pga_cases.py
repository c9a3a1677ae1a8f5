#!/usr/bin/env python3
"""Writes the PGA's synthetic block-run outputs and logs that tests/test_pga.py reads."""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "benches"))

import measure  # noqa: E402

LOG_HEADER = ["* written by tests/cases/pga_cases.py", "Circuit: revtap", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]


def table(name, names, rows):
    lines = ["".join(f" {column:<17}" for column in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def log(name, lines):
    (HERE / name).write_text("\n".join(LOG_HEADER + lines) + "\n")


def main():
    # 12 dB: 4 (x + 0.01 x^3) with 2 mV of output offset, swept to +-0.3 V at the pins
    rows = []
    for k in range(121):
        x = -0.3 + 0.005 * k
        rows.append([x * 1.01, x, 4 * (x + 0.01 * x ** 3) + 2e-3])
    table("pga_transfer.data", ["v-sweep", "input", "output"], rows)
    table("pga_transfer_inverted.data", ["v-sweep", "input", "output"], [[a, b, -c] for a, b, c in rows])
    table("pga_transfer_reversed.data", ["v-sweep", "input", "output"], [[a, -b, c] for a, b, c in rows])
    table("pga_transfer_no_output.data", ["v-sweep", "input"], [row[:2] for row in rows])

    # a 20 mV step at 1 us that settles with 400 ns
    rows = []
    for k in range(3001):
        t = k * 2e-9
        rows.append([t, 1e-3 + (0.0 if t < 1e-6 else 20e-3 * (1 - math.exp(-(t - 1e-6) / 400e-9)))])
    table("pga_step.data", ["time", "output"], rows)
    table("pga_step_short.data", ["time", "output"], rows[:2000])

    # white output noise of 20 nV/rtHz, 20 points a decade from 10 Hz to 100 MHz
    rows = [[10 * 10 ** (k / 20), 20e-9] for k in range(141)]
    table("pga_noise.data", ["frequency", "onoise_spectrum"], rows)
    table("pga_noise_short.data", ["frequency", "onoise_spectrum"], rows[:120])

    # linearity through the PGA at 12 dB, 6.4% gain error and a 0.3-code offset
    codes = [round(512 + 512 * 1.064 * x + 0.3) for x in measure.linearity_inputs()]
    lines = [f"code{k}               =  {code:.6e}" for k, code in enumerate(codes)]
    lines += ["residue_mv          =  2.081000e-01", "nominal_gain        =  4.000000e+00", "Total analysis time (seconds) = 171.4"]
    log("pga_linearity_good.log", lines)
    log("pga_linearity_no_gain.log", [line for line in lines if not line.startswith("nominal_gain")])
    log("pga_linearity_failed.log",
        [" meas tran nominal_gain find v(nominal) at=1e-06 failed!" if line.startswith("nominal_gain") else line for line in lines])


if __name__ == "__main__":
    main()
