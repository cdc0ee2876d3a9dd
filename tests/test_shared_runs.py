# ======================================================================
# test_shared_runs.py  decks run once for every bench that needs them
# ======================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise as ch  # noqa: E402


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(ch, "SHARED_RUNS", tmp_path / "store")
    return tmp_path


def divider(netlist, top_ohms=1000):
    """A resistor divider from 1 V whose lower resistor sits in an included netlist."""
    return "\n".join(["* divider", f".include \"{netlist}\"", "v1 a 0 1", f"r1 a b {top_ohms}", "x1 b lower",
                      ".control", "op", "print v(b)", ".endc", ".end"]) + "\n"


def netlist(path, name, ohms=3000):
    path.write_text(f"* The cells of bench {name}\n.subckt lower b\nr2 b 0 {ohms}\n.ends\n")
    return path


def voltage(log):
    for line in log.read_text().splitlines():
        if line.strip().startswith("v(b)"):
            return float(line.split("=")[1])
    raise AssertionError(f"no v(b) in {log}")


def test_key_ignores_comment_lines_only(store):
    one = netlist(store / "one.spice", "range")
    two = netlist(store / "two.spice", "model")
    other = netlist(store / "other.spice", "model", ohms=3001)
    assert ch.deck_key(divider(one), "op") == ch.deck_key(divider(two), "op")
    assert ch.deck_key(divider(one), "op") != ch.deck_key(divider(other), "op")
    assert ch.deck_key(divider(one), "op") != ch.deck_key(divider(one, 1001), "op")
    assert ch.deck_key(divider(one), "op") != ch.deck_key(divider(one), "main")


def test_second_bench_takes_the_first_run(store):
    one = netlist(store / "one.spice", "range")
    two = netlist(store / "two.spice", "model")
    first = ch.run(divider(one), store / "range", "op", shared=True)
    assert voltage(first) == pytest.approx(0.75, abs=1e-6)
    assert not (store / "range" / "op.shared").exists()
    # The model's copy of the netlist now reads 2 kohm: the deck differs and runs anew
    netlist(two, "model", ohms=2000)
    again = ch.run(divider(two), store / "model", "op", shared=True)
    assert voltage(again) == pytest.approx(2 / 3, abs=1e-6)
    assert not (store / "model" / "op.shared").exists()
    # A third bench with the first netlist takes the first run's outputs
    three = netlist(store / "three.spice", "loop")
    taken = ch.run(divider(three), store / "loop", "op", shared=True)
    assert voltage(taken) == pytest.approx(0.75, abs=1e-6)
    assert "range" in (store / "loop" / "op.shared").read_text()
    assert ch.shared_line(store / "loop") == "runs shared with another bench: op"
    assert ch.shared_line(store / "range") == "runs shared with another bench: none"
    # A bench that runs the same deck twice takes its own outputs and names no other bench
    ch.run(divider(one), store / "range", "op", shared=True)
    assert ch.shared_line(store / "range") == "runs shared with another bench: none"


def test_failed_deck_is_not_kept(store):
    one = netlist(store / "one.spice", "range")
    broken = divider(one).replace("x1 b lower", "x1 b missing_cell")
    with pytest.raises(ch.SimulationError):
        ch.run(broken, store / "range", "op", shared=True)
    assert (store / "range" / "op.log").is_file()
    with pytest.raises(ch.SimulationError):
        ch.run(broken, store / "model", "op", shared=True)
    assert not (store / "model" / "op.shared").exists()


def test_decks_that_read_other_files_are_refused(store):
    one = netlist(store / "one.spice", "range")
    with pytest.raises(ch.SimulationError, match="relative path"):
        ch.deck_key(divider(Path("one.spice")), "op")
    with pytest.raises(ch.SimulationError, match="another file"):
        ch.deck_key(divider(one) + ".model logic d_cosim simulation=\"x.so\"\n", "op")
    inner = store / "inner.spice"
    inner.write_text(f".include \"{one}\"\n")
    with pytest.raises(ch.SimulationError, match="outside the kit"):
        ch.deck_key(divider(inner), "op")
    with pytest.raises(FileNotFoundError):
        ch.deck_key(divider(store / "missing.spice"), "op")
