import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import corner  # noqa: E402

FILES = {
    "parameters_res_high.spice": ".param sw_rs = {325.0+corner_factor*45.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)\n"
                                 ".param sw_head = {1.0+corner_factor*0.125}\n",
    "parameters_res_low.spice": "* low\n.param sw_rs = {325.0+corner_factor*-48.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)\n"
                                ".param sw_head = {1.0+corner_factor*-0.125}\n",
    "parameters_cap_high.spice": ".param sw_ca = {2e-15+corner_factor*2.3e-16}\n",
    "parameters_cap_low.spice": ".param sw_ca = {2e-15+corner_factor*-2.2e-16}\n",
}


def kit(root):
    (root / "continuous").mkdir(parents=True, exist_ok=True)
    for name, text in FILES.items():
        (root / "continuous" / name).write_text(text)
    return root


def header(root, passives="high"):
    return (f"* ss_cold\n.param corner_factor=1\n.include {root}/continuous/parameters_fet_ss.spice\n"
            f".include {root}/continuous/parameters_res_{passives}.spice\n"
            f".include {root}/continuous/parameters_cap_{passives}.spice\n"
            f".include {root}/continuous/models_resistors.spice\n.temp -40\n")


@pytest.mark.parametrize("factor, expected", [
    (0.5, "{325.0+0.5*45.0}"),
    (1, "{325.0+1*45.0}"),
    (0, "{325.0+0*45.0}"),
    (-0.25, "{325.0+0.25*-48.0}"),
    ("-1", "{325.0+1*-48.0}"),
])
def test_a_factor_takes_its_side_of_the_kit_spread(tmp_path, factor, expected):
    lines = corner.passive_lines("res", factor, kit(tmp_path))
    assert len(lines) == 2
    assert lines[0].startswith(f".param sw_rs = {expected}")
    assert "corner_factor" not in "".join(lines)


@pytest.mark.parametrize("factor", [1.2, -1.01, "nan", "inf", "high", "", None])
def test_a_factor_off_the_kit_spread_or_garbled_is_refused(tmp_path, factor):
    with pytest.raises(ValueError):
        corner.passive_lines("cap", factor, kit(tmp_path))


def test_a_parameter_without_its_spread_is_refused(tmp_path):
    root = kit(tmp_path)
    (root / "continuous" / "parameters_cap_high.spice").write_text(".param sw_ca = 2e-15\n")
    with pytest.raises(ValueError, match="corner_factor"):
        corner.passive_lines("cap", 0.5, root)


def test_the_parameters_stand_where_the_corner_file_stood(tmp_path):
    root = kit(tmp_path)
    lines = corner.with_factors(header(root), res_factor=0.8, kit=root).splitlines()
    assert not any("parameters_res_" in line for line in lines)
    assert any("parameters_cap_high.spice" in line for line in lines)
    rs = next(index for index, line in enumerate(lines) if line.startswith(".param sw_rs"))
    assert lines[rs - 1].endswith("parameters_fet_ss.spice")
    assert lines[rs + 2].endswith("parameters_cap_high.spice")
    assert "{325.0+0.8*45.0}" in lines[rs]


def test_capacitance_and_resistance_move_apart(tmp_path):
    root = kit(tmp_path)
    text = corner.with_factors(header(root), res_factor=1, cap_factor=-0.5, kit=root)
    assert "{325.0+1*45.0}" in text and "{2e-15+0.5*-2.2e-16}" in text
    assert corner.with_factors(header(root), kit=root) == header(root)


def test_a_header_without_exactly_one_parameter_file_is_refused(tmp_path):
    root = kit(tmp_path)
    with pytest.raises(ValueError, match="0 res"):
        corner.with_factors("* empty\n", res_factor=0.5, kit=root)
    doubled = header(root) + f".include {root}/continuous/parameters_res_nom.spice\n"
    with pytest.raises(ValueError, match="2 res"):
        corner.with_factors(doubled, res_factor=0.5, kit=root)
