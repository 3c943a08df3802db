import importlib.util
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def fake_kit(root, process="ff", passives="low"):
    """The file names that a header needs, empty."""
    rescap = crossings.corner.RESCAP[passives]
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    names += [f"continuous/models_{group}.spice" for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    for name in names:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("")
    return root


# corner header

def test_header_names_process_passives_and_corner(tmp_path):
    text = crossings.header_text(fake_kit(tmp_path), "ff", "low", 85, 1.62)
    lines = text.splitlines()
    assert f".include {tmp_path}/continuous/parameters_fet_ff.spice" in lines
    assert f".include {tmp_path}/continuous/parameters_res_low.spice" in lines
    assert f".include {tmp_path}/continuous/parameters_cap_low.spice" in lines
    assert f".include {tmp_path}/corners/ff.spice" in lines
    assert f".include {tmp_path}/rescap/res_low__cap_low.spice" in lines
    assert f".include {tmp_path}/rescap/res_low__cap_low__lin.spice" in lines
    assert ".temp 85" in lines and ".param vdd=1.62" in lines
    assert ".option seed=1" in lines
    assert not any("fet_ss" in line or "res_high" in line or "_cap_high" in line for line in lines)


def test_header_keeps_a_cold_temperature_and_high_supply(tmp_path):
    lines = crossings.header_text(fake_kit(tmp_path, "ss", "high"), "ss", "high", -40, 1.98).splitlines()
    assert ".temp -40" in lines and ".param vdd=1.98" in lines
    assert f".include {tmp_path}/rescap/res_high__cap_high.spice" in lines


def test_header_refuses_a_process_that_the_kit_lacks(tmp_path):
    with pytest.raises(FileNotFoundError, match="parameters_fet_nokit"):
        crossings.header_text(fake_kit(tmp_path), "nokit", "low", 27, 1.8)


def test_header_refuses_unknown_passives(tmp_path):
    with pytest.raises(ValueError):
        crossings.header_text(fake_kit(tmp_path), "ff", "medium", 27, 1.8)


def test_header_files_exist_in_the_installed_kit():
    for process, passives, temp, vdd in crossings.CROSSINGS.values():
        text = crossings.header_text(KIT, process, passives, temp, vdd)
        assert text.count(".include") == 13


# cells file

def test_cells_copy_every_leaf(tmp_path):
    netlists = {}
    for leaf in ("rtune", "cmfb"):
        netlists[leaf] = tmp_path / f"{leaf}.spice"
        netlists[leaf].write_text(f"** sch_path: x\n.subckt {leaf} a b\nr1 a b 1k\n.ends\n")
    text = crossings.cells_text(netlists)
    assert ".subckt rtune a b" in text and ".subckt cmfb a b" in text
    assert ".include" not in text


def test_cells_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.cells_text({"rtune": tmp_path / "rtune.spice"})


def test_cells_refuse_a_netlist_without_its_subcircuit(tmp_path):
    path = tmp_path / "rtune.spice"
    path.write_text(".subckt rtune_plain a b\n.ends\n")
    with pytest.raises(ValueError):
        crossings.cells_text({"rtune": path})


# figures printed by a bench

def test_figures_keep_every_value_in_order():
    figures, garbled = crossings.parse_figures("code = 3\nvtune_headroom_v = 0.33\nnote: x\nvtune_headroom_v = 0.14\n")
    assert figures == {"code": [3.0], "vtune_headroom_v": [0.33, 0.14]}
    assert garbled == []


def test_garbled_figure_is_reported_and_not_a_number():
    figures, garbled = crossings.parse_figures("fc_mhz = 2.9x\nbw_mhz = nan\n")
    assert garbled == ["fc_mhz = 2.9x", "bw_mhz = nan"]
    assert all(math.isnan(value) for values in figures.values() for value in values)


# judging a figure against a row

BAND = {"name": "bandwidth", "figure": "ac.bw_mhz", "min": 0.8, "max": 1.3}
FLOOR = {"name": "tuning_headroom", "figure": "ac.vtune_headroom_v", "min": 0.05}
CEILING = {"name": "tuning_unit_hd3", "figure": "unit.unit_hd3_dbc", "max": -60}


def test_value_inside_the_band_is_met():
    assert crossings.judge(BAND, [1.06]) == ("met", 1.06)


def test_value_outside_the_band_is_missed():
    assert crossings.judge(BAND, [1.35]) == ("missed", 1.35)
    assert crossings.judge(BAND, [0.7]) == ("missed", 0.7)


def test_edge_of_the_band_is_met():
    assert crossings.judge(BAND, [0.8])[0] == "met"


@pytest.mark.parametrize("values", [[0.33, 0.04], [0.04, 0.33]])
def test_floor_picks_the_lowest_in_either_order(values):
    assert crossings.judge(FLOOR, values) == ("missed", 0.04)


@pytest.mark.parametrize("values", [[-73.0, -55.0], [-55.0, -73.0]])
def test_ceiling_picks_the_highest_in_either_order(values):
    assert crossings.judge(CEILING, values) == ("missed", -55.0)


@pytest.mark.parametrize("values", [[-0.2, 1.25], [1.25, -0.2]])
def test_band_picks_the_least_margin_in_either_order(values):
    row = {"name": "centre_gain", "figure": "ac.gain_db", "min": -2, "max": 1}
    assert crossings.judge(row, values) == ("missed", 1.25)


def test_missing_figure_fails():
    assert crossings.judge(BAND, None)[0].startswith("missed")
    assert crossings.judge(BAND, [])[0].startswith("missed")


def test_figure_that_is_not_a_number_fails():
    status, worst = crossings.judge(BAND, [1.0, math.nan])
    assert status.startswith("missed") and math.isnan(worst)


def test_stretch_row_says_so():
    row = dict(FLOOR, stretch=True, min=18)
    assert crossings.judge(row, [15.3]) == ("missed (stretch)", 15.3)


def test_row_without_limit_is_printed_only():
    row = {"name": "untrimmed_centre_frequency", "figure": "ac.fc_untrimmed_err_pct", "stretch": True}
    assert crossings.judge(row, [-20.5]) == ("no limit", -20.5)


# rows of the configuration

def test_rows_follow_the_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "locked.toml").write_text('[[spec]]\nname = "bandwidth"\nfigure = "ac.bw_mhz"\nmin = 0.8\n')
    config = tmp_path / "signoff" / "own.toml"
    config.write_text('include = "signoff/locked.toml"\n[[spec]]\nname = "hd3"\nfigure = "unit.unit_hd3_dbc"\nmax = -60\n')
    assert [row["name"] for row in crossings.rows(config, tmp_path)] == ["bandwidth", "hd3"]


def test_rows_held_to_named_corners_are_left_out():
    rows = [dict(BAND), dict(BAND, name="mismatch", samples=30, corners=["tt"]),
            {"name": "idd", "figure": "supply.idd_ma", "max": 2.4}]
    judged, left_out = crossings.crossing_rows(rows, crossings.BENCHES)
    assert [row["name"] for row in judged] == ["bandwidth"]
    assert [row["name"] for row in left_out] == ["mismatch"]


def test_project_rows_judge_the_locked_limits():
    judged, _ = crossings.crossing_rows(crossings.rows(), crossings.BENCHES)
    by_name = {row["name"]: row for row in judged}
    assert by_name["centre_frequency"]["min"] == -3 and by_name["centre_frequency"]["max"] == 3
    assert by_name["tuning_unit_hd3"]["max"] == -60
    assert by_name["phase_margin_lowpass_high_q"]["min"] == 45
