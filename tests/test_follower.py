import pytest

from cuarta import follower
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = (ROOT / "cells/cuarta_core.spice").read_text()

DECK = """stab: a deck
.param vdd=1.62
.include cells.spice
XCORE VDD 0 VREF vp vpc g gate vn vc vsk d1l cuarta_core
VPROBE g gate DC 0 AC 0
.control
tran 50n 80u
echo cuarta vref 0.9
.endc
.param vdd=1.62
.end
"""


def test_split_moves_only_the_level_shift_gate():
    split = follower.split_core(CORE)
    before, after = CORE.splitlines(), split.splitlines()
    assert len(after) == len(before) + 2
    changed = [line for line in after if line not in before]
    assert changed[0].split()[:4] == ["XLV", "VDD", "follower_gate", "d1l"]
    assert changed[1:] == ["VFOLLOW d1h follower_gate DC 0 AC 0", "IFOLLOW 0 follower_gate DC 0 AC 0"]
    assert [line for line in before if line not in after] == [next(line for line in before if line.startswith("XLV "))]


def test_split_touches_no_other_subcircuit():
    other = ".subckt cuarta_startup VDD VSS d1h\nXLV VDD d1h x VSS nfet\n.ends\n"
    split = follower.split_core(other + CORE)
    assert split.startswith(other)


def test_split_refuses_an_extracted_core():
    # Magic names devices X0, X1, ... and nets by label or position
    extracted = ".subckt cuarta_core VDD VSS VREF\nX0 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    with pytest.raises(follower.NotSplittable):
        follower.split_core(extracted)


@pytest.mark.parametrize("cells", [
    "XLV VDD d1h d1l VSS nfet\n",
    ".subckt cuarta_core a b\nXLV VDD d1h d1l VSS nfet\nXLV VDD d1h d1l VSS nfet\n.ends\n",
    ".subckt cuarta_core a b\nXLV VDD d1l d1h VSS nfet\n.ends\n",
    ".subckt cuarta_core a b\nXLV VDD d1h d1l VSS nfet\n",
])
def test_split_refuses_a_garbled_core(cells):
    with pytest.raises(ValueError):
        follower.split_core(cells)


def test_deck_holds_en_high_at_its_supply_and_breaks_the_follower():
    deck = follower.follower_deck(DECK)
    assert ".include follower_cells.spice" in deck and ".include cells.spice" not in deck
    assert "tran 50n 80u" not in deck and "VPROBE g gate DC 0 AC 0" in deck
    assert "alter @VEN[pwl] = [ 0 1.62 1 1.62 ]" in deck
    lines = deck.splitlines()
    voltage = [k for k, line in enumerate(lines) if line == "alter v.xcore.vfollow ac = 1"]
    current = [k for k, line in enumerate(lines) if line == "alter i.xcore.ifollow ac = 1"]
    writes = [k for k, line in enumerate(lines) if line.startswith("wrdata ")]
    assert len(voltage) == len(current) == 1 and len(writes) == 2
    assert voltage[0] < writes[0] < current[0] < writes[1]
    assert lines[writes[0]].split()[1] == "follower_tian_v.txt"
    assert lines[-1] == ".end"


@pytest.mark.parametrize("deck", [
    DECK.replace(".include cells.spice\n", ""),
    DECK.replace(".endc\n", ""),
    DECK.replace(".param vdd=1.62\n.end", ".param vdd=1.8\n.end"),
    DECK.replace(".param vdd=1.62\n", ""),
])
def test_deck_refuses_a_garbled_run(deck):
    with pytest.raises(ValueError):
        follower.follower_deck(deck)


def test_simulate_names_a_core_it_cannot_break(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cuarta_core a b\nX0 a b nfet\n.ends\n")
    (tmp_path / "run.sp").write_text(DECK)
    assert "XLV" in follower.simulate(tmp_path)


def test_simulate_fails_without_its_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        follower.simulate(tmp_path)
