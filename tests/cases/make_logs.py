#!/usr/bin/env python3
"""Writes the ngspice-like logs that tests/test_measure.py reads."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "benches"))

import measure  # noqa: E402

HEADER = ["* written by tests/cases/make_logs.py", "Circuit: revtap", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]


def write(name, lines):
    (HERE / name).write_text("\n".join(HEADER + lines) + "\n")


def main():
    # 4.7% gain error and a 0.3-code offset
    codes = [round(512 + 512 * 1.047 * x + 0.3) for x in measure.linearity_inputs()]
    lines = [f"code{k}               =  {code:.6e}" for k, code in enumerate(codes)]
    lines += ["residue_mv          =  -3.214000e-01", "Total analysis time (seconds) = 95.2"]
    write("linearity_good.log", lines)
    write("linearity_missing.log", [line for line in lines if not line.startswith("code5")])
    write("linearity_failed.log", [" meas tran code2 find code at=1.495e-05 failed!" if line.startswith("code2") else line for line in lines])
    write("linearity_garbled.log", ["code6               =  8.1x3e+02" if line.startswith("code6") else line for line in lines])

    # DVALID dead after the second frame: the deck reads frames 0 and 1 and prints nothing for the rest
    dead = []
    for k, line in enumerate(lines[:8]):
        high = 1.8 if k < 2 else 0.0
        dead += ["valid_before        =  0.000000e+00", f"valid_at_read       =  {high:.6e}"]
        dead += [line, f"residue{k}_mv         =  -3.214000e-01"] if k < 2 else []
    dead.append("Total analysis time (seconds) = 95.2")
    write("linearity_dead_frames.log", dead)
    write("pga_linearity_dead_frames.log", ["nominal_gain        =  4.000000e+00"] + dead)

    step = ["code_a = 5.140000e+02", "code_b = 5.260000e+02", "code_c = 5.020000e+02", "tag_a = 1", "tag_b = 2", "tag_c = 3"]
    write("test_step_good.log", step)
    write("test_step_dead_pass.log", [line for line in step if "_c =" not in line])
    write("test_step_saturated.log", ["code_a = 1.018000e+03", "code_b = 1.023000e+03", "code_c = 1.006000e+03", "tag_a = 1", "tag_b = 2", "tag_c = 3"])


if __name__ == "__main__":
    main()
