"""Trim bench, one code per range at 27 C and 1.8 V held over supply and temperature."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuarta.measure import checked_record, box_tc_ppm, error_pct, pick_code, step_max_pct
from cuarta.ngspice import NgspiceError, Session

RANGES = {"1u": (0, 1e-6), "4u": (1, 4e-6)}
CODES = range(32)
UNTRIMMED_CODE = 16
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.62, 1.8, 1.95)
VREF_WORKING = (0.8, 1.2)
IREF_WORKING = (0.5, 2.0)

HELD_SUPPLY_ORDER = (1.8, 1.62, 1.95)

# one transient a range for the sweep and one a temperature for the held points
WAKE = 60e-6
SWEEP_SLOT, SWEEP_WINDOW = 4e-6, 1e-6
HELD_SLOT, HELD_WINDOW = 12e-6, 2e-6
EN_RISE = 2e-6
EDGE = 20e-9
GUARD = 100e-9
SUPPLY_EDGE = 1e-6
STEP = 200e-9
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

DUT = "Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta"

_TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


@dataclass(frozen=True)
class Point:
    range_name: str
    code: int
    temperature: float
    supply: float
    iref: float
    vref: float

    def label(self):
        return f"range {self.range_name} code {self.code} temp {self.temperature:g} vdd {self.supply:g}"


def check_readable(points):
    """Raise ValueError on a point whose range, code or values can't be judged."""
    for point in points:
        if point.range_name not in RANGES:
            raise ValueError(f"unknown range {point.range_name!r}")
        if point.code not in CODES:
            raise ValueError(f"code {point.code} outside 0 to {len(CODES) - 1}")
        for name in ("temperature", "supply", "iref", "vref"):
            value = getattr(point, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} at {point.label()} is not a finite number: {value!r}")


def dead_point(points):
    """The first point outside the working state, or None."""
    for point in points:
        nominal = RANGES[point.range_name][1]
        low, high = IREF_WORKING
        if not VREF_WORKING[0] <= point.vref <= VREF_WORKING[1] or not low * nominal <= point.iref <= high * nominal:
            return point
    return None


def sweep_currents(sweep, range_name):
    """Currents by code 0 to 31 for one range, from the 27 C sweep."""
    found = {point.code: point.iref for point in sweep if point.range_name == range_name}
    if sorted(found) != list(CODES) or sum(point.range_name == range_name for point in sweep) != len(CODES):
        raise ValueError(f"the sweep of range {range_name} needs each code 0 to {len(CODES) - 1} once")
    return [found[code] for code in CODES]


def choose_codes(sweep):
    """{range: code nearest nominal at 27 C and 1.8 V}."""
    return {name: pick_code(sweep_currents(sweep, name), nominal) for name, (_, nominal) in RANGES.items()}


def worst_tc_ppm(temperatures, supplies, currents):
    """Box TC over temperature at each supply, the worst of them."""
    if not len(temperatures) == len(supplies) == len(currents):
        raise ValueError(f"{len(temperatures)} temperatures, {len(supplies)} supplies and {len(currents)} currents")
    tcs = []
    for supply in sorted(set(supplies)):
        chosen = [index for index, value in enumerate(supplies) if value == supply]
        tcs.append(box_tc_ppm([temperatures[index] for index in chosen], [currents[index] for index in chosen]))
    if not tcs:
        raise ValueError("no held points to take a TC from")
    return max(tcs)


def held_points(held, range_name, code):
    """The nine held points of one range, checked against the chosen code."""
    chosen = [point for point in held if point.range_name == range_name]
    wanted = {(temperature, supply) for temperature in TEMPERATURES for supply in SUPPLIES}
    if len(chosen) != len(wanted) or {(point.temperature, point.supply) for point in chosen} != wanted:
        raise ValueError(f"range {range_name} needs one held point at each of {len(wanted)} temperatures and supplies")
    if any(point.code != code for point in chosen):
        raise ValueError(f"range {range_name} held a code other than {code}")
    return chosen


