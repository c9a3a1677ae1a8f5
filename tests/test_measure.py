import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal_codes(gain=1.0, offset=0.0):
    return [round(512 + offset + 512 * gain * x) for x in measure.linearity_inputs()]


def test_ideal_codes_sit_on_both_lines():
    result = measure.linearity(ideal_codes())
    assert result["code_error_lsb"] < 0.5
    assert result["fit_error_lsb"] < 0.5
    assert result["gain_codes_per_v"] == pytest.approx(512, rel=1e-3)


def truncated_codes(gain=545.0, offset=0.0):
    return [math.floor(512 + offset + gain * x) for x in measure.linearity_inputs()]


@pytest.mark.parametrize("offset", [3.0, -3.0, 0.0])
def test_offset_of_a_truncating_converter(offset):
    assert measure.linearity(truncated_codes(offset=offset))["offset_lsb"] == pytest.approx(offset, abs=0.3)


def test_gain_error_counts_against_the_ideal_code_only():
    result = measure.linearity(ideal_codes(gain=1.05))
    assert result["code_error_lsb"] == pytest.approx(0.05 * 448, abs=0.6)
    assert result["fit_error_lsb"] < 0.6


def test_one_bent_code_shows_in_the_fit():
    codes = ideal_codes()
    codes[3] += 4
    result = measure.linearity(codes)
    # a 4-code kink on one of eight points leaves 7/8 of it after the fit, less its slope share
    assert 3.0 < result["fit_error_lsb"] < 4.0


def test_a_factor_of_two_is_seen():
    result = measure.linearity([512 + 2 * (code - 512) for code in ideal_codes()])
    assert result["code_error_lsb"] == pytest.approx(448, abs=1)
    assert result["gain_codes_per_v"] == pytest.approx(1024, rel=1e-2)


def test_swapped_sign_is_seen():
    result = measure.linearity([1023 - code for code in ideal_codes()])
    assert result["code_error_lsb"] > 800
    assert result["gain_codes_per_v"] < 0


def test_worst_code_is_found_in_either_order():
    exact = [512 + 512 * x for x in measure.linearity_inputs()]
    first, second = list(exact), list(exact)
    first[1] += 3
    first[6] -= 5
    second[1] -= 5
    second[6] += 3
    assert measure.linearity(first)["code_error_lsb"] == pytest.approx(5)
    assert measure.linearity(second)["code_error_lsb"] == pytest.approx(5)


def test_consecutive_codes_have_no_odd_step():
    assert measure.lsb_steps(list(range(508, 516))) == {"nonconsecutive_steps": 0, "span_lsb": 7}


def test_codes_stuck_at_three_below_bit_2_are_caught():
    # crossed extension plates: every code ends in binary 11
    codes = [508 + 4 * ((k + 1) // 4) + 3 for k in range(8)]
    assert measure.lsb_steps(codes)["nonconsecutive_steps"] >= 6


def test_a_skipped_or_repeated_code_counts_in_either_order():
    skipped = [508, 509, 510, 512, 513, 514, 515, 516]
    repeated = [508, 509, 510, 511, 511, 512, 513, 514]
    assert measure.lsb_steps(skipped)["nonconsecutive_steps"] == 1
    assert measure.lsb_steps(repeated)["nonconsecutive_steps"] == 1
    assert measure.lsb_steps(skipped[::-1])["nonconsecutive_steps"] == 7


def test_step_of_a_good_frame():
    result = measure.test_step(514, 526, 502)
    assert result == {"step_lsb": 24, "up_lsb": 12, "down_lsb": 12}


def test_step_sign_follows_the_bank():
    assert measure.test_step(514, 502, 526)["step_lsb"] == -24


def test_step_rejects_code_a_outside_the_window():
    with pytest.raises(measure.MeasureError, match="outside 12 to 1011"):
        measure.test_step(1018, 1023, 1006)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.test_step(5, 17, 0)
    assert measure.test_step(12, 24, 0)["step_lsb"] == 24
    assert measure.test_step(1011, 1023, 999)["step_lsb"] == 24


def test_step_rejects_tags_out_of_order():
    with pytest.raises(measure.MeasureError, match="tags"):
        measure.test_step(514, 526, 502, tags=(1, 3, 2))


def test_log_of_a_linearity_run(tmp_path, capsys):
    assert measure.main(["linearity", str(CASES / "linearity_good.log")]) == 0
    printed = measure.figures(capsys.readouterr().out)
    assert float(printed["code_error_lsb"]) == pytest.approx(21.7, abs=0.1)
    assert float(printed["fit_error_lsb"]) < 1.0


@pytest.mark.parametrize("name", ["linearity_missing.log", "linearity_failed.log", "linearity_garbled.log"])
def test_bad_logs_fail(name, capsys):
    assert measure.main(["linearity", str(CASES / name)]) == 1
    assert "measure.py linearity" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    assert measure.main(["linearity", str(tmp_path / "absent.log")]) == 1


def test_log_of_a_test_step_run(capsys):
    assert measure.main(["test_step", str(CASES / "test_step_good.log")]) == 0
    printed = measure.figures(capsys.readouterr().out)
    assert float(printed["step_lsb"]) == 24


def test_saturated_test_step_log_is_rejected(capsys):
    assert measure.main(["test_step", str(CASES / "test_step_saturated.log")]) == 1
    assert "outside" in capsys.readouterr().err


@pytest.mark.parametrize(("bench", "name", "missing"), [
    ("linearity", "linearity_dead_frames.log", "code2, code3, code4, code5, code6, code7"),
    ("lsb_steps", "linearity_dead_frames.log", "code2"),
    ("pga_linearity", "pga_linearity_dead_frames.log", "code2"),
    ("test_step", "test_step_dead_pass.log", "code_c"),
])
def test_frames_without_dvalid_fail(bench, name, missing, capsys):
    # the decks leave out the code of a frame whose DVALID did not rise in its window
    assert measure.main([bench, str(CASES / name)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert missing in printed.err
