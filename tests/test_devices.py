import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

ALLOWED = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1|res_high_po(_\d+p\d+)?)")
# primitive semiconductors name their model in a fixed place
PRIMITIVE_MODEL = {"M": 5, "Q": 4, "D": 3, "J": 4}


def statements(path):
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def instances(path):
    """(line, instance, model) of every device and subcircuit call, and the subcircuits defined."""
    found, defined, open_subckt = [], set(), None
    for number, line in statements(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if open_subckt or len(tokens) < 2:
                raise ValueError(f"{path}:{number}: subcircuit inside {open_subckt} or without a name")
            open_subckt = tokens[1].lower()
            defined.add(open_subckt)
        elif keyword == ".ends":
            open_subckt = None
        elif keyword.startswith("x"):
            positional = tokens[: next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))]
            if len(positional) < 3:
                raise ValueError(f"{path}:{number}: {tokens[0]} has no nodes or no model")
            found.append((number, tokens[0], positional[-1].lower()))
        elif keyword[0].upper() in PRIMITIVE_MODEL:
            place = PRIMITIVE_MODEL[keyword[0].upper()]
            if len(tokens) <= place:
                raise ValueError(f"{path}:{number}: {tokens[0]} has no model")
            found.append((number, tokens[0], tokens[place].lower()))
    if open_subckt:
        raise ValueError(f"{path}: subcircuit {open_subckt} has no .ends")
    if not found:
        raise ValueError(f"{path}: no devices")
    return found, defined


def foreign_devices(paths):
    parsed = {path: instances(path) for path in paths}
    project = set().union(*(defined for _, defined in parsed.values()))
    return [f"{path}:{number}: {name} is {model}"
            for path, (found, _) in parsed.items() for number, name, model in found
            if model not in project and not ALLOWED.fullmatch(model)]


def filter_netlists():
    leaves = re.search(r"^LEAVES\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    paths = [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in leaves]
    paths += sorted((ROOT / "spice").glob("*.spice"))
    if (ROOT / "build" / "layout" / "lowpass_high_q.gds").exists():
        paths.append(ROOT / "build" / "layout" / "lowpass_high_q.spice")
    return paths


def test_filter_uses_only_the_four_devices():
    paths = filter_netlists()
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, "netlists missing, run make netlists: " + ", ".join(missing)
    assert foreign_devices(paths) == []


def test_lvt_device_is_flagged():
    assert foreign_devices([CASES / "devices_lvt.spice"]) == [
        f"{CASES / 'devices_lvt.spice'}:5: XM2 is sky130_fd_pr__pfet_01v8_lvt"]


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        foreign_devices([CASES / "devices_garbled.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        foreign_devices([tmp_path / "absent.spice"])
