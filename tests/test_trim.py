import subprocess
import sys
import types
from pathlib import Path

import pytest

from aarband import trim

ROOT = Path(__file__).resolve().parents[1]
STEP = 1.02
GEOMETRIC = tuple(STEP ** (code - 16) for code in range(32))


def uneven_table():
    ratios = [1.0]
    for code in range(1, 32):
        ratios.append(ratios[-1] * (1.01 if code % 2 else 1.03))
    return tuple(ratios)


# direction of trim

def test_low_reading_needs_code_above_16():
    fc = 3.0 / STEP ** 5
    assert trim.code_for(fc, table=GEOMETRIC) == 21
    assert trim.predicted_mhz(fc, 21, GEOMETRIC) == pytest.approx(3.0, rel=1e-12)
    assert trim.residual_pct(fc, 21, table=GEOMETRIC) == pytest.approx(0.0, abs=1e-9)


def test_high_reading_needs_code_below_16():
    fc = 3.0 * STEP ** 7
    assert trim.code_for(fc, table=GEOMETRIC) == 9
    assert trim.predicted_mhz(fc, 9, GEOMETRIC) == pytest.approx(3.0, rel=1e-12)


def test_reading_on_target_keeps_16():
    assert trim.code_for(3.0, table=GEOMETRIC) == 16
    assert trim.code_for(3.0, table=uneven_table()) == 16


def test_other_target():
    assert trim.code_for(3.3, target_mhz=3.3 * STEP ** 3, table=GEOMETRIC) == 19


# nearest code

@pytest.mark.parametrize("offset, code, steps", [(4.3, 20, -0.3), (4.7, 21, 0.3)])
def test_nearer_of_two_unequal_distances(offset, code, steps):
    fc = 3.0 / STEP ** offset
    assert trim.code_for(fc, table=GEOMETRIC) == code
    assert trim.residual_pct(fc, code, table=GEOMETRIC) == pytest.approx(100 * (STEP ** steps - 1))


def test_nearest_is_taken_in_log_terms():
    # with 20% steps the log midpoint lies clearly below the linear one
    coarse = tuple(1.2 ** (code - 16) for code in range(32))
    fc = 3.0 / 1.2 ** 4 / 1.2 ** 0.52
    assert trim.code_for(fc, table=coarse) == 21


def test_uneven_table_is_used_as_given():
    table = uneven_table()
    fc = 3.0 * table[16] / table[23]
    assert trim.code_for(fc, table=table) == 23
    assert trim.code_for(fc, table=GEOMETRIC) != 23


# boundary between codes

def test_exact_boundary_goes_to_lower_code():
    table = uneven_table()
    boundary = 3.0 * table[16] / (table[20] * table[21]) ** 0.5
    assert trim.code_for(boundary, table=table) == 20
    assert trim.code_for(boundary * (1 + 1e-9), table=table) == 20
    assert trim.code_for(boundary * (1 - 1e-9), table=table) == 21


def test_geometric_boundary_goes_to_lower_code():
    boundary = 3.0 / STEP ** 4.5
    assert trim.code_for(boundary, table=GEOMETRIC) == 20


# ends of the range

@pytest.mark.parametrize("fc, code", [
    (3.0 / STEP ** 15, 31),
    (3.0 / STEP ** 15.6, 31),
    (3.0 / STEP ** 40, 31),
    (3.0 * STEP ** 16, 0),
    (3.0 * STEP ** 16.6, 0),
    (3.0 * STEP ** 40, 0),
])
def test_ends_clamp(fc, code):
    assert trim.code_for(fc, table=GEOMETRIC) == code


# garbled input

@pytest.mark.parametrize("fc", [float("nan"), float("inf"), -float("inf"), 0.0, -3.0,
                                "3.0", None, True, [3.0]])
def test_bad_measurement_fails(fc):
    with pytest.raises(ValueError):
        trim.code_for(fc, table=GEOMETRIC)


@pytest.mark.parametrize("table", [
    GEOMETRIC[:31],
    GEOMETRIC + (2.0,),
    GEOMETRIC[:5] + (float("nan"),) + GEOMETRIC[6:],
    GEOMETRIC[:5] + (float("inf"),) + GEOMETRIC[6:],
    (0.0,) + GEOMETRIC[1:],
    (-1.0,) + GEOMETRIC[1:],
    GEOMETRIC[:10] + (GEOMETRIC[9],) + GEOMETRIC[11:],
    GEOMETRIC[:10] + (GEOMETRIC[11], GEOMETRIC[10]) + GEOMETRIC[12:],
    tuple(reversed(GEOMETRIC)),
    GEOMETRIC[:3] + ("1.0",) + GEOMETRIC[4:],
    5,
    (),
])
def test_bad_table_fails(table):
    with pytest.raises(ValueError):
        trim.code_for(3.0, table=table)


@pytest.mark.parametrize("code", [-1, 32, 2.0, None])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        trim.predicted_mhz(3.0, code, GEOMETRIC)


