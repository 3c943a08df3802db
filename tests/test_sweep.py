import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("sweep", ROOT / "benches" / "sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

ENDS = sweep.ENDS


class FakeGrid:
    """A grid whose log centre is a known quadratic in both factors, at every condition and code."""

    def __init__(self, process="tt", offset=0.0):
        self.nodes = sweep.node_factors(sweep.PROCESSES[process]["window"])
        self.offset = offset

    def exact(self, r, c, condition, code):
        drift = {sweep.ROOM: 0.0, ENDS[0]: 0.012, ENDS[1]: 0.010, ENDS[2]: -0.008, ENDS[3]: -0.011}[condition]
        return math.log(2.9) + 0.13 * r + 0.10 * c - 0.02 * r * r + 0.01 * r * c + drift + self.offset \
            + math.log(1.021) * (code - 16)

    def node_value(self, i, j, condition, code):
        return self.exact(self.nodes[i], self.nodes[j], condition, code)

    weights = sweep.Grid.weights
    fc = sweep.Grid.fc


def test_the_interpolation_is_exact_for_a_quadratic():
    grid = FakeGrid()
    for r, c in [(0.0, 0.0), (0.13, 0.41), (0.5, 0.27), (0.333, 0.0)]:
        assert math.log(grid.fc(r, c, sweep.ROOM, 16)) == pytest.approx(grid.exact(r, c, sweep.ROOM, 16), abs=1e-12)


def test_the_weights_of_a_node_pick_that_node_alone():
    grid = FakeGrid()
    for k, node in enumerate(grid.nodes):
        assert grid.weights(node) == pytest.approx([1.0 if m == k else 0.0 for m in range(sweep.NODES)], abs=1e-12)


def test_every_window_reaches_inward_from_its_corner():
    for process, settings in sweep.PROCESSES.items():
        low, high = settings["window"]
        assert low < high
        assert settings["anchor"] in (low, high), process


def point(errors, code=16):
    return {"res_factor": 0.1, "cap_factor": 0.2, "reading_mhz": 2.9, "code": code,
            "errors": dict(zip(sweep.CONDITIONS, errors))}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_largest_error_of_either_sign(order):
    low = point([0.1, -2.4, 0.3, 0.2, 0.1])
    high = point([0.1, 0.2, 0.3, 2.1, 0.1])
    found, condition = sweep.worst([low, high][::order])
    assert found is low and condition == ENDS[0]
    low["errors"][ENDS[0]] = -1.9
    found, condition = sweep.worst([low, high][::order])
    assert found is high and condition == ENDS[2]


def test_the_room_condition_never_counts_as_the_worst():
    found, condition = sweep.worst([point([-2.9, 0.5, 0.1, 0.1, 0.1])])
    assert condition == ENDS[0]


def test_a_line_finds_both_sides_of_every_step_edge(monkeypatch):
    grid = FakeGrid()
    monkeypatch.setattr(sweep.trim, "model_curve", lambda: None)
    # the trim picks the code whose ratio step brings the reading nearest 3 MHz
    monkeypatch.setattr(sweep.trim, "code_for", lambda reading, curve=None: 16 + round(math.log(3.0 / reading) / math.log(1.021)))
    window = sweep.PROCESSES["tt"]["window"]
    points, edges = sweep.line_points(grid, lambda t: (t, t), window)
    codes = [item["code"] for item in points[:sweep.LINE_POINTS]]
    assert edges == sum(1 for a, b in zip(codes, codes[1:]) if a != b) >= 2
    pairs = points[sweep.LINE_POINTS:]
    assert len(pairs) == 2 * edges
    for before, after in zip(pairs[::2], pairs[1::2]):
        assert before["code"] != after["code"]
        assert abs(after["res_factor"] - before["res_factor"]) <= 2 * sweep.EDGE_TOLERANCE * (window[1] - window[0])
    room = [item["errors"][sweep.ROOM] for item in points]
    assert max(room) - min(room) == pytest.approx(100 * math.log(1.021), rel=0.05)


def test_the_terms_add_up_to_the_transistors(monkeypatch):
    monkeypatch.setattr(sweep.trim, "model_curve", lambda: None)
    monkeypatch.setattr(sweep.trim, "predicted_mhz", lambda reading, code, curve=None: reading * 1.021 ** (code - 16))
    found = point([0.9, 2.1, 0.3, 0.2, 0.1], code=20)
    reading = 3.0 / 1.021 ** 4 * 1.009
    split = sweep.terms(found, {"reading": reading, "room": 3.0 * 1.005, "trimmed": 3.0 * 1.025})
    assert split["quantisation"] == pytest.approx(0.9)
    assert split["prediction"] == pytest.approx(-0.4)
    assert split["drift"] == pytest.approx(2.0)
    assert split["total"] == pytest.approx(2.5)
    assert split["quantisation"] + split["prediction"] + split["drift"] == pytest.approx(split["total"])


def test_a_point_places_each_passive_apart_in_the_header():
    text = sweep.header("ss", "high", 0.75, 0.5, -40, 1.62, leaves=False)
    assert "parameters_res_high.spice" not in text and "parameters_cap_high.spice" not in text
    assert "{325.0+0.75*45.0}" in text
    assert "{2e-15+0.5*2.299999999999998e-16}" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text
    assert ".include" in text and "xschem" not in text


def test_the_confirming_runs_need_the_extracted_section(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "EXTRACTED", tmp_path / "missing.spice")
    with pytest.raises(FileNotFoundError, match="extract"):
        sweep.read_circuit()
