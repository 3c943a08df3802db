from pathlib import Path

import pytest

from aarband import rest_table, trim

CASE = Path(__file__).resolve().parent / "cases" / "tuning_codes.txt"


def lines():
    return CASE.read_text().splitlines()


def test_reads_every_code_in_order():
    table = rest_table.read(CASE)
    assert len(table) == 32
    assert table[16] == pytest.approx(249.75, abs=0.01)
    assert all(high > low for low, high in zip(table, table[1:]))


def test_order_of_the_lines_does_not_matter(tmp_path):
    path = tmp_path / "reversed.txt"
    path.write_text("\n".join(reversed(lines())) + "\n")
    assert rest_table.read(path) == rest_table.read(CASE)


def test_written_table_is_accepted_by_the_trim(tmp_path):
    path = tmp_path / "ratios.py"
    rest_table.write(rest_table.read(CASE), path)
    namespace = {}
    exec(path.read_text(), namespace)
    table = trim.checked_table(namespace["RATIOS"])
    assert trim.code_for(3.0, table=table) == 16
    assert trim.code_for(3.0 * table[16] / table[2], table=table) == 2


def test_steps_at_low_codes_are_those_of_the_units(tmp_path):
    table = rest_table.read(CASE)
    # the units conduct about 2.5% less at code 2 than the string's ratio says, so code 2 is predicted lower
    assert trim.predicted_mhz(3.0, 2, table=table) < 3.0 * 0.7426


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice", "falling", "empty"])
def test_damaged_logs_fail(tmp_path, damage):
    rows = lines()
    if damage == "missing":
        rows = rows[:20] + rows[21:]
    elif damage == "garbled":
        rows[5] = rows[5].replace(rows[5].split()[2], "abc")
    elif damage == "twice":
        rows.append(rows[3])
    elif damage == "falling":
        first, second = rows[7].split(), rows[8].split()
        first[2], second[2] = second[2], first[2]
        rows[7], rows[8] = " ".join(first), " ".join(second)
    elif damage == "empty":
        rows = []
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        rest_table.read(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rest_table.read(tmp_path / "none.txt")