@pytest.mark.parametrize("target", [0.0, float("nan"), -3.0])
def test_bad_target_fails(target):
    with pytest.raises(ValueError):
        trim.code_for(3.0, target_mhz=target, table=GEOMETRIC)


# default table

@pytest.fixture
def stub_tapstring(monkeypatch):
    module = types.ModuleType("aarband.rest_ratios")
    module.RATIOS = uneven_table()
    monkeypatch.setitem(sys.modules, "aarband.rest_ratios", module)


def test_default_table_comes_from_the_units_at_rest(stub_tapstring):
    table = uneven_table()
    fc = 3.0 * table[16] / table[27]
    assert trim.code_for(fc) == 27
    assert trim.predicted_mhz(fc, 27) == pytest.approx(3.0, rel=1e-12)


# command line

def test_command_prints_code(stub_tapstring, capsys):
    table = uneven_table()
    assert trim.main([str(3.0 * table[16] / table[12])]) == 0
    assert capsys.readouterr().out == "code = 12\n"


@pytest.mark.parametrize("argument", ["abc", "nan", "-3", "0", ""])
def test_command_rejects_bad_input(argument):
    result = subprocess.run([sys.executable, "-m", "aarband.trim", argument],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error" in result.stderr


def test_command_needs_an_argument():
    result = subprocess.run([sys.executable, "-m", "aarband.trim"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2


# string table

def test_string_table_is_accepted():
    table = trim.checked_table()
    assert trim.code_for(3.0) == 16
    for code in range(32):
        assert trim.code_for(3.0 * table[16] / table[code]) == code


@pytest.mark.parametrize("spread", [0.75, 0.83, 0.97, 1.01, 1.12, 1.29, 1.37])
def test_string_trim_lands_within_half_a_step(spread):
    table = trim.checked_table()
    half_step = max(high / low for low, high in zip(table, table[1:])) ** 0.5 - 1
    fc = 3.0 * spread
    code = trim.code_for(fc)
    assert abs(trim.residual_pct(fc, code)) <= 100 * half_step
    assert (code > 16) == (spread < 1)


def test_command_with_string_table():
    result = subprocess.run([sys.executable, "-m", "aarband.trim", "3.0"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout == "code = 16\n"


# centre curve

PROPORTIONAL = tuple((scale, 3.0 * scale) for scale in (0.5, 1.0, 2.0))
# a centre that gains only 80% of every step above scale 1, as a slow buffer gives
BENT = ((0.5, 1.5), (1.0, 3.0), (2.0, 3.0 * 2 ** 0.8))


def test_proportional_curve_matches_the_ratio_table():
    for fc in (2.3, 2.9, 3.0, 3.4, 3.9):
        assert trim.code_for(fc, table=GEOMETRIC, curve=PROPORTIONAL) == trim.code_for(fc, table=GEOMETRIC)
        assert trim.predicted_mhz(fc, 9, GEOMETRIC, PROPORTIONAL) == pytest.approx(trim.predicted_mhz(fc, 9, GEOMETRIC))


def test_bent_curve_steps_further():
    # 3.0 * 1.02**8 reads as scale 1.02**10 on the bent curve, so the step back is ten codes, not eight
    fc = 3.0 * STEP ** 8
    assert trim.code_for(fc, table=GEOMETRIC) == 8
    assert trim.code_for(fc, table=GEOMETRIC, curve=BENT) == 6
    assert trim.predicted_mhz(fc, 6, GEOMETRIC, BENT) == pytest.approx(3.0, rel=1e-9)
    assert trim.residual_pct(fc, 8, table=GEOMETRIC, curve=BENT) == pytest.approx(100 * (STEP ** 1.6 - 1), rel=1e-6)


def test_bent_curve_leaves_low_readings_alone():
    fc = 3.0 / STEP ** 5
    assert trim.code_for(fc, table=GEOMETRIC, curve=BENT) == 21


@pytest.mark.parametrize("curve", [
    ((1.0, 3.0),),
    ((0.5, 1.5), (1.0, 1.4)),
    ((1.0, 3.0), (0.5, 1.5)),
    ((0.5, 1.5), (1.0, float("nan"))),
    ((0.5, "1.5"), (1.0, 3.0)),
    (0.5, 1.0),
    5,
])
def test_bad_curve_fails(curve):
    with pytest.raises(ValueError):
        trim.code_for(3.0, table=GEOMETRIC, curve=curve)


def test_model_curve_rises_through_the_target():
    curve = trim.model_curve()
    scales, freqs = zip(*curve)
    assert all(b > a for a, b in zip(freqs, freqs[1:]))
    assert freqs[0] < 3.0 < freqs[-1]
    assert trim.code_for(3.0, curve=curve) == 16


def test_command_with_model_curve():
    result = subprocess.run([sys.executable, "-m", "aarband.trim", "--model", "3.0"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout == "code = 16\n"
