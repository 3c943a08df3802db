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
