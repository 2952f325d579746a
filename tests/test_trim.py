import re

import numpy as np
import pytest

from cuarta import trim
from cuarta.ngspice import NgspiceError
from cuarta.trim import (Point, Run, Slot, alter_commands, choose_codes, dead_point, execute, held_run, main,
                         measure_run, pwl, report, search, sweep_run, trim_figures, worst_tc_ppm, write_deck)

NOMINAL = {"1u": 1e-6, "4u": 4e-6}
FIGURES = {"iref_tc_1u_ppm", "iref_tc_4u_ppm", "iref_err_pct", "iref_untrimmed_pct", "step_max_pct"}


def law(range_name, code, scale):
    """Ideal trim law, (56 + code) / 72 of an untrimmed current scale times nominal."""
    return NOMINAL[range_name] * scale * (56 + code) / 72


def make_sweep(scales):
    return [Point(name, code, 27.0, 1.8, law(name, code, scales[name]), 1.0) for name in NOMINAL for code in range(32)]


def make_held(codes, scales, drift, vref=1.0):
    """Held points, with drift(range, temperature, supply) as the fractional change from 27 C and 1.8 V."""
    return [Point(name, codes[name], temperature, supply,
                  law(name, codes[name], scales[name]) * (1 + drift(name, temperature, supply)), vref)
            for name in NOMINAL for temperature in trim.TEMPERATURES for supply in trim.SUPPLIES]


def figures_of(lines):
    values = {}
    for line in lines:
        if match := re.fullmatch(r"(\w+) = (\S+)", line):
            values[match[1]] = float(match[2])
    return values


def flat(name, temperature, supply):
    return 0.0


# code choice

def test_known_best_codes():
    # 72 / 1.1 = 65.45 lies nearest 65 (code 9), 72 / 0.9 = 80 is code 24 exactly
    assert choose_codes(make_sweep({"1u": 1.1, "4u": 0.9})) == {"1u": 9, "4u": 24}
    assert choose_codes(make_sweep({"1u": 0.9, "4u": 1.1})) == {"1u": 24, "4u": 9}


def test_sweep_with_a_missing_or_repeated_code_raises():
    sweep = make_sweep({"1u": 1.0, "4u": 1.0})
    with pytest.raises(ValueError, match="each code"):
        choose_codes(sweep[1:])
    with pytest.raises(ValueError, match="each code"):
        choose_codes([*sweep, sweep[3]])


# figures

def test_figures_of_an_ideal_macro():
    scales = {"1u": 1.1, "4u": 0.9}
    sweep = make_sweep(scales)
    held = make_held({"1u": 9, "4u": 24}, scales, flat)
    figures = trim_figures(sweep, held)
    assert set(figures) == FIGURES
    assert figures["iref_tc_1u_ppm"] == 0.0
    assert figures["iref_tc_4u_ppm"] == 0.0
    assert figures["iref_err_pct"] == pytest.approx(100 * (1 - 1.1 * 65 / 72))
    assert figures["iref_untrimmed_pct"] == pytest.approx(100 * (1.1 * 72 / 72 - 1))
    assert figures["step_max_pct"] == pytest.approx(100 / 56)


@pytest.mark.parametrize("worst_supply", [1.62, 1.95])
def test_tc_takes_the_worst_supply(worst_supply):
    def drift(name, temperature, supply):
        slope = 200e-6 if supply == worst_supply else 50e-6
        return slope * (temperature - 27) * (2 if name == "4u" else 1)

    scales = {"1u": 1.0, "4u": 1.0}
    figures = trim_figures(make_sweep(scales), make_held({"1u": 16, "4u": 16}, scales, drift))
    high, low = 1 + 200e-6 * 43, 1 - 200e-6 * 27
    expected = (high - low) / ((high + 1 + low) / 3 * 70) * 1e6
    assert figures["iref_tc_1u_ppm"] == pytest.approx(expected, rel=1e-9)
    assert figures["iref_tc_1u_ppm"] == pytest.approx(200, rel=0.01)
    assert figures["iref_tc_4u_ppm"] == pytest.approx(400, rel=0.01)


def test_worst_tc_in_both_orders():
    temperatures = [0, 27, 70, 0, 27, 70]
    steep = [0.99, 1.0, 1.02]
    gentle = [0.999, 1.0, 1.002]
    first = worst_tc_ppm(temperatures, [1.62] * 3 + [1.95] * 3, steep + gentle)
    second = worst_tc_ppm(temperatures, [1.62] * 3 + [1.95] * 3, gentle + steep)
    assert first == second == pytest.approx(0.03 / (3.01 / 3 * 70) * 1e6)


def test_worst_tc_mismatched_lengths_raise():
    with pytest.raises(ValueError):
        worst_tc_ppm([0, 27, 70], [1.8, 1.8], [1.0, 1.0, 1.0])


