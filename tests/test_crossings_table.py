# ======================================================================
# test_crossings_table.py  crossing figures as a row by corner table
# ======================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings_table as ct  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "crossings_config.toml"
VALUES = CASES / "crossings_values.csv"
HEADER = "row,where,value,unit,netlist\n"


def lines_of(text):
    """{(row, at): [cells by corner]} of a printed table."""
    found = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[(cells[0], cells[1])] = cells[4:]
    return found


def render(values_path):
    corners, rows = ct.read_config(CONFIG)
    return lines_of(ct.table(corners, rows, ct.read_values(values_path, corners, rows)))


def test_known_table():
    found = render(VALUES)
    assert found == {("line_spare_low", "fck_mhz=400"): ["6.25", "none"],
                     ("line_spare_low", "fck_mhz=600"): ["1.85", "9.5"],
                     ("pd_offset", ""): ["none", "-3.5"]}


def test_line_order_does_not_move_a_value(tmp_path):
    lines = VALUES.read_text().splitlines(keepends=True)
    swapped = tmp_path / "values.csv"
    swapped.write_text(lines[0] + "".join(reversed(lines[1:])))
    assert render(swapped) == render(VALUES)


def test_limits_and_header():
    corners, rows = ct.read_config(CONFIG)
    text = ct.table(corners, rows, {})
    assert text.splitlines()[0] == "| Row | At | Limit | Unit | ss_1p14V_m40C | ff_1p14V_105C |"
    assert "| line_spare_low | fck_mhz=400 | ≥ 2 | steps | none | none |" in text
    assert "| pd_offset |  | -8 to 8 | ps | none | none |" in text


def test_points_in_row_order():
    assert ct.points({"fck_mhz": [600, 400]}) == ["fck_mhz=600", "fck_mhz=400"]
    assert ct.points({"fck_mhz": 600}) == ["fck_mhz=600"]
    assert ct.points(None) == [""]


@pytest.mark.parametrize("body", [
    "line_spare_low,tt_1p20V_27C fck_mhz=600,1.0,steps,schematic\n",
    "line_spare_low,ss_1p14V_m40C fck_mhz=500,1.0,steps,schematic\n",
    "pd_offset,ss_1p14V_m40C fck_mhz=600,1.0,ps,schematic\n",
    "line_spare_low,ss_1p14V_m40C fck_mhz=600,nan-ish,steps,schematic\n",
    "line_spare_low,ss_1p14V_m40C fck_mhz=600,1.0,steps\n",
    "pd_offset,ss_1p14V_m40C,1.0,ps,schematic\npd_offset,ss_1p14V_m40C,2.0,ps,schematic\n",
])
def test_garbled_line_fails(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(ct.TableError):
        render(path)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "no_such_file.csv"])
def test_missing_or_foreign_file_fails(name):
    with pytest.raises(ct.TableError):
        render(CASES / name)


def test_config_without_rows_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('kind = "models"\n[[corner]]\nname = "ss_1p14V_m40C"\n')
    with pytest.raises(ct.TableError):
        ct.read_config(path)


def test_main_exits_non_zero_on_a_bad_file(capsys):
    assert ct.main(["crossings_table.py", str(CONFIG), str(CASES / "empty.txt")]) == 1
    assert ct.main(["crossings_table.py", str(CONFIG), str(VALUES)]) == 0
    assert "| pd_offset |" in capsys.readouterr().out
