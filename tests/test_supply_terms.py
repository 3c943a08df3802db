import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("supply_terms", ROOT / "benches" / "supply_terms.py")
supply_terms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_terms)

ROOM, END = object(), object()


def centre(factors):
    """A centre that each effect scales by its own factor when it takes the end blocks."""
    def fc(parts):
        value = 3.0
        for field, factor in factors.items():
            if getattr(parts, field) is END:
                value *= factor
        return value
    return fc


def test_each_effect_gets_its_own_share():
    fc = centre({"resistor": 1.01, "buffer": 0.98, "parasitics": 1.002})
    found, total = supply_terms.shares(fc, ROOM, END, 18)
    found = dict(found)
    assert found["resistor"] == pytest.approx(100 * math.log(1.01))
    assert found["capacitor"] == pytest.approx(0.0)
    assert found["buffer gain"] == pytest.approx(100 * math.log(0.98))
    assert found["parasitics"] == pytest.approx(100 * math.log(1.002))
    assert total == pytest.approx(100 * math.log(1.01 * 0.98 * 1.002))


def test_shares_follow_the_effect_not_the_order():
    fc = centre({"capacitor": 0.99, "buffer": 1.03})
    found = dict(supply_terms.shares(fc, ROOM, END, 18)[0])
    assert found["capacitor"] < 0 < found["buffer gain"]
    assert found["resistor"] == pytest.approx(0.0)


def test_a_failed_centre_fails():
    def fc(parts):
        raise ValueError("no passband")
    with pytest.raises(ValueError):
        supply_terms.shares(fc, ROOM, END, 18)