@pytest.mark.parametrize("worst_range", ["1u", "4u"])
def test_error_takes_the_worst_range(worst_range):
    def drift(name, temperature, supply):
        if (temperature, supply) == (70.0, 1.95):
            return -0.03 if name == worst_range else 0.01
        return 0.0

    scales = {"1u": 1.0, "4u": 1.0}
    sweep = make_sweep(scales)
    assert choose_codes(sweep) == {"1u": 16, "4u": 16}
    figures = trim_figures(sweep, make_held({"1u": 16, "4u": 16}, scales, drift))
    assert figures["iref_err_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("scales, expected", [({"1u": 1.06, "4u": 0.97}, 6.0), ({"1u": 0.97, "4u": 1.06}, 6.0),
                                              ({"1u": 0.95, "4u": 1.02}, 5.0)])
def test_untrimmed_takes_the_worst_range(scales, expected):
    sweep = make_sweep(scales)
    figures = trim_figures(sweep, make_held(choose_codes(sweep), scales, flat))
    assert figures["iref_untrimmed_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("broken", ["1u", "4u"])
def test_step_takes_the_worst_range(broken):
    scales = {"1u": 1.0, "4u": 1.0}
    sweep = [Point(point.range_name, point.code, 27.0, 1.8,
                   point.iref * (1.03 if point.range_name == broken and point.code >= 20 else 1.0), 1.0)
             for point in make_sweep(scales)]
    figures = trim_figures(sweep, make_held(choose_codes(sweep), scales, flat))
    assert figures["step_max_pct"] == pytest.approx(100 * (76 * 1.03 / 75 - 1))


def test_held_points_must_cover_every_corner_and_hold_the_code():
    scales = {"1u": 1.0, "4u": 1.0}
    sweep = make_sweep(scales)
    held = make_held({"1u": 16, "4u": 16}, scales, flat)
    with pytest.raises(ValueError, match="held point"):
        trim_figures(sweep, held[1:])
    with pytest.raises(ValueError, match="code other"):
        trim_figures(sweep, make_held({"1u": 16, "4u": 17}, scales, flat))


# working state and report

def test_report_prints_figures_and_points():
    scales = {"1u": 1.1, "4u": 0.9}
    sweep = make_sweep(scales)
    lines = report(sweep, make_held({"1u": 9, "4u": 24}, scales, flat))
    assert set(figures_of(lines)) == FIGURES
    assert "code_1u: 9" in lines and "code_4u: 24" in lines
    assert sum(line.startswith("point: ") for line in lines) == 64 + 18
    assert not any("not in working state" in line for line in lines)


@pytest.mark.parametrize("field, value", [("vref", 0.79), ("vref", 1.21), ("iref", 0.49e-6), ("iref", 2.01e-6),
                                          ("iref", -1e-6)])
def test_dead_point_suppresses_all_figures(field, value):
    scales = {"1u": 1.0, "4u": 1.0}
    sweep = make_sweep(scales)
    held = make_held({"1u": 16, "4u": 16}, scales, flat)
    index = next(i for i, point in enumerate(held) if (point.range_name, point.temperature, point.supply) == ("1u", 70.0, 1.62))
    held[index] = Point(**{**held[index].__dict__, field: value})
    lines = report(sweep, held)
    assert figures_of(lines) == {}
    assert not any(line.startswith("code_") for line in lines)
    assert lines[-1] == "trim: not in working state at range 1u code 16 temp 70 vdd 1.62"


def test_dead_sweep_point_suppresses_all_figures():
    sweep = make_sweep({"1u": 1.0, "4u": 1.0})
    sweep[40] = Point("4u", 8, 27.0, 1.8, 4e-6, 0.1)
    lines = report(sweep, [])
    assert figures_of(lines) == {}
    assert lines[-1] == "trim: not in working state at range 4u code 8 temp 27 vdd 1.8"


def test_working_edges_are_inside():
    assert dead_point([Point("4u", 0, 27.0, 1.8, 2e-6, 0.8), Point("4u", 0, 27.0, 1.8, 8e-6, 1.2)]) is None


@pytest.mark.parametrize("field, value", [("iref", float("nan")), ("vref", float("inf")), ("iref", "1e-6"),
                                          ("code", 32), ("range_name", "2u")])
def test_garbled_value_raises(field, value):
    scales = {"1u": 1.0, "4u": 1.0}
    sweep = make_sweep(scales)
    held = make_held({"1u": 16, "4u": 16}, scales, flat)
    held[5] = Point(**{**held[5].__dict__, field: value})
    with pytest.raises(ValueError):
        report(sweep, held)


# deck and session flow

def test_deck_includes_in_order(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    deck = write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "repo").read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:5] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"',
                          f'.include "{tmp_path / "repo/cells/cuarta.spice"}"',
                          f'.include "{tmp_path / "repo/benches/fixture.spice"}"']
    assert lines[5] == "Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta"
    assert lines[6:] == [".end"]


