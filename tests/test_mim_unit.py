import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import mim_unit  # noqa: E402


def test_plate_capacitance_sums_both_orders():
    text = (CASES / "mim_unit_plates.spice").read_text()
    assert mim_unit.plate_capacitance(text) == pytest.approx(42.45e-15)


def test_model_value_is_read():
    log = (CASES / "mim_unit_model.log").read_text()
    assert mim_unit.model_capacitance(log) == pytest.approx(965.4321e-15)


def test_report_gives_extra_in_percent():
    text = mim_unit.report(42.45e-15, 965.4321e-15)
    assert "42.45 fF  4.40 %" in text


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        mim_unit.plate_capacitance((CASES / "mim_unit_garbled.spice").read_text())


@pytest.mark.parametrize("text", [
    "",
    "C0 top bottom 42f\n",
    "X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=21.82 w=21.82\nC1 top VSUBS 2f\n",
    "X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nC0 top bottom 9f\n",
    "X0 top c1_n2328# sky130_fd_pr__cap_mim_m3_1 l=21.82 w=21.82\nC0 top c1_n2328# 42f\n",
    "X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=21.82 w=21.82\nC0 top bottom\n",
])
def test_incomplete_extraction_fails(text):
    with pytest.raises(ValueError):
        mim_unit.plate_capacitance(text)


@pytest.mark.parametrize("log", ["", "model_f = nan\n", "model_f = -1e-12\n", "model_f = oops\n",
                                 (CASES / "empty.txt").read_text()])
def test_missing_model_value_fails(log):
    with pytest.raises(ValueError):
        mim_unit.model_capacitance(log)


def test_missing_extraction_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["mim_unit.py", str(tmp_path / "none.spice")])
    with pytest.raises(SystemExit) as raised:
        mim_unit.main()
    assert raised.value.code not in (0, None)
