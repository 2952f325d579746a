import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cuarta import forced
from cuarta.forced import (STOP, Case, Result, Start, bench_lines, bracket, find_vp, force, main, measure_case,
                           read_netlist, report, start_state, worst)
from cuarta.ngspice import Session

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
FLAT = (CASES / "forced_flat.spice").read_text()
SCHEMATIC = (CASES / "forced_schematic.spice").read_text()
REFERENCE = read_netlist(SCHEMATIC)


def forced_text(text, reference=REFERENCE):
    return force(read_netlist(text), reference).text


def line_of(text, name):
    found = [line for line in text.splitlines() if line.split() and line.split()[0].lower() == name]
    assert len(found) == 1
    return found[0].split()


# finding and forcing

def test_flat_netlist_forces_both_fingers_and_the_bottom_segment():
    forcing = force(read_netlist(FLAT), REFERENCE)
    assert [device.path for device in forcing.fingers] == [("x0",), ("x2",)]
    assert [device.path for device in forcing.string] == [("x8",), ("x9",), ("x10",)]
    text = forcing.text
    assert line_of(text, "x0")[1:5] == ["y", "forced_vn", "d2", "VSS"]
    assert line_of(text, "x2")[1:5] == ["d2", "forced_vn", "y", "VSS"]
    assert line_of(text, "x10")[1:4] == ["net_3_9", "forced_r3", "VSS"]

    # MN1, MN3 and the other segments keep their nets
    for name in ("x1", "x3", "x4", "x8", "x9", "x15"):
        assert line_of(text, name) == line_of(FLAT, name)
    assert line_of(text, "vforced_mn2") == ["vforced_mn2", "forced_vn", "vn", "DC", "{forced_offset}"]

    # three segments, the bottom one repeats 0.6% of its drop
    assert line_of(text, "eforced_r3") == ["eforced_r3", "forced_r3", "vss", "net_3_9", "forced_r3", "0.006"]


def test_schematic_forces_the_holder_of_the_bottom_two_segments():
    forcing = force(read_netlist(SCHEMATIC), REFERENCE)
    assert [device.path for device in forcing.fingers] == [("xmn2",)]
    assert [device.path[0] for device in forcing.string] == ["xr3b1", "xr3b2", "xr3b2"]
    text = forcing.text
    assert line_of(text, "xr3b2")[1:4] == ["b5", "forced_r3", "VSS"]
    assert line_of(text, "xr3a2") == line_of(SCHEMATIC, "xr3a2")
    assert line_of(text, "xmn1") == line_of(SCHEMATIC, "xmn1")

    # the holder has two of three segments, so its source repeats 0.3% of its drop
    assert line_of(text, "eforced_r3")[3:] == ["b5", "forced_r3", "0.003"]


def test_sources_go_inside_the_core():
    text = forced_text(FLAT).splitlines()
    end = next(index for index, line in enumerate(text) if line.lower().startswith(".ends cuarta_core"))
    assert text[end - 1].startswith("eforced_r3") and text[end - 2].startswith("vforced_mn2")


def test_the_project_schematic_against_itself():
    text = (ROOT / "cells/cuarta_core.spice").read_text()
    forcing = force(read_netlist(text), read_netlist(text))
    assert [device.path for device in forcing.fingers] == [("xmn2",)]
    assert len(forcing.string) == 21
    assert forcing.string[-1].path[0] == "xr3b3"
    assert line_of(forcing.text, "eforced_r3")[3:] == ["b6", "forced_r3", "0.042"]


def test_a_renamed_tap_fails():
    with pytest.raises(ValueError, match="no NMOS with its gate on vn and a diffusion on y"):
        forced_text(FLAT.replace(" y ", " yy "))
    with pytest.raises(ValueError, match="0 resistor strings run from y"):
        forced_text(FLAT.replace("X8 y ", "X8 yy "))


