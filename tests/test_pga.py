import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
import revtap_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
UNIT = 20e-15


# block-run outputs of the PGA

def test_transfer_of_a_bent_pga():
    inputs, outputs = blocks.parse_pga_transfer(CASES / "pga_transfer.data", 0.29)
    assert inputs[0] == pytest.approx(-0.3) and inputs[-1] == pytest.approx(0.3)
    gain, offset = blocks.pga_gain_offset(inputs, outputs, 0.94)
    # the cubic adds 0.01 x^2 on average over +-0.235 V, a few parts in 10^4
    assert gain == pytest.approx(4.0, rel=1e-3)
    assert offset == pytest.approx(2e-3, abs=1e-5)
    stage = model.Pga(inputs, outputs, gain, offset)
    assert stage.transfer(0.1) == pytest.approx(4 * (0.1 + 1e-5) + 2e-3, rel=1e-4)


def test_an_inverted_pga_fails():
    inputs, outputs = blocks.parse_pga_transfer(CASES / "pga_transfer_inverted.data", 0.29)
    with pytest.raises(blocks.BlockRunError, match="inverted"):
        blocks.pga_gain_offset(inputs, outputs, 0.94)


@pytest.mark.parametrize("name", ["pga_transfer_reversed.data", "pga_transfer_no_output.data", "pga_transfer_missing.data",
                                  "pga_noise.data"])
def test_a_bad_transfer_file_fails(name):
    with pytest.raises(blocks.BlockRunError):
        blocks.parse_pga_transfer(CASES / name, 0.29)


def test_a_sweep_short_of_its_span_fails():
    with pytest.raises(blocks.BlockRunError, match="does not cover"):
        blocks.parse_pga_transfer(CASES / "pga_transfer.data", 0.35)


def test_time_constant_of_a_step():
    assert blocks.parse_pga_step(CASES / "pga_step.data") == pytest.approx(400e-9, rel=1e-2)


def test_a_short_step_fails():
    with pytest.raises(blocks.BlockRunError, match="ended early"):
        blocks.parse_pga_step(CASES / "pga_step_short.data")


def test_noise_of_a_white_spectrum():
    assert blocks.parse_pga_noise(CASES / "pga_noise.data") == pytest.approx(20e-9 * math.sqrt(100e6 - 10), rel=1e-6)


@pytest.mark.parametrize("name", ["pga_noise_short.data", "pga_step.data"])
def test_a_bad_noise_file_fails(name):
    with pytest.raises(blocks.BlockRunError):
        blocks.parse_pga_noise(CASES / name)


# the converter behind the PGA

def test_pga_closed_loop_is_the_source_of_the_track_phase():
    # the source alternates between +/-0.4 V a side each frame; with tau alone the periodic level is 0.4 (1 - q)/(1 + q)
    converter = model.Converter(model.Parameters.ideal(UNIT))
    tau = 1e-6
    times = np.arange(64) * model.FRAME_TIME + model.TRACK_TIME

    def differential(t):
        return 0.8 * (-1.0) ** np.floor((t + model.FRAME_TIME / 4) / model.FRAME_TIME)

    positive, negative = converter.sample(times, differential, source_tau=tau)
    q = math.exp(-model.TRACK_TIME / tau)
    expected = 0.4 * (1 - q) / (1 + q) * (-1.0) ** np.arange(64)
    assert np.allclose(positive - model.COMMON_MODE, expected, rtol=1e-6, atol=1e-12)
    assert np.allclose(negative - model.COMMON_MODE, -expected, rtol=1e-6, atol=1e-12)


def test_an_ideal_pga_leaves_quantisation_alone():
    converter = model.Converter(model.Parameters.ideal(UNIT))
    (sndr, _, _), codes, frequency = model.pga_sine_test(converter, model.Pga.ideal(4, tau=10e-9))
    assert sndr == pytest.approx(60.96, abs=0.5)
    assert frequency == pytest.approx(1000.98, abs=0.01)
    # -1 dBFS of 977 mV over the gain of 4 reaches codes 56 to 967 or so
    assert 40 < codes.min() < 70 and 950 < codes.max() < 985


