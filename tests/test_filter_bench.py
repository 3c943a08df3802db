import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import filter  # noqa: E402


def test_corner_temp_needs_signoff_temp(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_TEMP"):
        filter.corner_temp()


def test_corner_temp_reads_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert filter.corner_temp() == -40.0
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert filter.corner_temp() == 85.0


def test_plain_run_is_room_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert filter.corner_temp() == filter.ROOM_C
    assert filter.supply() == filter.ROOM_V


def test_supply_follows_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert filter.supply() == 1.62
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert filter.supply() == 1.98


def test_supply_needs_signoff_vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_VDD"):
        filter.supply()


def test_rest_takes_the_last_printed_value():
    log = "vtune_rest = 1.2\nother = 3\nvtune_rest = 1.25\n"
    assert filter.rest(log, "vtune_rest") == 1.25


def test_rest_fails_on_a_missing_value():
    with pytest.raises(RuntimeError, match="bridge_rest_mv"):
        filter.rest("vtune_rest = 1.2\n", "bridge_rest_mv")


def test_a_fallback_operating_point_is_an_error():
    assert filter.ERRORS.search("Note: Transient op started\n")
    assert filter.ERRORS.search("Error: no such vector xyz")
    assert not filter.ERRORS.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_cells_that_signoff_does_not_supply_come_from_their_schematics(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fdbuf inp inn\n.ends\n.SUBCKT lowpass_high_q inp inn\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = filter.header()
    assert f'.include "{netlist}"' in text
    assert "xschem/fdbuf.spice" not in text
    assert "spice/lowpass_high_q.spice" not in text
    for cell in ("cmfb", "bias", "rtune", "tuneamp", "tuneservo"):
        assert f"xschem/{cell}.spice" in text


def test_a_netlist_with_every_cell_adds_nothing(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in filter.schematics()))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert filter.header().count(".include") == 2


def fake_run(monkeypatch, tmp_path, log):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def simulate(name, text, minutes=20):
        decks.append(text)
        for found in re.finditer(r"^wrdata (\S+) gain$", text, re.M):
            Path(found[1]).write_text("1e6 -3.0\n2e6 0.0\n3e6 -3.0\n")
        return log
    monkeypatch.setattr(filter, "simulate", simulate)
    monkeypatch.setattr(filter, "header", lambda: "* header")
    return decks


def test_two_codes_share_one_run_and_keep_their_own_operating_points(monkeypatch, tmp_path):
    log = "vtune_rest = 1.30\nend of code 16\nvtune_rest = 1.33\nend of code 18\n"
    decks = fake_run(monkeypatch, tmp_path, log)
    first, second = filter.responses([("ac_code16", 16), ("ac_trimmed", 18)])
    assert len(decks) == 1
    assert ".param code=16" in decks[0]
    assert decks[0].index("wrdata") < decks[0].index("alterparam code=18\nreset") < decks[0].rindex("wrdata")
    assert filter.rest(first[2], "vtune_rest") == 1.30
    assert filter.rest(second[2], "vtune_rest") == 1.33
    assert (tmp_path / "ac_code16.data").is_file() and (tmp_path / "ac_trimmed.data").is_file()


def test_a_run_that_stops_before_its_last_sweep_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, "vtune_rest = 1.30\nend of code 16\nvtune_rest = 1.33\n")
    with pytest.raises(RuntimeError, match="1 of its 2"):
        filter.responses([("ac_code16", 16), ("ac_trimmed", 18)])
