import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import revtap_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
UNIT = 20e-15
CODES = np.arange(1, 1023)


def static_linearity(parameters):
    return model.linearity(model.Converter(parameters).transitions())


def with_one_unit(group, factor):
    parameters = model.Parameters.ideal(UNIT)
    parameters.positive.groups[group] += (factor - 1) * UNIT
    return parameters


# the converter's equations

def test_ideal_converter_has_no_dnl_and_quantisation_limited_sndr():
    parameters = model.Parameters.ideal(UNIT)
    dnl, inl = static_linearity(parameters)
    assert np.max(np.abs(dnl)) < 1e-6
    assert np.max(np.abs(inl)) < 1e-6
    (sndr, sfdr, enob), codes, _ = model.sine_test(model.Converter(parameters))
    assert sndr == pytest.approx(60.96, abs=0.5)
    assert codes.min() > 0 and codes.max() < 1023


@pytest.mark.parametrize("parasitic", [0.0, 10.0])
def test_code_width_follows_the_top_plate_parasitic(parasitic):
    transitions = model.Converter(model.Parameters.ideal(UNIT, parasitic)).transitions()
    width = (transitions[-1] - transitions[0]) / 1022
    assert width == pytest.approx(2.0 / 1024 * 256 / (262 + parasitic), rel=1e-9)
    assert transitions[511] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor, sign", [(1.1, 1.0), (0.9, -1.0)])
def test_one_unit_of_bit_2_moves_every_eighth_code(factor, sign):
    # bit 2 is one unit worth 4 codes; 10% of it on one side is 0.05 unit of the difference
    dnl, _ = static_linearity(with_one_unit(7, factor))
    assert dnl[CODES % 8 == 3] == pytest.approx(0.2 * sign, abs=0.005)
    assert dnl[CODES % 8 == 7] == pytest.approx(-0.2 * sign, abs=0.005)
    assert np.max(np.abs(dnl[(CODES % 4) != 3])) < 0.005


@pytest.mark.parametrize("factor, sign", [(1.1, 1.0), (0.9, -1.0)])
def test_one_unit_of_the_msb_group_moves_code_511(factor, sign):
    dnl, _ = static_linearity(with_one_unit(0, factor))
    assert dnl[CODES == 511][0] == pytest.approx(0.2 * sign, abs=0.005)
    assert np.max(np.abs(dnl[CODES != 511])) < 0.005


def test_offset_shifts_every_transition_up():
    ideal = model.Converter(model.Parameters.ideal(UNIT)).transitions()
    parameters = model.Parameters.ideal(UNIT)
    parameters.offset = 1e-3
    shifted = model.Converter(parameters).transitions()
    assert np.allclose(shifted - ideal, 1e-3, atol=1e-9)


@pytest.mark.parametrize("parasitic", [0.0, 10.6, 20.0])
def test_test_bank_moves_twelve_codes_each_way(parasitic):
    parameters = model.Parameters.ideal(UNIT, parasitic)
    code_volts = parameters.gain * 1.0 / 512
    held = np.array([model.COMMON_MODE])
    middle = np.subtract(*model.top_plates(parameters, held, held, 512, "mid"))
    up = np.subtract(*model.top_plates(parameters, held, held, 512, "up"))
    down = np.subtract(*model.top_plates(parameters, held, held, 512, "down"))
    assert (up - middle)[0] / code_volts == pytest.approx(12.0, abs=1e-9)
    assert (middle - down)[0] / code_volts == pytest.approx(12.0, abs=1e-9)


def test_extension_unit_gives_bits_1_and_0():
    converter = model.Converter(model.Parameters.ideal(UNIT))
    width = 2.0 / 1024 * 256 / 262
    codes = converter.convert_static(np.array([0.5, 1.5, 2.5, 3.5, -0.5]) * width)
    assert list(codes) == [512, 513, 514, 515, 511]


@pytest.mark.parametrize("ron", [0.0, 1e7, 1e9])
def test_track_phase_against_its_closed_form(ron):
    # the source alternates between +/-0.4 V a frame, so the periodic level is 0.4 (1 - q)/(1 + q)
    converter = model.Converter(model.Parameters.ideal(UNIT))
    capacitance = 5e-12
    starts = np.arange(64) * model.FRAME_TIME

    def source(t):
        return 0.85 + 0.4 * (-1.0) ** np.floor((t + model.FRAME_TIME / 4) / model.FRAME_TIME)

    held = converter.track(starts, source, np.array([0.3, 1.4]), np.full(2, ron), capacitance)
    q = math.exp(-model.TRACK_TIME / ((ron + model.SOURCE_RESISTANCE) * capacitance))
    expected = 0.4 * (1 - q) / (1 + q) * (-1.0) ** np.arange(64)
    assert np.allclose(held - 0.85, expected, rtol=1e-6, atol=1e-12)


def test_injection_is_applied_as_a_quadratic_through_its_three_points():
    parameters = model.Parameters.ideal(UNIT)
    parameters.injection = (-4.9e-3, 0.1e-3, 5.0e-3)
    converter = model.Converter(parameters)
    assert converter.injection(np.array([-1.0, 0.0, 1.0])) == pytest.approx([-4.9e-3, 0.1e-3, 5.0e-3])
    gain, residue = blocks.injection_parts(parameters.injection)
    assert gain == pytest.approx(9.9e-3)
    assert residue == pytest.approx(0.1e-3 / 3)


