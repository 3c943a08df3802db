import math

import numpy as np
import pytest

from aarband import measure
from model import blocks, cascade, synthesis

LOWPASS = """.subckt lpl_network inp inn bufp bufn outp outn vtune vcm vss
xr1p inp ap vtune vss rtune
xr2p ap bufp vtune vss rtune
xc1p_0 ap outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2p_0 bufp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1n inn an vtune vss rtune
xr2n an bufn vtune vss rtune
xc1n_0 an outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2n_0 bufn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends lpl_network
"""

DIVIDER = """.subckt lpl_network inp inn bufp bufn outp outn vtune vcm vss
xr1p inp bufp vtune vss rtune
xr2p bufp vss vtune vss rtune
xr1n inn bufn vtune vss rtune
xr2n bufn vss vtune vss rtune
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends lpl_network
"""


def circuit(text):
    network = cascade.read_network(text, "lpl_network")
    return cascade.Circuit({"lowpass_low_q": network}, {}, source_ohm=1e-6, load_f=0.0)


def flat_unit(g, c_across, c_end):
    vtune, freq = np.array([0.0, 1.8]), np.array([1e5, 1e8])
    full = np.ones((2, 2))
    return blocks.Unit(vtune, freq, g * full, c_across * full, 0 * full, c_end * full)


def flat_blocks(g, c_across, c_end):
    codes = blocks.Codes(np.linspace(1.0, 1.5, 32), np.linspace(0.74, 0.66, 32), np.zeros(32))
    quiet = blocks.Buffer(synthesis.Buffer(1e9, 1e15, 1e-3, 1e-12, 1e9), np.array([1e5, 1e8]), np.zeros(2, complex))
    return blocks.Blocks(flat_unit(g, c_across, c_end), codes, blocks.Mim(2e-15, 0.0, 0.0),
                         {"lowpass_low_q": quiet}, 27.0, 1.8)


def test_lowpass_section_with_an_ideal_buffer_is_the_textbook_one():
    r = synthesis.UNIT_OHM
    c1, c2 = synthesis.MIM_DENSITY * 400, synthesis.MIM_DENSITY * 100
    solver = cascade.build(circuit(LOWPASS), cascade.Parts())
    freq = np.geomspace(1e5, 1e8, 40)
    s = 2j * np.pi * freq
    textbook = 1 / (s * s * r * r * c1 * c2 + s * c2 * 2 * r + 1)
    assert np.allclose(cascade.response(solver, freq, 1e-6), textbook, rtol=1e-6)


def test_two_units_divide_by_their_pi_models():
    g, c_across, c_end = 250e-6, 100e-15, 30e-15
    parts = flat_blocks(g, c_across, c_end)
    solver = cascade.build(circuit(DIVIDER), cascade.Parts(resistor=parts, parasitics=parts))
    freq = np.array([1e6, 3e6, 1e7])
    y = g + 2j * np.pi * freq * c_across
    expected = y / (2 * y + 2 * 2j * np.pi * freq * c_end)
    assert np.allclose(cascade.response(solver, freq, 1e-6), expected, rtol=1e-6)

    # the ends matter: without them the divider is a half at every frequency
    plain = cascade.build(circuit(DIVIDER), cascade.Parts(resistor=parts))
    assert np.allclose(cascade.response(plain, freq, 1e-6), 0.5, rtol=1e-9)


def test_networks_hold_the_units_of_the_section_table():
    found = cascade.read_circuit()
    for section, network in found.networks.items():
        count = sum(series * parallel for series, parallel in synthesis.UNITS[section].values())
        assert len(network.units) == 2 * count
    assert found.source_ohm == pytest.approx(1000.0)
    assert found.load_f == pytest.approx(2e-12)


def test_a_line_that_is_not_read_fails():
    text = LOWPASS.replace("xc2n_0 bufn vss", "rstray bufn vss 1k\nxc2n_0 bufn vss")
    with pytest.raises(ValueError, match="unread line"):
        cascade.read_network(text, "lpl_network")