@pytest.mark.parametrize("old, new, message", [
    ("X2 d2 vn y", "X2 d2 vp y", "is \\("),
    ("X2 d2 vn y VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=7.5",
     "X2 d2 vn y VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8", "differ in model or length"),
    ("X2 d2 vn y VSS", "X2 d9 vn y VSS", "not fingers of one transistor"),
    ("X10 net_3_9 VSS VSS", "X10 net_3_9 net_7_9 VSS sky130_fd_pr__res_high_po_1p41 l=45.5\nX18 net_7_9 VSS VSS",
     "22 segments|4 segments|R3 is 4"),
    ("Cw0 net_2_9 VSS 1.2e-15", "X18 y VSS VSS sky130_fd_pr__res_high_po_1p41 l=45.5", "2 resistor strings"),
    ("Cw0 net_2_9 VSS 1.2e-15", "X18 net_2_9 g VSS sky130_fd_pr__nfet_01v8 w=1 l=1", "0 resistor strings"),
    ("X9 net_3_9 net_2_9 VSS sky130_fd_pr__res_high_po_1p41 l=45.5",
     "X9 net_3_9 net_2_9 VSS sky130_fd_pr__res_high_po_1p41 l=20", "not all alike"),
    ("Cw0 net_2_9 VSS 1.2e-15", "M1 d2 vn y VSS nmos", "unparsed line"),
    (".ends cuarta_core", "", "has no .ends"),
    (".subckt cuarta_core ", ".subckt cuarta_other ", "no subcircuit cuarta_core"),
    ("Cw1 VDD y 3.4e-16", "Cw1 VDD forced_vn 3.4e-16", "already uses"),
    ("Cw1 VDD y 3.4e-16", "Cw0 VDD y 3.4e-16", "names an element twice"),
])
def test_a_netlist_without_exactly_the_expected_devices_fails(old, new, message):
    assert old in FLAT
    with pytest.raises(ValueError, match=message):
        forced_text(FLAT.replace(old, new, 1))


def test_a_finger_missing_from_the_layout_fails():
    text = "\n".join(line for line in FLAT.splitlines() if not line.startswith("X2 "))
    with pytest.raises(ValueError, match="MN2 is .* in the schematic"):
        forced_text(text)


def test_a_holder_with_other_devices_in_it_fails():
    text = SCHEMATIC.replace("X2 n1 b vss cuarta_core_segment", "X2 n1 b vss cuarta_core_segment\nC1 n1 vss 1f")
    with pytest.raises(ValueError, match="holds R3 together with other devices"):
        forced_text(text, read_netlist(text))


FINGERS = """.subckt cuarta_core_fingers d g s b
XF1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=7.5
XF2 s g d b sky130_fd_pr__nfet_01v8 w=10 l=7.5
.ends

.subckt cuarta_core VDD"""


MN2_LINE = "XMN2 d2 vn y VSS sky130_fd_pr__nfet_01v8 w=20 l=7.5 ad=5.8 as=5.8 pd=40.58 ps=40.58"


def with_fingers(fingers):
    assert MN2_LINE in SCHEMATIC
    return SCHEMATIC.replace(".subckt cuarta_core VDD", fingers).replace(MN2_LINE, "XMN2 d2 vn y VSS cuarta_core_fingers")


def test_fingers_in_a_subcircuit_are_forced_at_its_gate_port():
    forcing = force(read_netlist(with_fingers(FINGERS)), REFERENCE)
    assert [device.path for device in forcing.fingers] == [("xmn2", "xf1"), ("xmn2", "xf2")]
    assert line_of(forcing.text, "xmn2") == ["XMN2", "d2", "forced_vn", "y", "VSS", "cuarta_core_fingers"]


def test_a_holder_of_mn2_with_other_devices_in_it_fails():
    dummy = FINGERS.replace(".ends", "XD b g b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends", 1)
    with pytest.raises(ValueError, match="holds MN2 together with other devices"):
        forced_text(with_fingers(dummy))


