"""Long records of the fitted model: IREF over the whole trim map, and many EN cycles."""

import argparse
import csv
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuarta.measure import checked_record, error_pct, pick_code, settle_time
from cuarta.model import BITS, MODEL_NAME, model_deck
from cuarta.ngspice import NgspiceError, Session
from cuarta.trim import CODES, RANGES, UNTRIMMED_CODE, Point, check_temperature

# trim map
MAP_TEMPERATURES = tuple(10.0 * index for index in range(8))
MAP_SUPPLIES = (1.62, 1.7, 1.8, 1.88, 1.95)
PICK_TEMPERATURE = 27.0
PICK_SUPPLY = 1.8
MAP_VECTORS = ("i(viref)", "v(vref)", "v(vdd)", "v(en)", "v(range)", "v(trim4)", "v(trim3)", "v(trim2)",
               "v(trim1)", "v(trim0)")
SUPPLY_TOLERANCE = 0.01

# duty-cycled runs
DUTY_SUPPLY = 1.8
DUTY_TEMPERATURE = 27.0
DUTY_RANGE = "4u"
DUTY_CODE = 16
PERIODS = {"100us": 100e-6, "1ms": 1e-3, "10ms": 10e-3}
CYCLES = 100
EN_HIGH = 50e-6
EN_EDGE = 20e-9
FIRST_RISE = 10e-6
PIN_DELAY = 1e-6
TRAN_STEP = 100e-9
VREF_BAND, IREF_BAND = 0.01, 0.02
DUTY_VECTORS = ("i(vsup)", "i(vidd)", "v(vref)", "i(viref)", "v(en)", "v(vdd)")

# Each EN rise gets a burst of breakpoints from a dummy source, because ngspice's step control alone
# lets the wake-up steps grow to microseconds and moves the ready times by up to 1.5 us.
GRID_SPACING = 100e-9
GRID_SPAN = 60e-6
MAX_STEP = 100e-9