def trim_figures(sweep, held):
    """The five figures from the 27 C sweep and the held points."""
    codes = choose_codes(sweep)
    figures = {}
    errors, untrimmed, steps = [], [], []
    for name, (_, nominal) in RANGES.items():
        currents = sweep_currents(sweep, name)
        points = held_points(held, name, codes[name])
        figures[f"iref_tc_{name}_ppm"] = worst_tc_ppm([point.temperature for point in points],
                                                      [point.supply for point in points],
                                                      [point.iref for point in points])
        errors.append(error_pct([point.iref for point in points], nominal))
        untrimmed.append(error_pct([currents[UNTRIMMED_CODE]], nominal))
        steps.append(step_max_pct(currents))
    figures["iref_err_pct"] = max(errors)
    figures["iref_untrimmed_pct"] = max(untrimmed)
    figures["step_max_pct"] = max(steps)
    return figures


def point_line(point):
    return (f"point: {point.label()} iref_ua {point.iref * 1e6:.6g} "
            f"ratio {point.iref / RANGES[point.range_name][1]:.6g} vref_v {point.vref:.6g}")


def report(sweep, held):
    """Point lines, then the chosen codes and figures, or the point where the macro is not working."""
    check_readable([*sweep, *held])
    lines = [point_line(point) for point in [*sweep, *held]]
    if dead := dead_point([*sweep, *held]):
        return [*lines, f"trim: not in working state at {dead.label()}"]
    codes = choose_codes(sweep)
    lines += [f"code_{name}: {code}" for name, code in codes.items()]
    lines += [f"{name} = {value:.6g}" for name, value in trim_figures(sweep, held).items()]
    return lines


def write_deck(folder, header, netlist, root, dut=DUT, name="trim"):
    deck = Path(folder) / f"{name}.sp"
    includes = [Path(header).resolve(), Path(netlist).resolve(), Path(root, "cells/cuarta.spice").resolve(),
                Path(root, "benches/fixture.spice").resolve()]
    if "sky130_fd_sc_hd__buf_1" not in Path(netlist).read_text(errors="replace"):
        includes.insert(2, Path(os.environ["PDK_ROOT"], STANDARD_CELLS))
    deck.write_text(f"* cuarta {name}\n" + "".join(f'.include "{path}"\n' for path in includes) + dut + "\n.end\n")
    return deck


@dataclass(frozen=True)
class Slot:
    """One stretch of a transient with its pins held, measured over its last window.

    A slot that wakes starts with EN low for EN_RISE while the supply moves to its level.
    """

    range_name: str
    code: int
    supply: float
    start: float
    stop: float
    window: float
    wake: bool = False


@dataclass(frozen=True)
class Run:
    temperature: float
    slots: tuple

    @property
    def stop(self):
        return self.slots[-1].stop


def sweep_run(range_name):
    """Every code of one range at 27 C and 1.8 V, code 0 through wake-up, then one code a slot."""
    return Run(TRIM_TEMPERATURE, tuple(Slot(range_name, code, TRIM_SUPPLY, WAKE + code * SWEEP_SLOT if code else 0.0,
                                            WAKE + (code + 1) * SWEEP_SLOT, SWEEP_WINDOW, wake=code == 0)
                                       for code in CODES))


def held_run(temperature, codes):
    """Both ranges at their chosen codes and every supply, at one temperature.

    The macro wakes again at each supply. After a supply step with EN high the core recovers along a
    slow mode (about 6 us at tt), and a slot of HELD_SLOT would read IREF up to 0.5% off its DC value.
    """
    slots, start = [], 0.0
    for supply in HELD_SUPPLY_ORDER:
        for index, name in enumerate(RANGES):
            length = WAKE + HELD_SLOT if index == 0 else HELD_SLOT
            slots.append(Slot(name, codes[name], supply, start, start + length, HELD_WINDOW, wake=index == 0))
            start += length
    return Run(temperature, tuple(slots))


def pwl(run, level, edge):
    """A PWL vector holding each slot's level, with ramps of edge at the slot starts."""
    points = [(0.0, level(run.slots[0]))]
    for before, after in zip(run.slots, run.slots[1:]):
        if level(after) != level(before):
            points += [(after.start, level(before)), (after.start + edge, level(after))]
    points.append((run.stop * 2, level(run.slots[-1])))
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