UNIT_LOG = "\n".join(f"unit {vt} {f} 2.5E-04 1E-13 5E-07 2.5E-14" for vt in (0, 0.5, 1.0) for f in (1e6, 1e7))


def test_unit_log_is_read_as_a_grid():
    unit = blocks.read_unit(UNIT_LOG.replace("unit 1.0 1000000.0 2.5E-04", "unit 1.0 1000000.0 3.5E-04"))
    assert unit.freq.tolist() == [1e6, 1e7]
    assert unit.resistor == pytest.approx(2.5e-4)
    across, end = unit.at(1.0, 1e6)
    assert across.real == pytest.approx(3.5e-4)
    assert across.imag == pytest.approx(2 * math.pi * 1e6 * 1e-13)
    assert end == pytest.approx(5e-7 + 2j * math.pi * 1e6 * 2.5e-14)
    with pytest.raises(ValueError, match="outside"):
        unit.at(1.2, 1e6)


@pytest.mark.parametrize("log, message", [
    ("", "no unit lines"),
    ("\n".join(UNIT_LOG.splitlines()[:-1]), "do not fill"),
    (UNIT_LOG.replace("2.5E-04", "nan", 1), "not finite"),
    (UNIT_LOG.replace("2.5E-04", "2,5E-04", 1), "not a number"),
    (UNIT_LOG.replace(" 2.5E-14", "", 1), "expected 6"),
])
def test_missing_or_garbled_unit_results_fail(log, message):
    with pytest.raises(ValueError, match=message):
        blocks.read_unit(log)


CODE_LOG = "\n".join(f"code {code} {1.1 + 0.01 * code} {0.74 - 0.0025 * code} -0.01 0.32" for code in range(32))


def test_tuning_results_fail_when_a_code_is_missing_or_repeated():
    assert blocks.read_codes(CODE_LOG).vtune[31] == pytest.approx(1.41)
    with pytest.raises(ValueError, match="no result for codes \\[31\\]"):
        blocks.read_codes("\n".join(CODE_LOG.splitlines()[:-1]))
    with pytest.raises(ValueError, match="given twice"):
        blocks.read_codes(CODE_LOG + "\ncode 3 1.2 0.7 0 0.32")
    with pytest.raises(ValueError, match="not a number"):
        blocks.read_codes(CODE_LOG.replace("code 5 1.15", "code 5 ****"))


def test_mim_area_and_edge_come_apart():
    log = "\n".join(f"mim {side} {2e-15 * side * side + 0.15e-15 * 4 * side:.6e}" for side in (10, 22.58, 40))
    mim = blocks.read_mim(log)
    assert mim.area_f == pytest.approx(2e-15, rel=1e-4)
    assert mim.edge_f == pytest.approx(0.15e-15, rel=1e-3)
    with pytest.raises(ValueError, match="two sizes"):
        blocks.read_mim("mim 10 2e-13")


def test_buffer_noise_needs_every_section():
    with pytest.raises(ValueError, match="no noise for"):
        blocks.read_noise("noise hp 1.2e-08\nnoise lpl 1.2e-08")
    with pytest.raises(ValueError, match="unparsed"):
        blocks.read_noise("noise hp 1.2e-08 extra")


def test_buffer_data_that_is_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.read_buffer(tmp_path / "buffer_hp.data")


def test_a_coarse_sweep_resampled_gives_the_centre_of_a_bandpass():
    f0, q = 3e6, 3.0
    freq = np.geomspace(0.7e6, 12e6, 75)
    s = 2j * np.pi * freq
    w = 2 * np.pi * f0
    gain = 20 * np.log10(np.abs(s * w / q / (s * s + s * w / q + w * w)))
    fine = measure.bandpass(*measure.resampled(freq, gain))
    # a second-order bandpass has its edges' geometric mean at f0
    assert fine["fc_mhz"] == pytest.approx(3.0, rel=2e-4)
    assert fine["bw_mhz"] == pytest.approx(1.0, rel=5e-3)
    with pytest.raises(ValueError):
        measure.resampled(freq[::-1], gain[::-1])
    with pytest.raises(ValueError):
        measure.resampled(freq[:3], gain[:3])