def test_deck_brings_the_kit_buffer_when_the_netlist_lacks_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    (tmp_path / "cells.spice").write_text(".subckt cuarta_core VDD\n.ends\n")
    lines = write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "repo").read_text().splitlines()
    assert lines[3] == f'.include "{tmp_path / "kit" / trim.STANDARD_CELLS}"'


# runs and their slots

def test_sweep_run_holds_each_code_once_after_wake():
    run = sweep_run("4u")
    assert [slot.code for slot in run.slots] == list(range(32))
    assert run.slots[0].start == 0 and run.slots[1].start == pytest.approx(trim.WAKE + trim.SWEEP_SLOT)
    assert all(after.start == before.stop for before, after in zip(run.slots, run.slots[1:]))
    assert {slot.range_name for slot in run.slots} == {"4u"} and {slot.supply for slot in run.slots} == {1.8}


def test_held_run_covers_every_supply_and_range_waking_at_each_supply():
    run = held_run(70.0, {"1u": 9, "4u": 24})
    assert run.temperature == 70.0 and run.slots[0].supply == 1.8
    assert {(slot.supply, slot.range_name, slot.code) for slot in run.slots} == {
        (supply, name, {"1u": 9, "4u": 24}[name]) for supply in trim.SUPPLIES for name in NOMINAL}
    assert all(after.start == before.stop for before, after in zip(run.slots, run.slots[1:]))
    waking = [slot for slot in run.slots if slot.wake]
    assert [slot.supply for slot in waking] == list(trim.HELD_SUPPLY_ORDER)
    assert all(slot.stop - slot.start == pytest.approx(trim.WAKE + trim.HELD_SLOT) for slot in waking)
    # the supply only ever moves at a slot that wakes
    assert all(after.wake for before, after in zip(run.slots, run.slots[1:]) if after.supply != before.supply)


def pwl_points(text):
    values = [float(word) for word in text.strip("[] ").split()]
    return values[0::2], values[1::2]


def test_pwl_steps_at_slot_starts():
    run = Run(27.0, (Slot("1u", 3, 1.8, 0.0, 10e-6, 1e-6), Slot("1u", 5, 1.62, 10e-6, 20e-6, 1e-6)))
    times, levels = pwl_points(pwl(run, lambda slot: slot.supply, 1e-6))
    assert times == pytest.approx([0, 10e-6, 11e-6, 40e-6])
    assert levels == pytest.approx([1.8, 1.8, 1.62, 1.62])


def test_en_falls_at_each_waking_slot_and_rises_on_its_supply():
    run = Run(27.0, (Slot("1u", 3, 1.8, 0.0, 80e-6, 1e-6, wake=True), Slot("4u", 3, 1.8, 80e-6, 90e-6, 1e-6),
                     Slot("1u", 3, 1.62, 90e-6, 170e-6, 1e-6, wake=True)))
    times, levels = pwl_points(trim.en_pwl(run))
    assert np.all(np.diff(times) > 0)
    at = lambda time: float(np.interp(time, times, levels))
    assert at(1.9e-6) == 0 and at(2.1e-6) == pytest.approx(1.8)
    assert at(85e-6) == pytest.approx(1.8) and at(90.5e-6) == 0 and at(91.9e-6) == 0
    assert at(92.1e-6) == pytest.approx(1.62) and at(169e-6) == pytest.approx(1.62)


def test_en_follows_the_supply_where_no_slot_wakes():
    run = Run(27.0, (Slot("1u", 3, 1.8, 0.0, 10e-6, 1e-6), Slot("1u", 3, 1.95, 10e-6, 20e-6, 1e-6)))
    times, levels = pwl_points(trim.en_pwl(run))
    assert np.all(np.diff(times) > 0)
    assert levels[0] == pytest.approx(1.8) and float(np.interp(15e-6, times, levels)) == pytest.approx(1.95)


def test_alter_commands_set_bits_on_the_present_supply():
    run = Run(27.0, (Slot("1u", 1, 1.8, 0.0, 10e-6, 1e-6), Slot("4u", 2, 1.62, 10e-6, 20e-6, 1e-6)))
    commands = {command.split("[")[0].split("@")[1]: pwl_points(command.split("=", 1)[1]) for command in alter_commands(run)}
    assert commands["vt0"][1] == pytest.approx([1.8, 1.8, 0, 0])
    assert commands["vt1"][1] == pytest.approx([0, 0, 1.62, 1.62])
    assert commands["vrg"][1] == pytest.approx([0, 0, 1.62, 1.62])
    assert commands["vsup"][1] == pytest.approx([1.8, 1.8, 1.62, 1.62])