@pytest.mark.parametrize("text, message", [
    ("+ l=45.5\n", "nothing to continue"),
    (".ends\n", "outside a subcircuit"),
    (".subckt a p\n.subckt b q\n.ends\n.ends\n", "inside"),
    (".subckt a p\n.ends\n.subckt a p\n.ends\n", "defined twice"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        read_netlist(text)


def test_a_subcircuit_with_parameters_is_not_expanded():
    text = SCHEMATIC.replace(".subckt cuarta_core_pair a b vss", ".subckt cuarta_core_pair a b vss l=45.5")
    with pytest.raises(ValueError, match="takes parameters"):
        forced_text(text)


def test_continuations_after_a_comment_and_inline_comments():
    text = FLAT.replace("X10 net_3_9 VSS VSS sky130_fd_pr__res_high_po_1p41\n",
                        "X10 net_3_9 VSS VSS sky130_fd_pr__res_high_po_1p41 $ bottom\n* a comment\n")
    assert line_of(forced_text(text), "x10") == ["X10", "net_3_9", "forced_r3", "VSS",
                                                  "sky130_fd_pr__res_high_po_1p41", "l=45.5"]


# the forced netlist in ngspice, with ideal stand-ins for the kit's devices

STAND_INS = """
.subckt sky130_fd_pr__res_high_po_1p41 r0 r1 sub l=1
R1 r0 r1 1k
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rgate g b 1e12
.ends
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e
Rbase e c 1e12
.ends
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("text, segments", [(FLAT, 3), (SCHEMATIC, 3)])
def test_forced_string_and_gate_in_ngspice(tmp_path, text, segments):
    deck = tmp_path / "forced.sp"
    deck.write_text("* forced stand-in\n.param forced_offset=0.2m\n" + STAND_INS + forced_text(text) +
                    "Xcore vdd 0 vref vp vpc vpf g gate vn vc vsk cuarta_core\n"
                    "Vvn vn 0 0.5\nVdd vdd 0 1.8\nIy 0 xcore.y 1m\n.end\n")
    with Session(tmp_path, log=tmp_path / "forced.log") as session:
        session.source(deck)
        session.run("op")
        assert session.value("v(xcore.y)") == pytest.approx(segments * 1.0 * 1.002, rel=1e-5)
        assert session.value("v(xcore.forced_vn) - v(vn)") == pytest.approx(0.2e-3, rel=1e-6)
        session.run("alterparam forced_offset=-0.2m", "reset", "op")
        assert session.value("v(xcore.forced_vn) - v(vn)") == pytest.approx(-0.2e-3, rel=1e-6)


def test_bench_holds_the_partial_state_only_in_its_own_deck():
    partial, step = bench_lines(REFERENCE, True), bench_lines(REFERENCE, False)
    assert ".ic v(xdut.vp)={vp_start}" in partial and ".ic" not in step
    assert "XC d gc m s sky130_fd_pr__pfet_01v8_lvt w=8 l=1" in step
    assert step.count("forced_meter_unit\n") == 2 and ".subckt forced_meter_unit d g gc s" in step


def test_bench_without_the_meter_unit_fails():
    with pytest.raises(ValueError, match="cuarta_core_mirror"):
        bench_lines(read_netlist(SCHEMATIC.replace("cuarta_core_mirror", "cuarta_core_other")), True)


# partial states

def exponential(vp):
    """0.3 uA at 1.2 V, a decade each 80 mV."""
    return 0.3e-6 * 10 ** (-(vp - 1.2) / 0.08)


@pytest.mark.parametrize("target", [0.1e-6, 0.6e-6])
def test_vp_of_a_known_current(target):
    vp = find_vp(exponential, target, 0.5, 1.6)
    assert exponential(vp) == pytest.approx(target, rel=forced.CURRENT_TOLERANCE)
    assert vp == pytest.approx(1.2 - 0.08 * math.log10(target / 0.3e-6), abs=2e-3)


def test_vp_outside_the_span_fails():
    with pytest.raises(ValueError, match="does not span"):
        find_vp(exponential, 0.3e-6, 1.25, 1.6)
    with pytest.raises(ValueError, match="does not span"):
        find_vp(exponential, 0.3e-6, 1.6, 0.5)


def test_vp_search_stops_after_its_count():
    def step(vp):
        return 1e-6 if vp < 1.0 else 1e-8

    with pytest.raises(ValueError, match="after 16 steps"):
        find_vp(step, 0.3e-6, 0.5, 1.6)


def test_bracket_takes_the_nearest_known_currents():
    known = {0.5: 10e-6, 1.1: 0.7e-6, 1.15: 0.4e-6, 1.3: 0.02e-6, 1.6: 1e-12}
    assert bracket(known, 0.3e-6, 0.5, 1.6) == (1.15, 1.3)
    assert bracket({}, 0.3e-6, 0.5, 1.6) == (0.5, 1.6)


def test_start_states():
    levels = {0.3e-6: 1.18}
    assert start_state(Case("mn2_weak"), 1.8, levels) is None
    assert start_state(Case("mn2_weak", 0.3e-6), 1.8, levels) == Start(1.18, 1.8, 0.0)
    assert start_state(Case("mn2_weak", 0.3e-6, engaged=True), 1.8, levels) == Start(1.18, 0.0, 1.8)
    with pytest.raises(ValueError, match="no vp level"):
        start_state(Case("mn2_weak", 0.1e-6), 1.8, levels)


def test_cases_cover_both_offsets_and_every_current():
    steps, partials = forced.step_cases(), forced.partial_cases()
    assert {case.offset for case in steps} == {case.offset for case in partials} == {"mn2_strong", "mn2_weak"}
    assert forced.OFFSETS["mn2_strong"] == -forced.OFFSETS["mn2_weak"] == 0.2e-3
    for offset in forced.OFFSETS:
        released = sorted(case.current for case in partials if case.offset == offset and not case.engaged)
        assert released == [0.1e-6, 0.3e-6, 0.5e-6, 0.6e-6]


# measure

def record(vref_of, vp0=1.8, pull0=1.8, meter0=0.0, stop=STOP):
    time = np.linspace(0, stop, 601)
    vp = np.full_like(time, 1.0)
    vp[0] = vp0
    pull = np.zeros_like(time)
    pull[0] = pull0
    meter = np.full_like(time, 1.4e-6)
    meter[0] = meter0
    return time, vref_of(time), np.full_like(time, -19e-6), vp, pull, meter


def test_vref_is_the_mean_of_the_final_window():
    result = measure_case(Case("mn2_weak"), None, 1.8, *record(lambda time: time / STOP))
    assert result.vref == pytest.approx(1 - forced.FINAL_WINDOW / 2 / STOP, rel=1e-9)
    assert result.supply_current == pytest.approx(19e-6)


def test_settled_vref_and_the_start_current():
    start = Start(1.18, 1.8, 0.0)
    result = measure_case(Case("mn2_weak", 0.3e-6), start, 1.8,
                          *record(lambda time: 0.9 * (1 - np.exp(-time / 5e-6)), vp0=1.18, pull0=0.0, meter0=0.3e-6))
    assert result.vref == pytest.approx(0.9, rel=1e-4)
    assert result.current == pytest.approx(0.3e-6)


@pytest.mark.parametrize("vp0, pull0, message", [(1.3, 0.0, "began with vp"), (1.18, 1.8, "began with pull")])
def test_a_partial_state_that_did_not_take_fails(vp0, pull0, message):
    with pytest.raises(ValueError, match=message):
        measure_case(Case("mn2_weak", 0.3e-6), Start(1.18, 1.8, 0.0), 1.8,
                     *record(lambda time: 0.9 + 0 * time, vp0=vp0, pull0=pull0))


def test_an_en_step_that_did_not_begin_at_zero_current_fails():
    with pytest.raises(ValueError, match="not from zero"):
        measure_case(Case("mn2_weak"), None, 1.8, *record(lambda time: 0.9 + 0 * time, meter0=0.5e-6))


def test_short_or_garbled_records_fail():
    with pytest.raises(ValueError, match="does not cover"):
        measure_case(Case("mn2_weak"), None, 1.8, *record(lambda time: 0.9 + 0 * time, stop=STOP / 2))
    time, vref, *rest = record(lambda time: 0.9 + 0 * time)
    vref[300] = np.nan
    with pytest.raises(ValueError, match="nan"):
        measure_case(Case("mn2_weak"), None, 1.8, time, vref, *rest)
    with pytest.raises(ValueError, match="increasing"):
        measure_case(Case("mn2_weak"), None, 1.8, time[::-1], np.full_like(time, 0.9), *rest)


def result(vref):
    return Result(Case("mn2_weak"), vref, 0.0, 0.0, 19e-6)


@pytest.mark.parametrize("values, expected", [
    ((0.9, 0.85), 0.85), ((0.85, 0.9), 0.85),
    ((1.15, 0.9), 1.15), ((0.9, 1.15), 1.15),
    ((0.79, 1.19), 0.79), ((1.19, 0.79), 0.79),
    ((1.21, 0.81), 1.21), ((0.81, 1.21), 1.21),
])
def test_worst_is_the_case_nearest_or_past_an_edge(values, expected):
    assert worst([result(value) for value in values]).vref == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no start case"):
        worst([])


def test_report_prints_every_case_and_one_figure():
    forcing = force(read_netlist(FLAT), REFERENCE)
    results = [result(0.9), result(0.11), result(0.89)]
    lines = report(forcing, {0.3e-6: 1.18}, results)
    figures = [line for line in lines if not line.startswith("point: ")]
    assert figures == ["vref_v = 0.11"]
    assert sum("vref_v 0.11" in line for line in lines) == 1
    assert "point: partial 0.3 uA at vp 1.18 V" in lines
    assert "point: MN2 fingers x0 x2 gate on forced_vn" in lines


# command

def test_main_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main() == 2
    assert "is not set" in capsys.readouterr().err


@pytest.mark.parametrize("netlist", ["missing.spice", "garbled.spice"])
def test_main_with_a_missing_or_garbled_netlist_prints_no_figure(tmp_path, monkeypatch, capsys, netlist):
    (tmp_path / "garbled.spice").write_text(".subckt cuarta_core VDD VSS\nX1 a b\n")
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.chdir(ROOT)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / netlist), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    assert main() == 1
    captured = capsys.readouterr()
    assert "vref_v" not in captured.out and captured.err.startswith("forced: ")


def test_main_with_a_garbled_supply_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "typical")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert main() == 2
    assert "vref_v" not in capsys.readouterr().out


# MN2 as two devices in series, as the core draws it

STACK = ("XMN2A d2 vn n2 VSS sky130_fd_pr__nfet_01v8 w=20 l=7.5 ad=5.8 as=5.8 pd=40.58 ps=40.58\n"
         "XMN2B n2 vn y VSS sky130_fd_pr__nfet_01v8 w=20 l=7.5 ad=5.8 as=5.8 pd=40.58 ps=40.58")


def test_a_series_stack_is_forced_whole():
    text = SCHEMATIC.replace(MN2_LINE, STACK)
    forcing = force(read_netlist(text), read_netlist(text))
    assert [device.path for device in forcing.fingers] == [("xmn2b",), ("xmn2a",)]
    assert line_of(forcing.text, "xmn2a")[1:5] == ["d2", "forced_vn", "n2", "VSS"]
    assert line_of(forcing.text, "xmn2b")[1:5] == ["n2", "forced_vn", "y", "VSS"]
    assert line_of(forcing.text, "xmc2") == line_of(text, "xmc2")


def test_a_joint_that_feeds_another_device_ends_the_stack():
    text = SCHEMATIC.replace(MN2_LINE, STACK + "\nXTAP n2 vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1")
    forcing = force(read_netlist(text), read_netlist(text))
    assert [device.path for device in forcing.fingers] == [("xmn2b",)]
    assert line_of(forcing.text, "xmn2a") == line_of(text, "xmn2a")


def test_a_stack_against_a_single_device_schematic_fails():
    with pytest.raises(ValueError, match="MN2 is .* in the schematic"):
        forced_text(SCHEMATIC.replace(MN2_LINE, STACK))


def test_a_stack_against_one_device_of_its_summed_width_fails():
    halves = STACK.replace("w=20", "w=10")
    with pytest.raises(ValueError, match="MN2 is .* in the schematic"):
        forced_text(SCHEMATIC.replace(MN2_LINE, halves))