def test_spectrum_of_a_pure_tone_with_one_spur():
    n = 1024
    k = np.arange(n)
    codes = 512 + 400 * np.sin(2 * np.pi * 101 * k / n) + 4 * np.sin(2 * np.pi * 303 * k / n)
    sndr, sfdr, _ = model.spectrum_figures(codes, 101)
    assert sfdr == pytest.approx(40.0, abs=1e-6)
    assert sndr == pytest.approx(40.0, abs=1e-6)


# block-run outputs

def test_capacitances_of_a_typical_run():
    sides, levels = blocks.parse_capacitances(CASES / "model_taps.data", CASES / "model_charges.data")
    # the kit's MIM capacitor is 2 fF/um2 over 3.15 x 3.15 um
    for side in sides:
        assert side.unit == pytest.approx(19.845e-15, rel=2e-3)
        assert side.groups[0] == pytest.approx(128 * 19.845e-15, rel=5e-3)
        assert side.bank2 + side.bank4 == pytest.approx(6 * 19.845e-15, rel=2e-2)
        assert side.parasitic / side.unit == pytest.approx(9.17, abs=0.1)
    assert levels["mid"] == pytest.approx(0.8505, abs=1e-4)
    assert levels["t3"] - levels["t1"] == pytest.approx(0.5, abs=5e-3)


@pytest.mark.parametrize("name", ["model_charges_garbled.data", "model_charges_header_only.data", "model_charges_missing.data"])
def test_a_bad_charges_file_fails(name):
    with pytest.raises(blocks.BlockRunError):
        blocks.parse_capacitances(CASES / "model_taps.data", CASES / name)


def test_taps_in_place_of_charges_fail():
    with pytest.raises(blocks.BlockRunError):
        blocks.parse_capacitances(CASES / "model_taps.data", CASES / "model_taps.data")


def test_trip_point_of_a_typical_run():
    assert blocks.trip_point(blocks.read_trials(CASES / "model_trials.txt")) == pytest.approx(4.81079e-3, abs=1e-8)


@pytest.mark.parametrize("name", ["model_trials_garbled.txt", "model_trials_missing.txt", "model_charges.data"])
def test_a_bad_trip_search_fails(name):
    with pytest.raises(blocks.BlockRunError):
        blocks.trip_point(blocks.read_trials(CASES / name))


def test_decisions_that_cross_fail():
    with pytest.raises(blocks.BlockRunError):
        blocks.trip_point([(-0.04, False), (0.04, True), (0.001, False), (-0.001, True)])


def test_sampler_outputs():
    result = blocks.parse_sampler(CASES / "model_ron.data", CASES / "model_injection.data")
    ron = result["ron_positive"]
    assert ron.min() == pytest.approx(400.0)
    assert ron.max() == pytest.approx(450.0)
    assert result["levels"][np.argmin(ron)] == pytest.approx(0.85)
    assert result["injection"] == pytest.approx((-4.9e-3, 0.1e-3, 5.0e-3), abs=1e-12)


def test_sampler_with_a_missing_output_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.parse_sampler(CASES / "model_ron.data", CASES / "model_injection_missing.data")


def test_integration_time_and_noise():
    integration, drain = blocks.parse_integration(
        CASES / "model_integration.data", "xcore.xcomparator_di_p", "xcore.xcomparator_di_n", 1.8
    )
    assert integration == pytest.approx(3e-9, rel=1e-6)
    assert drain == pytest.approx(1.35, abs=1e-6)
    noise = blocks.parse_noise(CASES / "model_noise.data", integration)
    assert noise == pytest.approx(10e-9 * math.sqrt(1 / (2 * 3e-9) - 10), rel=1e-6)


def test_noise_file_in_place_of_the_transient_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.parse_integration(CASES / "model_noise.data", "xcore.xcomparator_di_p", "xcore.xcomparator_di_n", 1.8)


def test_ngspice_logs():
    blocks.check_log((CASES / "model_good.log").read_text())
    with pytest.raises(blocks.BlockRunError):
        blocks.check_log((CASES / "model_failed.log").read_text())
    with pytest.raises(blocks.BlockRunError):
        blocks.check_log((CASES / "model_good.log").read_text(), status=1)


def test_settling_time_constant_of_a_delayed_exponential():
    time = np.linspace(0, 300e-9, 30001)
    start, delay, tau = 100e-9, 4e-9, 2.5e-9
    moving = np.maximum(time - start - delay, 0)
    values = np.where(time < start, 1.35, 0.35 + np.exp(-moving / tau))
    found_delay, found_tau = blocks.settling_time_constant(time, values, start - 1e-9, 299e-9)
    assert found_tau == pytest.approx(tau, rel=1e-3)
    assert found_delay == pytest.approx(delay + 1e-9, abs=0.05e-9)


EXTRACTED_CORE = """
.subckt revtap_core TOPP TOPN CLK CMP_EN CMP EXT3 EXT2 EXT1 EXT0 BEP BEN MID VREFP VREFN VDDA VSSA
X19 xcomparator_di_n TOPN xcomparator_tail VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
X27 xcomparator_tail xcomparator_strobe VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=1
X29 xcomparator_di_p TOPP xcomparator_tail VSSA sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X14 xcomparator_outp xcomparator_di_p VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends revtap_core
"""


def test_first_stage_is_copied_from_the_netlist():
    replica = blocks.first_stage(EXTRACTED_CORE)
    assert "X19 DN GN TAIL VSSA" in replica
    assert "X29 DP GP TAIL VSSA" in replica
    assert "X27 TAIL VDDA VSSA VSSA" in replica
    assert "X14" not in replica


def test_a_netlist_without_the_input_pair_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.first_stage(EXTRACTED_CORE.replace("TOPP", "IN_P"))
