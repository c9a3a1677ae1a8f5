#!/usr/bin/env python3
"""Figures that the decks cannot compute themselves, read from an ngspice log."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FRAMES = 8
FULL_SCALE_V = 1.0
MID_CODE = 512
# a converter that truncates gives codes half an LSB below its line on average
TRUNCATION_LSB = 0.5
STEP_WINDOW = (12, 1011)
TEST_TAGS = (1, 2, 3)
PGA_GAINS = (1, 2, 4)


class MeasureError(Exception):
    pass


def figures(text):
    """The last word printed under each name, as 'name = word'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    return found


def pick(found, names):
    """The named figures as numbers; one that is missing, failed or not finite is an error."""
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log has no {', '.join(missing)}")
    numbers = []
    for name in names:
        try:
            number = float(found[name])
        except ValueError:
            raise MeasureError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} = {found[name]} is not finite")
        numbers.append(number)
    return numbers


def codes_of(found, names):
    # the decks print no code for a frame whose DVALID is missing or late
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log has no {', '.join(missing)}, so those frames came late or not at all")
    codes = pick(found, names)
    for name, code in zip(names, codes):
        if code != int(code) or not 0 <= code <= 1023:
            raise MeasureError(f"{name} = {code:g} is no 10-bit code")
    return [int(code) for code in codes]


def linearity_inputs():
    return [(2 * k - 7) / 8 + 0.6e-3 for k in range(FRAMES)]


def line_fit(inputs, codes):
    count = len(inputs)
    mean_x, mean_y = sum(inputs) / count, sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    return mean_y - slope * mean_x, slope


def linearity(codes, inputs=None, gain=1.0):
    """Largest distance from the ideal code and from the least-squares line, gain, and offset at 0 V, in LSB."""
    inputs = inputs or linearity_inputs()
    if len(codes) != len(inputs):
        raise MeasureError(f"{len(codes)} codes for {len(inputs)} inputs")
    ideal = [MID_CODE + MID_CODE * gain * x / FULL_SCALE_V for x in inputs]
    code_error = max(abs(code - target) for code, target in zip(codes, ideal))
    offset, slope = line_fit(inputs, codes)
    fit_error = max(abs(code - (offset + slope * x)) for code, x in zip(codes, inputs))
    return {"code_error_lsb": code_error, "fit_error_lsb": fit_error, "gain_codes_per_v": slope,
            "offset_lsb": offset - (MID_CODE - TRUNCATION_LSB)}


def pga_linearity(codes, gain):
    """The same figures for inputs scaled down by the PGA's nominal gain, with the gain in codes per volt at its pins."""
    if gain not in PGA_GAINS:
        raise MeasureError(f"nominal gain {gain:g} is not one of {', '.join(str(g) for g in PGA_GAINS)}")
    return linearity(codes, [x / gain for x in linearity_inputs()], gain)


def lsb_steps(codes):
    """Steps between the codes of inputs one LSB apart that are not exactly one code."""
    if len(codes) < 2:
        raise MeasureError(f"{len(codes)} codes make no step")
    steps = [later - earlier for earlier, later in zip(codes, codes[1:])]
    return {"nonconsecutive_steps": sum(step != 1 for step in steps), "span_lsb": codes[-1] - codes[0]}


def test_step(code_a, code_b, code_c, tags=TEST_TAGS):
    """The test-mode step of one frame: bank up less bank down."""
    if tuple(tags) != TEST_TAGS:
        raise MeasureError(f"code tags {tuple(tags)} are not {TEST_TAGS}")
    low, high = STEP_WINDOW
    if not low <= code_a <= high:
        raise MeasureError(f"code A = {code_a} lies outside {low} to {high}, so the step is not valid")
    return {"step_lsb": code_b - code_c, "up_lsb": code_b - code_a, "down_lsb": code_a - code_c}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["linearity", "pga_linearity", "lsb_steps", "test_step"])
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    path = Path(options.log or Path(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    try:
        if not path.is_file():
            raise MeasureError(f"no log at {path}")
        found = figures(path.read_text(errors="replace"))
        if options.bench == "linearity":
            result = linearity(codes_of(found, [f"code{k}" for k in range(FRAMES)]))
        elif options.bench == "pga_linearity":
            (gain,) = pick(found, ["nominal_gain"])
            result = pga_linearity(codes_of(found, [f"code{k}" for k in range(FRAMES)]), gain)
        elif options.bench == "lsb_steps":
            result = lsb_steps(codes_of(found, [f"code{k}" for k in range(FRAMES)]))
        else:
            codes = codes_of(found, ["code_a", "code_b", "code_c"])
            tags = [int(tag) for tag in pick(found, ["tag_a", "tag_b", "tag_c"])]
            result = test_step(*codes, tags=tags)
    except MeasureError as error:
        print(f"measure.py {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
