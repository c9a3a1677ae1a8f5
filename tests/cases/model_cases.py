#!/usr/bin/env python3
"""Writes the synthetic block-run outputs that tests/test_model.py reads.

model_taps.data, model_charges.data and model_trials.txt are copied from a typical run of
the model bench and are not written here.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent


def table(name, names, rows):
    lines = ["".join(f" {column:<17}" for column in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    # garbled copies of a real output
    charges = (HERE / "model_charges.data").read_text().splitlines()
    fields = charges[1].split()
    fields[5] = fields[5].replace("e-0", "x-0")
    (HERE / "model_charges_garbled.data").write_text(charges[0] + "\n " + "  ".join(fields) + "\n")
    (HERE / "model_charges_header_only.data").write_text(charges[0] + "\n")
    trials = (HERE / "model_trials.txt").read_text().splitlines()
    trials[6] = trials[6].split()[0] + " 0.5"
    (HERE / "model_trials_garbled.txt").write_text("\n".join(trials) + "\n")

    # R_on = 400 + 200 (v - 0.85)^2 ohm, 1 mV across the switch
    levels = [0.35 + 0.05 * k for k in range(21)]
    rows = []
    for v in levels:
        ron = 400 + 200 * (v - 0.85) ** 2
        rows.append([v, 1e-3, 1e-3 / ron, 1e-3, 1e-3 / ron])
    table("model_ron.data", ["v-sweep", "drop_p", "current_p", "drop_n", "current_n"], rows)

    # differential error steps of +5, +0.1 and -4.9 mV at the openings of 2, 4.5 and 7 us
    steps = {2.0e-6: 5e-3, 4.5e-6: 0.1e-3, 7.0e-6: -4.9e-3}
    rows = [[0.0, 0.0, 0.0]]
    for opening, step in steps.items():
        rows.append([opening - 2e-9, 0.2e-3, 0.1e-3])
        rows.append([opening, 0.2e-3, 0.1e-3])
        rows.append([opening + 150e-9, 0.2e-3 + step / 2, 0.1e-3 - step / 2])
        rows.append([opening + 250e-9, 0.2e-3 + step / 2, 0.1e-3 - step / 2])
    table("model_injection.data", ["time", "error_p", "error_n"], rows)

    # clock falls from 1.8 V at 10 ns to 0 at 12 ns, first-stage outputs fall from 1.8 V at 11 ns to 0 at 17 ns
    rows = []
    for k in range(301):
        t = k * 0.1e-9
        clock = 1.8 if t <= 10e-9 else max(0.0, 1.8 - 0.9e9 * (t - 10e-9))
        first = 1.8 if t <= 11e-9 else max(0.0, 1.8 - 0.3e9 * (t - 11e-9))
        rows.append([t, clock, first, first])
    table("model_integration.data", ["time", "v(clk)", "xcore.xcomparator_di_p", "xcore.xcomparator_di_n"], rows)

    # white input noise of 10 nV/rtHz, 20 points a decade from 10 Hz to 100 GHz
    rows = [[10 * 10 ** (k / 20), 10e-9] for k in range(201)]
    table("model_noise.data", ["frequency", "inoise_spectrum"], rows)

    # an ngspice log that stopped on a missing model
    (HERE / "model_failed.log").write_text(
        "\n".join([
            "Circuit: revtap model: sampler on-resistance across the input range",
            "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000",
            "Error: unknown subckt: xsampler vinp vinn topp topn sample vdda 0 revtap_sampler",
            "Note: Simulation executed from .control section",
        ]) + "\n"
    )
    (HERE / "model_good.log").write_text(
        "\n".join([
            "Circuit: revtap model: sampler on-resistance across the input range",
            "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000",
            "Using SPARSE 1.3 as Direct Linear Solver",
            "No. of Data Rows : 201",
            "Note: Simulation executed from .control section",
        ]) + "\n"
    )


if __name__ == "__main__":
    main()
