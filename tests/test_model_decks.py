import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_decks  # noqa: E402

SECTION = """.subckt {name} inp inn drivep driven outp outn vtune vcm ib_buf ib_cm vdd vss
{buffers}xcm outp outn vcm cmc ib_cm vdd vss cmfb
.ends {name}
"""
BUFFER = "xbuf bufp bufn outp outn drivep driven cmc ib_buf vdd vss {cell}\n"


def write_sections(root, cells):
    (root / "spice").mkdir()
    for section, cell in cells.items():
        buffers = "".join(BUFFER.format(cell=name) for name in cell)
        (root / "spice" / f"{section}.spice").write_text(SECTION.format(name=section, buffers=buffers))


def test_each_section_runs_its_own_buffer(monkeypatch, tmp_path):
    write_sections(tmp_path, {"highpass": ["fdbuf_double"], "lowpass_low_q": ["fdbuf"], "lowpass_high_q": ["fdbuf"]})
    monkeypatch.setattr(model_decks, "ROOT", tmp_path)
    deck = model_decks.buffer("* header", 1.3)
    assert "ib_hp vdd 0 fdbuf_double\n" in deck
    assert "ib_f_hp vdd 0 fdbuf_double\n" in deck
    assert "ib_lpl vdd 0 fdbuf\n" in deck
    assert "ib_f_lph vdd 0 fdbuf\n" in deck


@pytest.mark.parametrize("buffers", [[], ["fdbuf", "fdbuf"]])
def test_a_section_without_exactly_one_buffer_is_an_error(monkeypatch, tmp_path, buffers):
    write_sections(tmp_path, {"highpass": buffers})
    monkeypatch.setattr(model_decks, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        model_decks.buffer_cell("highpass")


def test_the_sections_run_the_buffers_that_the_synthesis_chose():
    """The networks are fitted around the buffer cell that the synthesis holds for each section (its
    input capacitance and output impedance), so each section netlist must instantiate that cell."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model import synthesis
    for section, cell in synthesis.BUFFERS.items():
        assert model_decks.buffer_cell(section) == cell, section


def test_every_code_sweeps_the_band_scaled_by_its_tap_ratio():
    from aarband.rest_ratios import RATIOS
    low, high = model_decks.FILTER_BAND_HZ
    assert model_decks.filter_band(16) == pytest.approx((low, high))
    for code in (0, 7, 31):
        start, stop = model_decks.filter_band(code)
        assert start == pytest.approx(low * RATIOS[code] / RATIOS[16], rel=1e-5)
        assert stop / start == pytest.approx(high / low, rel=1e-5)
    assert model_decks.filter_band(0)[0] < model_decks.filter_band(31)[0]


def test_the_filter_deck_steps_every_code_once(tmp_path):
    body = model_decks.filter_body(tmp_path)
    for code in range(model_decks.CODES):
        assert body.count(f"alterparam code={code}\n") == 1
        assert body.count(f"wrdata {tmp_path}/filter_code{code} gain\n") == 1
    assert body.count("ac dec 30 ") == model_decks.CODES
