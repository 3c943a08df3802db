"""Harmonics of one bootstrapped rtune unit at the highpass output swing, at the corner and at the vtune of the filter trimmed at 27 C."""

import importlib.util
import math
import os
import re
from types import SimpleNamespace

import filter
from filter import ROOT, figure

spec = importlib.util.spec_from_file_location("rtune_unit", ROOT / "benches" / "blocks" / "rtune_unit.py")
unit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(unit)

OPTIONS = SimpleNamespace(wfet=None, lfet=None, cap=None, feed=None, bottom="bottom")


def cell_text():
    """The rtune subcircuit as signoff netlists it, or the xschem netlist in a plain run."""
    source = os.environ.get("SIGNOFF_NETLIST")
    text = open(source).read() if source else unit.CELL.read_text()
    found = re.search(r"^\.subckt rtune .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise RuntimeError("no rtune subcircuit in the netlist")
    return found.group(0)


def main():
    code, _ = filter.trimmed()
    vtune_filter = filter.rest(filter.operating_point("op_code", code), "vtune_rest")
    folder = filter.folder()
    (folder / "rtune_bench.spice").write_text(unit.bench_cell(OPTIONS, cell_text()) + "\n")

    # the corner's models, temperature and supply replace the deck's own
    deck = unit.DECK.read_text().replace("../../build/work-rtune/rtune_bench.spice", str(folder / "rtune_bench.spice"))
    if "SIGNOFF_HEADER" in os.environ:
        deck = re.sub(r"^\.temp .*\n", "", deck, count=1, flags=re.M)
        deck = re.sub(r"^\.param vdd=.*\n", f".param code={code}\n", deck, count=1, flags=re.M)
        deck = re.sub(r"^\.lib .*$", lambda _: f'.include "{os.environ["SIGNOFF_HEADER"]}"', deck, count=1, flags=re.M)
    else:
        deck = re.sub(r"^(\.param vdd=.*)code=\d+", rf"\1code={code}", deck, count=1, flags=re.M)
    # the unit sits at the vtune that the filter's own servo sets, not at the deck's ideal replica
    solve = "meas dc vtune_set when error=0"
    if solve not in deck:
        raise RuntimeError("the unit deck no longer solves vtune where this bench expects")
    deck = deck.replace(solve, f"let vtune_set = {vtune_filter:.6f}")
    log = filter.simulate("rtune_unit", deck)

    vtune = unit.printed(log, "vtune_set")
    follow = unit.printed(log, "follow_mag")
    if vtune is None or follow is None:
        raise RuntimeError("the unit deck printed no balance point or follow ratio")
    tran = unit.read_columns(folder / "rtune_unit_tran.data")
    levels = {}
    for label, column in (("unit", "i(vboot_a)"), ("plain", "i(vplain_a)")):
        first, second, third = unit.harmonics(tran["time"], tran[column])
        levels[label] = (20 * math.log10(abs(second) / abs(first)), 20 * math.log10(abs(third) / abs(first)))

    figure("code", code)
    figure("vtune_v", vtune)
    figure("follow_ratio", follow)
    figure("unit_hd2_dbc", levels["unit"][0])
    figure("unit_hd3_dbc", levels["unit"][1])
    figure("plain_hd3_dbc", levels["plain"][1])


if __name__ == "__main__":
    main()
