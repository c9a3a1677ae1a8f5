import math
import os
import sys
import time

import numpy as np

import blocks
import revtap_model as model

FIXED_SEED = 1


def report(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise blocks.BlockRunError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def model_bench(environment):
    vdd = float(os.environ["SIGNOFF_VDD"])
    p, runs = blocks.parameters(environment, vdd)
    converter = model.Converter(p)

    # static transfer: exact transition levels, end-point INL
    transitions = converter.transitions()
    dnl, inl = model.linearity(transitions)

    # dynamic: coherent sine with every noise source drawn from the sample's seed
    seed = FIXED_SEED if environment.seed is None else environment.seed
    rng = np.random.default_rng(seed)
    (sndr, sfdr, enob), codes, frequency = model.sine_test(converter, rng)

    # records for the datasheet's plots
    np.savetxt(environment.directory / "linearity.csv", np.column_stack([np.arange(1, len(dnl) + 1), dnl, inl[:-1]]),
               fmt=["%d", "%.5f", "%.5f"], delimiter=",", header="code,dnl_lsb,inl_lsb", comments="")
    np.savetxt(environment.directory / "sine_codes.csv", codes, fmt="%d", header=f"code at {frequency:.1f} Hz",
               comments="")

    sides = p.sides
    errors = [
        abs(side.groups[g] / (units * side.unit) - 1)
        for side in sides
        for g, units in enumerate(model.GROUP_UNITS)
    ]
    kelvin = p.temperature + 273.15
    ktc = math.sqrt(sum(model.BOLTZMANN * kelvin / side.total for side in sides))
    ron = np.concatenate([p.ron_positive, p.ron_negative])
    side_capacitance = max(side.total for side in sides)
    injection_gain, injection_residue = blocks.injection_parts(p.injection)
    settle = runs["settling"]
    compare = runs["comparator"]

    report([
        ("dnl_lsb", float(np.max(np.abs(dnl)))),
        ("inl_lsb", float(np.max(np.abs(inl)))),
        ("sndr_db", sndr),
        ("sfdr_db", sfdr),
        ("enob", enob),
        ("signal_khz", frequency / 1e3),
        ("full_scale_v", p.full_scale),
        ("gain_codes_per_v", (len(transitions) - 1) / (transitions[-1] - transitions[0])),
        ("cp_units", p.parasitic_units),
        ("cp_positive_units", sides[0].parasitic / sides[0].unit),
        ("cp_negative_units", sides[1].parasitic / sides[1].unit),
        ("unit_ff", np.mean([side.unit for side in sides]) * 1e15),
        ("group_error_pct", 100 * max(errors)),
        ("offset_mv", p.offset * 1e3),
        ("noise_estimate_uv", p.comparator_noise * 1e6),
        ("integration_ns", compare["integration"] * 1e9),
        ("ktc_uv", ktc * 1e6),
        ("ron_min_ohm", float(ron.min())),
        ("ron_max_ohm", float(ron.max())),
        ("ron_spread_ns", side_capacitance * float(ron.max() - ron.min()) * 1e9),
        ("injection_gain_lsb", injection_gain / model.SPEC_LSB),
        ("injection_residue_lsb", injection_residue / model.SPEC_LSB),
        ("vrefp_v", p.vrefp),
        ("t3_v", p.t3),
        ("mid_v", p.mid),
        ("t1_v", p.t1),
        ("vrefn_v", p.vrefn),
        ("tau_dac_ns", float(settle["group_tau"].max()) * 1e9),
        ("delay_dac_ns", float(settle["group_delay"].max()) * 1e9),
        ("tau_extension_ns", settle["extension_tau"] * 1e9),
        ("tau_bank_ns", settle["bank_tau"] * 1e9),
        ("tau_bank_common_ns", settle["bank_common_tau"] * 1e9),
    ])


def pga_model_bench(environment):
    """The converter's block runs again behind the PGA's, so that a planted fault judged on a row
    of the converter's model reruns the converter's runs alone."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    p, _ = blocks.parameters(environment, vdd)
    converter = model.Converter(p)
    seed = FIXED_SEED if environment.seed is None else environment.seed
    report(pga_figures(environment, p, converter, seed))


def pga_figures(environment, p, converter, seed):
    """The PGA's block runs at each gain and the converter behind it, with the same draws at every
    gain, so that the gains differ only in the PGA."""
    stages = blocks.pga(environment, p.full_scale)
    figures = []
    for code, name in zip(blocks.PGA_CODES, ("0db", "6db", "12db")):
        stage = stages[code]
        (sndr, sfdr, _), codes, frequency = model.pga_sine_test(converter, stage, np.random.default_rng(seed))
        np.savetxt(environment.directory / f"pga_sine_codes_{name}.csv", codes, fmt="%d",
                   header=f"code at {frequency:.1f} Hz", comments="")
        figures += [
            (f"pga_sndr_{name}_db", sndr),
            (f"pga_sfdr_{name}_db", sfdr),
            (f"pga_gain_{name}", stage.gain),
            (f"pga_offset_{name}_mv", stage.offset * 1e3),
            (f"pga_tau_{name}_ns", stage.tau * 1e9),
            (f"pga_noise_estimate_{name}_uv", stage.noise * 1e6),
        ]
    sndr_12db = dict(figures)["pga_sndr_12db_db"]
    return [("pga_sndr_db", sndr_12db), ("pga_signal_hz", frequency)] + figures


def agreement_bench(environment):
    sides, levels = blocks.capacitances(environment)
    p = model.Parameters(sides[0], sides[1], **levels)
    held = np.array([model.COMMON_MODE])
    steps = []
    for bank in ("up", "mid"):
        positive, negative = model.top_plates(p, held, held, model.SAMPLING_CODE, bank)
        steps.append(float(positive[0] - negative[0]))
    predicted = (steps[0] - steps[1]) / model.SPEC_LSB
    simulated = blocks.bank_step(environment) / model.SPEC_LSB

    # signoff judges a lone maximum, so the size of the difference is printed and the sign shows in the steps
    report([
        ("difference_lsb", abs(predicted - simulated)),
        ("model_step_lsb", predicted),
        ("transistor_step_lsb", simulated),
        ("cp_units", p.parasitic_units),
    ])


def main(arguments):
    benches = {"model": model_bench, "pga_model": pga_model_bench, "agreement": agreement_bench}
    if len(arguments) != 1 or arguments[0] not in benches:
        print("usage: bench.py model|pga_model|agreement", file=sys.stderr)
        return 2
    start = time.process_time()
    try:
        environment = blocks.Environment()
        benches[arguments[0]](environment)
    except (blocks.BlockRunError, RuntimeError, OSError) as failure:
        print(f"{arguments[0]} bench failed: {failure}", file=sys.stderr)
        return 1
    with open(environment.directory / "python_time.txt", "w") as handle:
        handle.write(f"{time.process_time() - start:.2f} s of Python\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