def test_pga_noise_adds_to_quantisation():
    converter = model.Converter(model.Parameters.ideal(UNIT))
    noise = 1e-3
    (sndr, _, _), _, _ = model.pga_sine_test(converter, model.Pga.ideal(4, tau=10e-9, noise=noise), np.random.default_rng(1))
    amplitude = 256 / 262 * 10 ** (-1 / 20)
    lsb = 2 * 256 / 262 / 1024
    expected = 10 * math.log10(amplitude ** 2 / 2 / (lsb ** 2 / 12 + noise ** 2))
    assert sndr == pytest.approx(expected, abs=0.4)


def test_a_third_harmonic_of_the_pga_shows():
    # 4 (x - x^3/3 k) with HD3 = a^2/(12 k) of the fundamental
    converter = model.Converter(model.Parameters.ideal(UNIT))
    inputs = np.linspace(-0.4, 0.4, 4001)
    ideal = model.Pga.ideal(4)
    amplitude = 256 / 262 * 10 ** (-1 / 20) / 4
    k = amplitude ** 2 / 12 / 10 ** (-50 / 20)
    bent = model.Pga(inputs, 4 * (inputs - inputs ** 3 / (3 * k)), ideal.gain, tau=10e-9)
    (sndr, sfdr, _), _, _ = model.pga_sine_test(converter, bent)
    assert sfdr == pytest.approx(50.0, abs=0.5)
    assert sndr == pytest.approx(50.0, abs=1.0)


# linearity through the PGA


def pga_codes(gain, pga_error=0.0):
    # the converter sees the PGA's output, (1 + error) times the gain, referred to the pins' inputs
    return [round(512 + 512 * gain * (1 + pga_error) * x / gain) for x in measure.linearity_inputs()]


@pytest.mark.parametrize("gain", [1, 2, 4])
def test_pga_linearity_refers_its_gain_to_the_pins(gain):
    result = measure.pga_linearity(pga_codes(gain), gain)
    assert result["code_error_lsb"] < 0.5
    assert result["fit_error_lsb"] < 0.5
    assert result["gain_codes_per_v"] == pytest.approx(512 * gain, rel=1e-3)


def test_pga_gain_error_counts_against_the_ideal_code():
    result = measure.pga_linearity(pga_codes(4, pga_error=0.02), 4)
    assert result["code_error_lsb"] == pytest.approx(0.02 * 448, abs=0.6)
    assert result["fit_error_lsb"] < 0.6


def test_pga_linearity_sees_a_factor_of_two_and_a_swapped_sign():
    # a PGA at half its gain of 4
    halved = measure.pga_linearity(pga_codes(4, pga_error=-0.5), 4)
    assert halved["gain_codes_per_v"] == pytest.approx(1024, rel=1e-2)
    assert halved["code_error_lsb"] == pytest.approx(224, abs=1)
    swapped = measure.pga_linearity([1023 - code for code in pga_codes(4)], 4)
    assert swapped["gain_codes_per_v"] < 0
    assert swapped["code_error_lsb"] > 800


def test_pga_linearity_rejects_a_gain_it_does_not_have():
    with pytest.raises(measure.MeasureError, match="nominal gain 3"):
        measure.pga_linearity(pga_codes(4), 3)


def test_log_of_a_pga_linearity_run(capsys):
    assert measure.main(["pga_linearity", str(CASES / "pga_linearity_good.log")]) == 0
    printed = measure.figures(capsys.readouterr().out)
    assert float(printed["gain_codes_per_v"]) == pytest.approx(2180, rel=0.02)
    assert float(printed["fit_error_lsb"]) < 1.5


@pytest.mark.parametrize("name", ["pga_linearity_no_gain.log", "linearity_good.log", "pga_linearity_failed.log"])
def test_bad_pga_linearity_logs_fail(name, capsys):
    assert measure.main(["pga_linearity", str(CASES / name)]) == 1
    assert "measure.py pga_linearity" in capsys.readouterr().err
