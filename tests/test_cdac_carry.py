import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cdac_carry  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
CARRIES = [f"dnl_{(1 << power) - 1}_{1 << power}" for power in range(1, 10)]


def run(name, tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_bytes((CASES / name).read_bytes())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = cdac_carry.main()
    printed = capsys.readouterr()
    return status, {name: float(value) for name, value in measure.figures(printed.out).items()}, printed.err


def test_an_exact_array_has_no_carry_error(tmp_path, monkeypatch, capsys):
    status, figures, _ = run("cdac_carry_exact.log", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert [figures[name] for name in CARRIES] == [0] * 9
    assert figures["worst_lsb"] == 0
    # 20 fF units: an LSB is a quarter unit, and 50 fF of wiring is 2.5 units
    assert figures["lsb_ff"] == pytest.approx(5.0)
    assert figures["unit_ff"] == pytest.approx(20.0)
    assert figures["array_ff"] == pytest.approx(5240)
    assert figures["cp_ff"] == pytest.approx(50)
    assert figures["cp_units"] == pytest.approx(2.5)


def test_a_large_msb_shows_at_its_own_carry(tmp_path, monkeypatch, capsys):
    status, figures, _ = run("cdac_carry_b7_large.log", tmp_path, monkeypatch, capsys)
    assert status == 0
    # B7 at 2562 fF steps 7 fF over the 2555 fF below it, against an LSB of 5117/1023 fF
    assert figures["dnl_511_512"] == pytest.approx(0.39945, abs=1e-5)
    assert all(figures[name] == pytest.approx(-0.00039, abs=1e-5) for name in CARRIES[:-1])
    assert figures["worst_lsb"] == pytest.approx(0.39945, abs=1e-5)


def test_a_doubled_group_is_seen(tmp_path, monkeypatch, capsys):
    status, figures, _ = run("cdac_carry_b0_doubled.log", tmp_path, monkeypatch, capsys)
    assert status == 0
    # B0 at 40 fF: LSB 5135/1023 fF, 25 fF at 3 to 4, and -15 fF at every carry above it
    assert figures["dnl_1_2"] == pytest.approx(-0.00389, abs=1e-5)
    assert figures["dnl_3_4"] == pytest.approx(3.98053, abs=1e-5)
    assert all(figures[name] == pytest.approx(-3.98832, abs=1e-5) for name in CARRIES[2:])
    assert figures["worst_lsb"] == pytest.approx(3.98832, abs=1e-5)


def test_swapped_groups_are_seen(tmp_path, monkeypatch, capsys):
    status, figures, _ = run("cdac_carry_swapped.log", tmp_path, monkeypatch, capsys)
    assert status == 0
    # B4 at 32 units and B5 at 16, with 15.75 units below B4 and 47.75 below B5
    assert figures["dnl_63_64"] == pytest.approx(64)
    assert figures["dnl_127_128"] == pytest.approx(-128)
    assert figures["dnl_255_256"] == pytest.approx(0)
    assert figures["worst_lsb"] == pytest.approx(128)
    assert figures["array_ff"] == pytest.approx(5240)


@pytest.mark.parametrize("name", ["cdac_carry_missing.log", "cdac_carry_zero.log", "cdac_carry_garbled.log", "cdac_carry_nan.log"])
def test_bad_logs_fail(name, tmp_path, monkeypatch, capsys):
    status, figures, error = run(name, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "cdac_carry.py" in error


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cdac_carry.main() == 1
    assert capsys.readouterr().out == ""
