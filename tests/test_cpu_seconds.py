# ======================================================================
# test_cpu_seconds.py  CPU time of the calling ngspice run
# ======================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cpu_seconds as cs  # noqa: E402


def stat(pid, command, parent, user, system):
    # Fields after the command: state, ppid, then 9 others before utime and stime
    return f"{pid} ({command}) S {parent} 1 1 0 -1 4194560 100 0 0 0 {user} {system} 0 0 20 0 1 0"


def table(*rows):
    return {row[0]: stat(*row) for row in rows}.__getitem__


def test_known_answer_through_a_shell():
    read = table((30, "python3", 20, 7, 2), (20, "sh", 10, 0, 0), (10, "ngspice", 1, 1500, 250))
    assert cs.ngspice_seconds(30, read, 100) == pytest.approx(17.5)


def test_ticks_per_second_scale_the_answer():
    read = table((10, "ngspice", 1, 1500, 250))
    assert cs.ngspice_seconds(10, read, 250) == pytest.approx(7.0)


def test_user_and_system_both_count_in_either_order():
    first = table((10, "ngspice", 1, 400, 100))
    second = table((10, "ngspice", 1, 100, 400))
    assert cs.ngspice_seconds(10, first, 100) == cs.ngspice_seconds(10, second, 100) == pytest.approx(5.0)


def test_nearest_ngspice_wins():
    read = table((30, "ngspice", 20, 300, 0), (20, "sh", 10, 0, 0), (10, "ngspice", 1, 9000, 0))
    assert cs.ngspice_seconds(30, read, 100) == pytest.approx(3.0)


def test_command_with_parentheses_and_spaces():
    assert cs.parse_stat(stat(5, "a (b) c", 4, 11, 12)) == ("a (b) c", 4, 11, 12)


def test_no_ngspice_above_fails():
    read = table((30, "python3", 20, 7, 2), (20, "bash", 1, 0, 0))
    with pytest.raises(cs.CpuError):
        cs.ngspice_seconds(30, read, 100)


@pytest.mark.parametrize("text", ["", "12 ngspice S 1", "12 (ngspice) S x 1 1 0 -1 4 1 0 0 0 a b", "12 (ngspice) S 1"])
def test_garbled_status_fails(text):
    with pytest.raises(cs.CpuError):
        cs.parse_stat(text)
