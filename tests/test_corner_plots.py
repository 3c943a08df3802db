import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import corner_plots  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
"""


def limits(tmp_path, text=LIMITS):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# corner table

def test_locked_corners_are_read():
    table = corner_plots.corner_table()
    assert list(table) == corner_plots.CORNERS
    assert table["tt"] == ("tt", "nom", 27.0, 1.8)
    assert table["ss_cold"] == ("ss", "high", -40.0, 1.62)
    assert table["ff_hot"] == ("ff", "low", 85.0, 1.98)


def test_missing_corner_raises(tmp_path):
    with pytest.raises(KeyError, match="ss_hot"):
        corner_plots.corner_table(limits(tmp_path), ["tt", "ss_cold", "ss_hot"])


@pytest.mark.parametrize("key", ["process", "vdd", "temp"])
def test_missing_key_raises(tmp_path, key):
    text = LIMITS.replace(f"\n{key} = ", f"\nunused_{key} = ", 1)
    with pytest.raises(KeyError, match=key):
        corner_plots.corner_table(limits(tmp_path, text), ["tt"])


def test_res_without_cap_raises(tmp_path):
    text = LIMITS.replace('cap = "high"\n', "")
    with pytest.raises(ValueError, match="cap"):
        corner_plots.corner_table(limits(tmp_path, text), ["ss_cold"])


# worst hd3 corner

def report(tmp_path, figures, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": figures, "checks": {"spec": {"items": items}}}))
    return path


def test_worst_corner_comes_from_the_hd3_row(tmp_path):
    path = report(tmp_path, {"spec.hd3": -61.2},
                  [{"name": "hd3", "text": "-61.2 dBc (at most -50) at ss_hot; 5 values from -68 to -61.2"}])
    assert corner_plots.worst_hd3_corner(path, corner_plots.CORNERS) == "ss_hot"


def test_no_report_or_no_hd3_figure_gives_none(tmp_path):
    assert corner_plots.worst_hd3_corner(tmp_path / "none.json", corner_plots.CORNERS) is None
    path = report(tmp_path, {"spec.bandwidth": 1.0}, [{"name": "bandwidth", "text": "1 MHz at tt"}])
    assert corner_plots.worst_hd3_corner(path, corner_plots.CORNERS) is None


def test_hd3_figure_without_a_corner_raises(tmp_path):
    path = report(tmp_path, {"spec.hd3": -61.2}, [{"name": "hd3", "text": "bench failed"}])
    with pytest.raises(ValueError):
        corner_plots.worst_hd3_corner(path, corner_plots.CORNERS)


# spectrum

def tone(second_dbc, third_dbc, periods=24, f0=3e6):
    time = np.linspace(0, periods / f0, periods * 400 + 1)
    phase = 2 * np.pi * f0 * time
    return time, 0.2 * (np.sin(phase) + 10 ** (second_dbc / 20) * np.sin(2 * phase + 0.3)
                        + 10 ** (third_dbc / 20) * np.sin(3 * phase + 1.1))


def test_third_harmonic_level():
    frequency, level = corner_plots.spectrum_dbc(*tone(-90, -60), 3e6, 20)
    assert corner_plots.harmonic_level(frequency, level, 3e6, 3) == pytest.approx(-60, abs=0.5)
    assert corner_plots.harmonic_level(frequency, level, 3e6, 1) == pytest.approx(0, abs=1e-9)
    assert frequency[1] == pytest.approx(3e6 / 20)


def test_second_harmonic_is_not_read_as_the_third():
    frequency, level = corner_plots.spectrum_dbc(*tone(-60, -90), 3e6, 20)
    assert corner_plots.harmonic_level(frequency, level, 3e6, 3) == pytest.approx(-90, abs=0.5)
    assert corner_plots.harmonic_level(frequency, level, 3e6, 2) == pytest.approx(-60, abs=0.5)


def test_spectrum_agrees_with_the_bench_measure():
    time, signal = tone(-70, -55)
    frequency, level = corner_plots.spectrum_dbc(time, signal, 3e6, 20)
    bench = corner_plots.measure.harmonic_dbc(time, signal, 3e6, 3, 20)
    assert corner_plots.harmonic_level(frequency, level, 3e6, 3) == pytest.approx(bench, abs=1e-9)


def test_harmonic_off_the_bins_raises():
    frequency, level = corner_plots.spectrum_dbc(*tone(-90, -60), 3e6, 20)
    with pytest.raises(ValueError):
        corner_plots.harmonic_level(frequency, level, 3.01e6, 3)


# subcircuit ports

def test_ports_follow_continuation_lines():
    text = "* x\n.subckt lowpass_high_q inp inn\n+ outp outn vdd\n+ vss\nr1 inp inn 1k\n.ends\n"
    assert corner_plots.subckt_ports(text, "lowpass_high_q") == ["inp", "inn", "outp", "outn", "vdd", "vss"]