def en_pwl(run):
    """EN on the present supply, low for EN_RISE from the start of each slot that wakes."""
    points, level = [(0.0, 0.0)], 0.0
    for slot in run.slots:
        if slot.wake:
            if slot.start > 0:
                points += [(slot.start, level), (slot.start + EDGE, 0.0)]
            points += [(slot.start + EN_RISE, 0.0), (slot.start + EN_RISE + EDGE, slot.supply)]
        elif slot.start == 0:
            points = [(0.0, slot.supply)]
        elif slot.supply != level:
            points += [(slot.start, level), (slot.start + SUPPLY_EDGE, slot.supply)]
        level = slot.supply
    points.append((run.stop * 2, level))
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


def bit(slot, index):
    return slot.supply * ((slot.code >> index) & 1)


def alter_commands(run):
    """The fixture's supply, EN and pin sources set to the run's slots. Pins swing rail to rail on the present VDD."""
    commands = [f"alter @vsup[pwl] = {pwl(run, lambda slot: slot.supply, SUPPLY_EDGE)}",
                f"alter @ven[pwl] = {en_pwl(run)}",
                f"alter @vrg[pwl] = {pwl(run, lambda slot: slot.supply * RANGES[slot.range_name][0], EDGE)}"]
    commands += [f"alter @vt{index}[pwl] = {pwl(run, lambda slot, index=index: bit(slot, index), EDGE)}" for index in range(5)]
    return commands


def measure_run(run, time, iref, vref):
    """IREF averaged over each slot's last window and VREF at the window's end, a guard before the next slot."""
    time, iref = checked_record(time, iref)
    _, vref = checked_record(time, vref)
    if time[0] > 0 or time[-1] < run.stop * (1 - 1e-9):
        raise ValueError(f"the record {time[0]:g}..{time[-1]:g} s does not cover the run to {run.stop:g} s")
    points = []
    for slot in run.slots:
        end = slot.stop - GUARD
        grid = np.linspace(end - slot.window, end, 201)
        points.append(Point(slot.range_name, slot.code, run.temperature, slot.supply,
                            float(np.mean(np.interp(grid, time, iref))), float(np.interp(end, time, vref))))
    return points


def check_temperature(text, temperature):
    """Raise unless ngspice's output reports exactly one analysis, at the temperature asked for."""
    simulated = [float(value) for value in _TEMPERATURE_LINE.findall(text)]
    if len(simulated) != 1 or abs(simulated[0] - temperature) > 1e-6:
        raise NgspiceError(f"asked for {temperature} C, ngspice reported {simulated or 'no temperature'}")


def execute(session, folder, run, index, prefix="trim"):
    """One transient of a run in the open session, and its points."""
    first = run.slots[0]
    # reset brings back the header's .temp and drops alter and save, so all of them follow it
    text = session.run(f"alterparam vdd={first.supply}", f"alterparam rng={RANGES[first.range_name][0]}",
                       f"alterparam code={first.code}", "reset", f"option temp={run.temperature}", *alter_commands(run),
                       "save i(viref) v(vref)", f"tran {STEP:g} {run.stop:g} 0 {STEP:g}")
    check_temperature(text, run.temperature)
    path = Path(folder) / f"{prefix}_run{index}.txt"
    session.run(f"wrdata {path} i(viref) v(vref)", "destroy all")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4:
        raise ValueError(f"{path} has {data.shape[1]} columns, not 4")
    return measure_run(run, data[:, 0], data[:, 1], data[:, 3])


def search(session, folder):
    """Sweep every code at 27 C and 1.8 V, then hold the chosen codes. Stops when the sweep finds a dead point."""
    sweep = []
    for index, name in enumerate(RANGES):
        sweep += execute(session, folder, sweep_run(name), index)
        check_readable(sweep)
        if dead_point(sweep):
            return sweep, []
    codes = choose_codes(sweep)
    held = []
    for index, temperature in enumerate(TEMPERATURES):
        held += execute(session, folder, held_run(temperature, codes), len(RANGES) + index)
    return sweep, held


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"trim: {error.args[0]} is not set", file=sys.stderr)
        return 2
    deck = write_deck(folder, header, netlist, Path.cwd())
    try:
        with Session(folder, log=folder / "trim.log") as session:
            session.source(deck)
            sweep, held = search(session, folder)
        lines = report(sweep, held)
    except (NgspiceError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
