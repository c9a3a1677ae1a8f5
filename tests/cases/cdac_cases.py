#!/usr/bin/env python3
"""Writes the group-capacitance logs that tests/test_cdac_carry.py reads."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

HEADER = ["* written by tests/cases/cdac_cases.py", "Circuit: revtap cdac: group capacitances to TOP of the extracted array, for the carry DNL",
          "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
UNITS = {"b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "be": 1, "bt2": 2, "bt4": 4}
UNIT_FF = 20.0
PARASITIC_FF = 50.0


def write(name, capacitances, top=None):
    top = sum(capacitances.values()) + PARASITIC_FF if top is None else top
    lines = [f"c_{plate}_ff = {value:g}" for plate, value in capacitances.items()] + [f"c_top_ff = {top:g}"]
    (HERE / name).write_text("\n".join(HEADER + lines + ["Note: Simulation executed from .control section"]) + "\n")


def main():
    exact = {plate: units * UNIT_FF for plate, units in UNITS.items()}
    write("cdac_carry_exact.log", exact)

    # B7 a tenth of a unit large
    write("cdac_carry_b7_large.log", exact | {"b7": 128.1 * UNIT_FF})

    # B0 drawn as two units
    write("cdac_carry_b0_doubled.log", exact | {"b0": 2 * UNIT_FF})

    # B5 and B4 wired to each other's bottom plates
    write("cdac_carry_swapped.log", exact | {"b5": exact["b4"], "b4": exact["b5"]})

    write("cdac_carry_missing.log", {plate: value for plate, value in exact.items() if plate != "bt4"})
    write("cdac_carry_zero.log", exact | {"be": 0.0})
    text = (HERE / "cdac_carry_exact.log").read_text()
    (HERE / "cdac_carry_garbled.log").write_text(text.replace("c_b6_ff = 1280", "c_b6_ff = 1.2x8e+03"))
    (HERE / "cdac_carry_nan.log").write_text(text.replace("c_top_ff = 5290", "c_top_ff = nan"))


if __name__ == "__main__":
    main()