_CARD_PARAMETER = re.compile(r"^\+\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class InputError(ValueError):
    pass


# inputs

def read_card(path):
    """{parameter: value} of a fitted card, which must define exactly the cuarta_fitted model."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no model card {path}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if not lines or lines[0].lower().split() != [".model", MODEL_NAME, "cuarta"]:
        raise InputError(f"{path} does not begin with '.model {MODEL_NAME} cuarta'")
    parameters = {}
    for line in lines[1:]:
        match = _CARD_PARAMETER.match(line)
        if not match:
            raise InputError(f"{path}: not a '+ name=value' line: {line!r}")
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise InputError(f"{path}: {name} has no number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise InputError(f"{path}: {name} is not finite")
        if name in parameters:
            raise InputError(f"{path}: {name} is given twice")
        parameters[name] = value
    if not parameters:
        raise InputError(f"{path} holds no parameters")
    return parameters


def card_current(parameters, range_name, code):
    """IREF at 27 C and 1.8 V from the card's own trim law."""
    suffix = {"1u": "low", "4u": "high"}[range_name]
    names = [f"iref0_{suffix}", f"base_{suffix}", *(f"bit{index}_{suffix}" for index in range(BITS))]
    if missing := [name for name in names if name not in parameters]:
        raise InputError(f"the card has no {', '.join(missing)}")
    factor = parameters[f"base_{suffix}"] + sum(parameters[f"bit{index}_{suffix}"] * ((code >> index) & 1)
                                                for index in range(BITS))
    return parameters[f"iref0_{suffix}"] * factor


def check_inputs(card, header, osdi):
    for name, path in (("header", header), ("OSDI file", osdi)):
        if not Path(path).is_file():
            raise InputError(f"no {name} {path}")
    return read_card(card)


def write_deck(folder, header, card, name, extra=()):
    try:
        return model_deck(folder, header, card, Path(__file__).resolve().parent.parent, name, extra)
    except FileNotFoundError as error:
        raise InputError(str(error)) from None


def open_session(folder, osdi, deck, name):
    session = Session(folder, log=Path(folder) / f"{name}.log")
    try:
        session.run("set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"osdi {Path(osdi).resolve()}")
        session.source(deck)
    except NgspiceError:
        session.close()
        raise
    return session


def read_table(path, names):
    """A wrdata file written with one scale and vector names, as {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no table {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        header = handle.readline().split()
    if [word.lower() for word in header] != [name.lower() for name in names]:
        raise ValueError(f"{path} has the columns {header}, expected {list(names)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[0] < 1 or data.shape[1] != len(names):
        raise ValueError(f"{path} holds {data.shape}, not {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(names)}


# trim map

def temperature_command(temperatures):
    """One DC sweep of temperature over evenly spaced points."""
    temperatures = [float(value) for value in temperatures]
    if not temperatures:
        raise ValueError("no temperatures to sweep")
    if len(temperatures) == 1:
        return f"dc temp {temperatures[0]:g} {temperatures[0]:g} 1"
    step = temperatures[1] - temperatures[0]
    if step <= 0 or any(abs(later - earlier - step) > 1e-9 for earlier, later in zip(temperatures, temperatures[1:])):
        raise ValueError(f"temperatures {temperatures} are not evenly spaced and rising")
    return f"dc temp {temperatures[0]:g} {temperatures[-1]:g} {step:g}"


def level(value):
    return f"[ 0 {value:.6g} 1 {value:.6g} ]"


def pin_commands(range_name, code, supply, en=None):
    """Supply, RANGE and trim sources held at one setting and EN high unless given, the pins on the present supply."""
    commands = [f"alter @vsup[pwl] = {level(supply)}", f"alter @ven[pwl] = {en or level(supply)}",
                f"alter @vrg[pwl] = {level(supply * RANGES[range_name][0])}"]
    commands += [f"alter @vt{index}[pwl] = {level(supply * ((code >> index) & 1))}" for index in range(BITS)]
    return commands


def check_pins(table, range_name, code, supply):
    """Raise unless every row shows the asked supply, EN high, the range and the code at the macro's pins."""
    vdd = table["v(vdd)"]
    if np.any(np.abs(vdd - supply) > SUPPLY_TOLERANCE * supply):
        raise ValueError(f"VDD reads {vdd.min():.4g} to {vdd.max():.4g} V, not {supply:g} V")
    high = lambda name: table[name] > 0.5 * vdd
    if not np.all(high("v(en)")):
        raise ValueError("EN is not high in every row")
    if np.any(high("v(range)") != bool(RANGES[range_name][0])):
        raise ValueError(f"RANGE does not read range {range_name}")
    found = sum(high(f"v(trim{index})").astype(int) << index for index in range(BITS))
    if np.any(found != code):
        raise ValueError(f"the trim pins read codes {sorted(set(found.tolist()))}, not {code}")


def sweep_points(session, folder, range_name, code, supply, temperatures):
    """IREF and VREF of one setting over temperature, from one DC sweep."""
    path = Path(folder) / "trim_sweep.txt"
    session.run(*pin_commands(range_name, code, supply), temperature_command(temperatures),
                f"wrdata {path} {' '.join(MAP_VECTORS)}", "destroy all")
    table = read_table(path, ("temp-sweep", *MAP_VECTORS))
    if table["temp-sweep"].size != len(temperatures) or np.any(np.abs(table["temp-sweep"] - temperatures) > 1e-6):
        raise ValueError(f"the sweep ran at {table['temp-sweep'].tolist()} C, not {list(temperatures)}")
    check_pins(table, range_name, code, supply)
    return [Point(range_name, code, float(temperature), supply, float(iref), float(vref))
            for temperature, iref, vref in zip(temperatures, table["i(viref)"], table["v(vref)"])]


def run_map(session, folder, ranges=tuple(RANGES), codes=CODES, supplies=MAP_SUPPLIES, temperatures=MAP_TEMPERATURES):
    points = []
    for range_name in ranges:
        for supply in supplies:
            for code in codes:
                points += sweep_points(session, folder, range_name, code, supply, temperatures)
    return points


def run_pick(session, folder, ranges=tuple(RANGES), codes=CODES):
    points = []
    for range_name in ranges:
        for code in codes:
            points += sweep_points(session, folder, range_name, code, PICK_SUPPLY, (PICK_TEMPERATURE,))
    return points


def check_map(points, ranges, codes, temperatures, supplies):
    """Raise unless there is exactly one finite point for every range, code, temperature and supply."""
    wanted = {(name, code, float(temperature), float(supply))
              for name in ranges for code in codes for temperature in temperatures for supply in supplies}
    found = Counter((point.range_name, point.code, point.temperature, point.supply) for point in points)
    if repeated := [key for key, count in found.items() if count > 1]:
        raise ValueError(f"{len(repeated)} points appear more than once, first {repeated[0]}")
    if missing := sorted(wanted - set(found)):
        raise ValueError(f"{len(missing)} of {len(wanted)} points are missing, first {missing[0]}")
    if extra := sorted(set(found) - wanted):
        raise ValueError(f"{len(extra)} points lie outside the map, first {extra[0]}")
    for point in points:
        if not (math.isfinite(point.iref) and math.isfinite(point.vref)) or point.iref <= 0:
            raise ValueError(f"IREF {point.iref!r} or VREF {point.vref!r} at {point.label()} can't be judged")


def currents_by_code(points, range_name, temperature, supply):
    chosen = {point.code: point.iref for point in points
              if point.range_name == range_name and point.temperature == temperature and point.supply == supply}
    count = sum(point.range_name == range_name and point.temperature == temperature and point.supply == supply
                for point in points)
    if sorted(chosen) != list(CODES) or count != len(CODES):
        raise ValueError(f"range {range_name} at {temperature:g} C and {supply:g} V needs each code once")
    return [chosen[code] for code in CODES]


def choose_codes(pick_points):
    """{range: code nearest nominal at 27 C and 1.8 V}, the lower code on a tie."""
    return {name: pick_code(currents_by_code(pick_points, name, PICK_TEMPERATURE, PICK_SUPPLY), nominal)
            for name, (_, nominal) in RANGES.items()}


def at_code(points, range_name, code):
    chosen = [point for point in points if point.range_name == range_name and point.code == code]
    if not chosen:
        raise ValueError(f"no points of range {range_name} at code {code}")
    return chosen


def worst_error(points, range_name, code):
    """Largest |IREF - nominal| in % over the map at one code, and the point where it lies."""
    chosen = at_code(points, range_name, code)
    nominal = RANGES[range_name][1]
    errors = [error_pct([point.iref], nominal) for point in chosen]
    index = int(np.argmax(errors))
    return errors[index], chosen[index]


def ratio_span(points, range_name, code):
    """Smallest and largest IREF over the map at one code, as ratios to nominal."""
    ratios = [point.iref / RANGES[range_name][1] for point in at_code(points, range_name, code)]
    return min(ratios), max(ratios)


def largest_step(currents):
    """Largest step between neighbouring codes in % of the lower code's current, and that lower code."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("steps need two or more positive, finite currents")
    steps = np.abs(np.diff(currents)) / currents[:-1] * 100
    code = int(np.argmax(steps))
    return float(steps[code]), code


def worst_step(points, range_name, temperatures, supplies):
    """Largest code step of a range over the map, as (pct, lower code, temperature, supply)."""
    worst = None
    for temperature in temperatures:
        for supply in supplies:
            pct, code = largest_step(currents_by_code(points, range_name, temperature, supply))
            if worst is None or pct > worst[0]:
                worst = (pct, code, temperature, supply)
    if worst is None:
        raise ValueError("no conditions to take steps from")
    return worst


def write_map(path, points):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "code", "temperature_c", "supply_v", "iref_a", "iref_ratio", "vref_v"])
        for point in points:
            writer.writerow([point.range_name, point.code, f"{point.temperature:g}", f"{point.supply:g}",
                             f"{point.iref:.9g}", f"{point.iref / RANGES[point.range_name][1]:.9g}",
                             f"{point.vref:.9g}"])


def map_report(points, pick_points, parameters):
    check_map(points, RANGES, CODES, MAP_TEMPERATURES, MAP_SUPPLIES)
    check_map(pick_points, RANGES, CODES, (PICK_TEMPERATURE,), (PICK_SUPPLY,))
    codes = choose_codes(pick_points)
    lines, figures = [], []
    for name in RANGES:
        code = codes[name]
        pick = {point.code: point.iref for point in pick_points if point.range_name == name}
        expected = card_current(parameters, name, UNTRIMMED_CODE)
        found = pick[UNTRIMMED_CODE]
        lines.append(f"point: range {name} code {UNTRIMMED_CODE} at 27 C and 1.8 V iref_ua {found * 1e6:.6g} "
                     f"card {expected * 1e6:.6g} diff_pct {(found / expected - 1) * 100:.3g}")
        lines.append(f"point: range {name} chosen code {code} iref_ua {pick[code] * 1e6:.6g}")
        error, where = worst_error(points, name, code)
        lines.append(f"point: range {name} worst error at {where.label()} iref_ua {where.iref * 1e6:.6g}")
        step, lower, temperature, supply = worst_step(points, name, MAP_TEMPERATURES, MAP_SUPPLIES)
        lines.append(f"point: range {name} largest step codes {lower} to {lower + 1} temp {temperature:g} vdd {supply:g}")
        code0 = ratio_span(points, name, 0)
        code31 = ratio_span(points, name, CODES[-1])
        figures += [(f"code_{name}", f"{code}"), (f"iref_err_{name}_pct", f"{error:.6g}"),
                    (f"code0_ratio_min_{name}", f"{code0[0]:.6g}"), (f"code0_ratio_max_{name}", f"{code0[1]:.6g}"),
                    (f"code31_ratio_min_{name}", f"{code31[0]:.6g}"), (f"code31_ratio_max_{name}", f"{code31[1]:.6g}"),
                    (f"step_max_{name}_pct", f"{step:.6g}")]
    figures.append(("points", f"{len(points)}"))
    return lines + [f"{name} = {value}" for name, value in figures]


def trim_map(card, header, osdi, folder):
    parameters = check_inputs(card, header, osdi)
    folder = Path(folder).resolve()
    deck = write_deck(folder, header, card, "trim_map")
    session = open_session(folder, osdi, deck, "trim_map")
    with session:
        points = run_map(session, folder)
        pick_points = run_pick(session, folder)
    write_map(Path(folder) / "trim_map.csv", points)
    write_map(Path(folder) / "trim_pick.csv", pick_points)
    return map_report(points, pick_points, parameters)


# duty-cycled runs

def rises(period, cycles, first=FIRST_RISE):
    if period <= EN_HIGH + EN_EDGE or cycles < 1:
        raise ValueError(f"a period of {period:g} s can't hold {EN_HIGH:g} s of EN high, or no cycles")
    return first + period * np.arange(cycles)


def en_pwl(period, cycles, supply):
    points = [(0.0, 0.0)]
    for rise in rises(period, cycles):
        points += [(rise, 0.0), (rise + EN_EDGE, supply), (rise + EN_HIGH, supply), (rise + EN_HIGH + EN_EDGE, 0.0)]
    points.append((FIRST_RISE + period * cycles + period, 0.0))
    return "[ " + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + " ]"


def grid_source(period):
    """A dummy source with a corner every GRID_SPACING for GRID_SPAN after each EN rise."""
    count = int(round(GRID_SPAN / GRID_SPACING))
    corners = [(index * GRID_SPACING, index % 2) for index in range(count + 1)] + [(period, count % 2)]
    values = " ".join(f"{time:.12g} {value}" for time, value in corners)
    return [f"VGRID grid 0 PWL({values}) r=0 td={FIRST_RISE:g}", "RGRID grid 0 1meg"]


def window(time, signal, start, stop):
    """The record between start and stop, with interpolated samples at both ends."""
    time, signal = checked_record(time, signal)
    # a record may end a rounding error short of its stop time
    if time[-1] < stop <= time[-1] + 1e-9 * (stop - start):
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g}..{stop:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[ends[0]], signal[inside], [ends[1]]]))


def average(time, signal, start, stop):
    """Mean of a piecewise linear record over start to stop."""
    time, signal = window(time, signal, start, stop)
    return float(np.sum(np.diff(time) * (signal[1:] + signal[:-1]) / 2) / (time[-1] - time[0]))


def high_fraction(time, signal, threshold, start, stop):
    """Fraction of start to stop that a piecewise linear record spends above threshold."""
    time, signal = window(time, signal, start, stop)
    above = signal - threshold
    widths = np.diff(time)
    first, second = above[:-1], above[1:]
    both = (first > 0) & (second > 0)
    crossing = (first > 0) != (second > 0)
    # part of each crossing segment above threshold
    part = np.zeros_like(widths)
    part[crossing] = np.where(first[crossing] > 0, first[crossing], second[crossing]) / np.abs(
        first[crossing] - second[crossing])
    return float((np.sum(widths[both]) + np.sum(widths[crossing] * part[crossing])) / (time[-1] - time[0]))


def edges(time, signal, threshold):
    """Times of the rising and falling crossings of threshold, interpolated between samples."""
    time, signal = checked_record(time, signal)
    above = signal > threshold
    found = {True: [], False: []}
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        found[bool(above[index + 1])].append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return np.array(found[True]), np.array(found[False])


def check_en(time, en, supply, scheduled):
    """Raise unless the EN pin rises once shortly after each scheduled rise and falls EN_HIGH later."""
    up, down = edges(time, en, 0.5 * supply)
    if up.size != scheduled.size or down.size != scheduled.size:
        raise ValueError(f"EN rose {up.size} and fell {down.size} times, expected {scheduled.size} cycles")
    late = up - scheduled
    if np.any(late < 0) or np.any(late > PIN_DELAY):
        raise ValueError(f"EN at the pin rose {late.min():g} to {late.max():g} s after its source")
    if np.any(np.abs(down - up - EN_HIGH) > PIN_DELAY):
        raise ValueError("EN at the pin was not high for one EN_HIGH in every cycle")


def check_resolution(time, scheduled, span, max_step):
    """Raise if any step in the first span after a rise is longer than max_step."""
    time = np.asarray(time, dtype=float)
    for index, rise in enumerate(scheduled):
        chosen = time[(time >= rise) & (time <= rise + span)]
        if chosen.size < 2 or chosen[0] - rise > max_step or rise + span - chosen[-1] > max_step:
            raise ValueError(f"cycle {index} has no samples across {span:g} s after its rise")
        if (longest := np.diff(chosen).max()) > max_step:
            raise ValueError(f"cycle {index} has a step of {longest:g} s after its rise, more than {max_step:g} s")


def ready_times(time, signal, scheduled, high, band):
    """Per cycle, the time from the rise to within band of the value at the end of the high phase."""
    time, signal = checked_record(time, signal)
    found = []
    for rise in scheduled:
        first = max(int(np.searchsorted(time, rise, side="right")) - 1, 0)
        last = int(np.searchsorted(time, rise + high, side="right"))
        found.append(settle_time(time[first:last], signal[first:last], rise, band))
    if not found:
        raise ValueError("no cycles to judge")
    return found


def worst(values):
    """Largest value and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    index = int(np.argmax(values))
    return float(values[index]), index


@dataclass(frozen=True)
class DutyResult:
    label: str
    period: float
    cycles: int
    samples: int
    supply_current: float
    macro_current: float
    duty: float
    t_vref: list
    t_iref: list


def measure_duty(label, period, cycles, table, supply):
    time = table["time"]
    scheduled = rises(period, cycles)
    start, stop = scheduled[0], scheduled[0] + cycles * period
    check_en(time, table["v(en)"], supply, scheduled)
    check_resolution(time, scheduled, EN_HIGH, MAX_STEP)
    supply_current = -average(time, table["i(vsup)"], start, stop)
    if supply_current <= 0:
        raise ValueError(f"the supply source sinks {-supply_current:g} A on average")
    macro_current = average(time, table["i(vidd)"], start, stop)
    duty = high_fraction(time, table["v(en)"], 0.5 * supply, start, stop)
    t_vref = ready_times(time, table["v(vref)"], scheduled, EN_HIGH, VREF_BAND)
    t_iref = ready_times(time, table["i(viref)"], scheduled, EN_HIGH, IREF_BAND)
    return DutyResult(label, period, cycles, time.size, supply_current, macro_current, duty, t_vref, t_iref)


def duty_run(session, folder, label, period, cycles, code):
    stop = FIRST_RISE + cycles * period
    supply = DUTY_SUPPLY
    text = session.run(*pin_commands(DUTY_RANGE, code, supply, en_pwl(period, cycles, supply)),
                       f"option temp={DUTY_TEMPERATURE:g}", f"save {' '.join(DUTY_VECTORS)}",
                       f"tran {TRAN_STEP:g} {stop:.12g} 0 {period / 10:g}")
    check_temperature(text, DUTY_TEMPERATURE)
    path = Path(folder) / f"duty_{label}.txt"
    session.run(f"wrdata {path} {' '.join(DUTY_VECTORS)}", "destroy all")
    table = read_table(path, ("time", *DUTY_VECTORS))
    if table["time"][-1] < stop * (1 - 1e-9):
        raise ValueError(f"the {label} record ends at {table['time'][-1]:g} s, before {stop:g} s")
    return measure_duty(label, period, cycles, table, supply)


def write_cycles(path, results):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["period", "cycle", "rise_s", "t_vref_us", "t_iref_us"])
        for result in results:
            for index, rise in enumerate(rises(result.period, result.cycles)):
                writer.writerow([result.label, index, f"{rise:.9g}", f"{result.t_vref[index] * 1e6:.6g}",
                                 f"{result.t_iref[index] * 1e6:.6g}"])


def duty_report(results):
    lines, figures = [], []
    for result in results:
        t_vref, vref_cycle = worst(result.t_vref)
        t_iref, iref_cycle = worst(result.t_iref)
        lines.append(f"point: period {result.label} cycles {result.cycles} samples {result.samples} "
                     f"macro_ua {result.macro_current * 1e6:.6g}")
        lines.append(f"point: period {result.label} t_vref_us {min(result.t_vref) * 1e6:.5g} to {t_vref * 1e6:.5g} "
                     f"(cycle {vref_cycle}) t_iref_us {min(result.t_iref) * 1e6:.5g} to {t_iref * 1e6:.5g} "
                     f"(cycle {iref_cycle})")
        figures += [(f"idd_avg_{result.label}_ua", result.supply_current * 1e6), (f"duty_{result.label}_pct", result.duty * 100),
                    (f"t_vref_{result.label}_us", t_vref * 1e6), (f"t_iref_{result.label}_us", t_iref * 1e6)]
    return lines + [f"{name} = {value:.6g}" for name, value in figures]


def duty(card, header, osdi, folder, code=DUTY_CODE, cycles=CYCLES, periods=PERIODS):
    check_inputs(card, header, osdi)
    folder = Path(folder).resolve()
    if code not in CODES:
        raise InputError(f"code {code} lies outside 0 to {CODES[-1]}")
    results = []
    for label, period in periods.items():
        name = f"duty_{label}"
        deck = write_deck(folder, header, card, name, grid_source(period))
        with open_session(folder, osdi, deck, name) as session:
            results.append(duty_run(session, folder, label, period, cycles, code))
    write_cycles(Path(folder) / "duty_cycles.csv", results)
    return duty_report(results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarta.records")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("trim-map", "duty"):
        command = commands.add_parser(name)
        command.add_argument("--card", required=True, type=Path)
        command.add_argument("--header", required=True, type=Path)
        command.add_argument("--osdi", required=True, type=Path)
        command.add_argument("--out", required=True, type=Path)
        if name == "duty":
            command.add_argument("--code", type=int, default=DUTY_CODE)
            command.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args(argv)

    try:
        if "PDK_ROOT" not in os.environ:
            raise InputError("PDK_ROOT is not set")
        arguments.out.mkdir(parents=True, exist_ok=True)
        if arguments.command == "duty" and arguments.cycles < 1:
            raise InputError(f"--cycles must be 1 or more, got {arguments.cycles}")
        if arguments.command == "trim-map":
            lines = trim_map(arguments.card, arguments.header, arguments.osdi, arguments.out)
        else:
            lines = duty(arguments.card, arguments.header, arguments.osdi, arguments.out, arguments.code,
                         arguments.cycles)
    except InputError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    except (NgspiceError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