def test_measure_run_averages_each_window():
    run = Run(27.0, (Slot("1u", 3, 1.8, 0.0, 10e-6, 1e-6), Slot("1u", 4, 1.8, 10e-6, 20e-6, 2e-6)))
    time = np.linspace(0, 20e-6, 2001)
    iref = np.where(time < 10e-6, 1.0e-6, 2.0e-6) + 1e-7 * (time > 17.5e-6)
    vref = np.where(time < 10e-6, 1.0, 1.1)
    first, second = measure_run(run, time, iref, vref)
    assert first.iref == pytest.approx(1.0e-6) and first.vref == pytest.approx(1.0, abs=1e-3)
    assert second.iref == pytest.approx(2.1e-6, rel=1e-3) and second.vref == pytest.approx(1.1)
    assert (second.code, second.supply, second.temperature) == (4, 1.8, 27.0)


def test_measure_run_refuses_a_short_or_garbled_record():
    run = Run(27.0, (Slot("1u", 3, 1.8, 0.0, 10e-6, 1e-6),))
    time = np.linspace(0, 5e-6, 100)
    with pytest.raises(ValueError):
        measure_run(run, time, np.ones(100), np.ones(100))
    time = np.linspace(0, 10e-6, 100)
    with pytest.raises(ValueError):
        measure_run(run, time, np.full(100, np.nan), np.ones(100))


class FakeSession:
    """Answers the trim's commands with waveforms from a current law, as ngspice's wrdata would write them."""

    def __init__(self, scales, vref=1.0, reported_temperature=None):
        self.scales, self.vref, self.reported_temperature = scales, vref, reported_temperature
        self.sources, self.temperature, self.transients, self.stop = {}, None, 0, None

    def level(self, name, time):
        times, levels = pwl_points(self.sources[name])
        return np.interp(time, times, levels)

    def run(self, *commands):
        text = ""
        for command in commands:
            if match := re.fullmatch(r"option temp=(\S+)", command):
                self.temperature = float(match[1])
            elif match := re.fullmatch(r"alter @(\w+)\[pwl\] = (.*)", command):
                self.sources[match[1]] = match[2]
            elif match := re.fullmatch(r"tran \S+ (\S+) .*", command):
                self.transients += 1
                self.stop = float(match[1])
                shown = self.reported_temperature if self.reported_temperature is not None else self.temperature
                text += f"Doing analysis at TEMP = {shown:f} and TNOM = 27.000000\n"
            elif match := re.fullmatch(r"wrdata (\S+) i\(viref\) v\(vref\)", command):
                self.write(match[1])
        return text

    def write(self, path):
        time = np.linspace(0, self.stop, 4001)
        supply = self.level("vsup", time)
        code = sum((self.level(f"vt{index}", time) > supply / 2) * 2 ** index for index in range(5))
        high = self.level("vrg", time) > supply / 2
        scale = np.where(high, self.scales["4u"], self.scales["1u"]) * np.where(high, 4e-6, 1e-6)
        drift = 1 + 100e-6 * (self.temperature - 27) + 0.01 * (supply - 1.8)
        iref = scale * (56 + code) / 72 * drift
        np.savetxt(path, np.column_stack([time, iref, time, np.full_like(time, self.vref)]))


def test_search_sweeps_then_holds(tmp_path):
    session = FakeSession({"1u": 1.1, "4u": 0.9})
    sweep, held = search(session, tmp_path)
    assert session.transients == 2 + 3
    assert [(point.range_name, point.code) for point in sweep] == [(name, code) for name in NOMINAL for code in range(32)]
    assert {(point.range_name, point.code) for point in held} == {("1u", 9), ("4u", 24)}
    figures = trim_figures(sweep, held)
    assert figures["iref_tc_1u_ppm"] == pytest.approx(100, rel=0.01)
    assert figures["iref_err_pct"] == pytest.approx(100 * (1 - 1.1 * 65 / 72 * (1 - 100e-6 * 27 - 0.01 * 0.18)), rel=1e-4)


def test_search_stops_at_a_dead_sweep(tmp_path):
    session = FakeSession({"1u": 1.0, "4u": 1.0}, vref=0.3)
    sweep, held = search(session, tmp_path)
    assert (len(sweep), held, session.transients) == (32, [], 1)
    assert report(sweep, held)[-1] == "trim: not in working state at range 1u code 0 temp 27 vdd 1.8"


def test_temperature_not_taken_raises(tmp_path):
    with pytest.raises(NgspiceError, match="70"):
        execute(FakeSession({"1u": 1.0, "4u": 1.0}, reported_temperature=27.0), tmp_path, held_run(70.0, {"1u": 16, "4u": 16}), 0)


def test_main_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
