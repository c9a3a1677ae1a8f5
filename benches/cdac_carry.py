#!/usr/bin/env python3
"""Carry DNL and top-plate parasitic of one array, from the group capacitances in an ngspice log."""

import os
import sys
from pathlib import Path

from measure import MeasureError, figures, pick

BINARY = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
OTHERS = ["be", "bt2", "bt4"]
ARRAY_UNITS = 262
CODES = 1024


def capacitances(text):
    names = BINARY + OTHERS + ["top"]
    values = dict(zip(names, pick(figures(text), [f"c_{name}_ff" for name in names])))
    for name, value in values.items():
        if value <= 0:
            raise MeasureError(f"c_{name}_ff = {value:g} is no capacitance")
    return values


def weight(values, code):
    """Capacitance that a code moves, the extension unit counting a quarter for each tap step."""
    groups = sum(values[name] for bit, name in enumerate(BINARY) if (code >> (9 - bit)) & 1)
    return groups + values["be"] * (code & 3) / 4


def carries(values):
    lsb = (weight(values, CODES - 1) - weight(values, 0)) / (CODES - 1)
    result = {}
    for power in range(1, 10):
        code = 1 << power
        step = weight(values, code) - weight(values, code - 1)
        result[f"dnl_{code - 1}_{code}"] = step / lsb - 1
    return lsb, result


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        if not path.is_file():
            raise MeasureError(f"no log at {path}")
        values = capacitances(path.read_text(errors="replace"))
    except MeasureError as error:
        print(f"cdac_carry.py: {error}", file=sys.stderr)
        return 1

    lsb, dnl = carries(values)
    array = sum(values[name] for name in BINARY + OTHERS)
    unit = array / ARRAY_UNITS
    parasitic = values["top"] - array
    for name, value in dnl.items():
        print(f"{name} = {value:.5f}")
    print(f"worst_lsb = {max(abs(value) for value in dnl.values()):.5f}")
    print(f"lsb_ff = {lsb:.5f}")
    print(f"unit_ff = {unit:.4f}")
    print(f"array_ff = {array:.3f}")
    print(f"cp_ff = {parasitic:.3f}")
    print(f"cp_units = {parasitic / unit:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
