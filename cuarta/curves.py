"""Datasheet curves, read back from the run folders of one sign-off run."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuarta import measure
from cuarta.post import EN_EDGE
from cuarta.trim import CODES, RANGES, SUPPLIES, TEMPERATURES, TRIM_SUPPLY, TRIM_TEMPERATURE, Point

CORNERS = ("tt", "ss", "ff")
PSRR_SUPPLY = 1.62
WAKE_BANDS = {"vref": 0.01, "iref": 0.02}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VTC_POINT = re.compile(rf"point: ({_NUMBER}) C vref ({_NUMBER}) V")
_TRIM_POINT = re.compile(rf"point: range (\S+) code (\d+) temp ({_NUMBER}) vdd ({_NUMBER}) "
                         rf"iref_ua ({_NUMBER}) ratio ({_NUMBER}) vref_v ({_NUMBER})")
_CODE = re.compile(r"code_(\S+): (\d+)")
_VALUE = re.compile(r"\w+ = \S+")


def _file(path):
    if not Path(path).is_file():
        raise ValueError(f"no file {path}")
    return Path(path)


def _lines(text):
    return [line.strip() for line in text.splitlines() if line.strip()]


def _per_corner(folder, bench, name, parse):
    found = {}
    for corner in CORNERS:
        path = _file(Path(folder, bench, corner, name))
        try:
            found[corner] = parse(path.read_text(errors="replace"))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    return found


# VREF against temperature

def vtc_points(text):
    """Temperatures and VREF of a vtc post log, sorted by temperature."""
    found = {}
    for line in _lines(text):
        if line.startswith("point"):
            match = _VTC_POINT.fullmatch(line)
            if not match:
                raise ValueError(f"unreadable point line {line!r}")
            temperature, vref = float(match[1]), float(match[2])
            if temperature in found:
                raise ValueError(f"two points at {temperature:g} C")
            found[temperature] = vref
        elif not _VALUE.fullmatch(line):
            raise ValueError(f"unexpected line {line!r}")
    if len(found) < 2:
        raise ValueError(f"{len(found)} point lines, a curve needs two or more")
    temperatures = sorted(found)
    return np.array(temperatures), np.array([found[temperature] for temperature in temperatures])


def vtc(folder):
    return _per_corner(folder, "vtc", "post.log", vtc_points)


# trim sweep and held points

@dataclass(frozen=True)
class TrimCurves:
    codes: dict
    sweep: dict
    held: dict

    def held_curve(self, range_name, supply):
        """Temperatures and IREF of the held points of one range at one supply."""
        points = sorted((point for point in self.held[range_name] if point.supply == supply),
                        key=lambda point: point.temperature)
        if not points:
            raise ValueError(f"no held point of range {range_name} at {supply:g} V")
        return np.array([point.temperature for point in points]), np.array([point.iref for point in points])


def trim_point(line):
    match = _TRIM_POINT.fullmatch(line)
    if not match:
        raise ValueError(f"unreadable point line {line!r}")
    name, code = match[1], int(match[2])
    if name not in RANGES:
        raise ValueError(f"unknown range in {line!r}")
    if code not in CODES:
        raise ValueError(f"code outside 0 to {len(CODES) - 1} in {line!r}")
    iref, ratio = float(match[5]) * 1e-6, float(match[6])
    if iref <= 0 or not math.isclose(ratio, iref / RANGES[name][1], rel_tol=1e-4):
        raise ValueError(f"iref_ua and ratio disagree for range {name} in {line!r}")
    return Point(name, code, float(match[3]), float(match[4]), iref, float(match[7]))


def split_trim(points, codes):
    """The code sweep at 27 C and 1.8 V and the held points at the trimmed codes, by content alone."""
    wanted = sorted((temperature, supply) for temperature in TEMPERATURES for supply in SUPPLIES)
    sweep, held, used = {}, {}, set()
    for name in RANGES:
        if name not in codes:
            raise ValueError(f"no trimmed code for range {name}")
        code = codes[name]
        by_code = {}
        for index, point in enumerate(points):
            if point.range_name == name and (point.temperature, point.supply) == (TRIM_TEMPERATURE, TRIM_SUPPLY):
                by_code.setdefault(point.code, []).append(index)
        if sorted(by_code) != list(CODES):
            raise ValueError(f"the sweep of range {name} needs every code from 0 to {len(CODES) - 1}")

        # The held set may repeat the sweep's point at the trimmed code. The sweep takes the first of
        # the two and the held set the last, and a single one serves both.
        chosen = [by_code[number][0] for number in CODES]
        kept = by_code[code][-1:] + [index for index, point in enumerate(points) if point.range_name == name
                                     and point.code == code and index not in by_code[code]]
        if sorted((points[index].temperature, points[index].supply) for index in kept) != wanted:
            raise ValueError(f"range {name} needs one held point at code {code} at each of "
                             f"{len(TEMPERATURES)} temperatures and {len(SUPPLIES)} supplies")
        sweep[name] = np.array([points[index].iref for index in chosen])
        held[name] = tuple(points[index] for index in kept)
        used.update(chosen, kept)

    stray = [point for index, point in enumerate(points) if index not in used]
    if stray:
        raise ValueError(f"{stray[0]} belongs neither to the sweep nor to the held points")
    return TrimCurves(dict(codes), sweep, held)


def trim_log(text):
    """The sweep and held points of a trim bench's log, with its trimmed codes."""
    points, codes = [], {}
    for line in _lines(text):
        if line.startswith("point"):
            points.append(trim_point(line))
        elif match := _CODE.fullmatch(line):
            name, code = match[1], int(match[2])
            if name not in RANGES or code not in CODES or name in codes:
                raise ValueError(f"bad or repeated code line {line!r}")
            codes[name] = code
        elif not _VALUE.fullmatch(line):
            raise ValueError(f"unexpected line {line!r}")
    if not points:
        raise ValueError("no point lines")
    return split_trim(points, codes)


def trim(folder):
    return _per_corner(folder, "trim", "command.log", trim_log)


# wake-up from EN

@dataclass(frozen=True)
class Wake:
    time: np.ndarray
    vref: np.ndarray
    iref: np.ndarray

    def settle(self, output):
        """Time from EN into the output's band around its final value."""
        return measure.settle_time(self.time, getattr(self, output), EN_EDGE, WAKE_BANDS[output])

    def normalised(self, output):
        """Time after EN and the output over its final value."""
        signal = getattr(self, output)
        return self.time - EN_EDGE, signal / final_value(self.time, signal)


def final_value(time, signal):
    """The settling time's final value after EN."""
    final = measure.final_value(time, signal, EN_EDGE)
    if final == 0:
        raise ValueError("the final value is zero")
    return final


def wake_record(path):
    """VREF and IREF of one wrdata file, with IREF turned positive."""
    try:
        data = np.loadtxt(_file(path), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 4:
        raise ValueError(f"{path} has {data.shape[1]} columns, not time, VREF, time, IREF")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{path} has two different time columns")
    time, vref = measure.checked_record(data[:, 0], data[:, 1])
    _, iref = measure.checked_record(data[:, 2], data[:, 3])
    if not time[0] <= EN_EDGE < time[-1]:
        raise ValueError(f"{path} does not span EN at {EN_EDGE * 1e6:g} us")

    # ngspice's sign for i(viref) follows the source's orientation in the deck
    return Wake(time, vref, iref * math.copysign(1.0, final_value(time, iref)))


def wake(folder):
    """Every corner and supply, {(corner, supply): {range: Wake}}."""
    cases = {}
    for corner in CORNERS:
        for supply in SUPPLIES:
            case = Path(folder, "wake", f"{corner}_vdd_{supply:g}")
            cases[corner, supply] = {name: wake_record(case / f"wake_{index}") for name, (index, _) in RANGES.items()}
    return cases


def settle_times(cases, output):
    """{(corner, supply, range): seconds from EN into the output's band}."""
    return {(*key, name): record.settle(output) for key, ranges in cases.items() for name, record in ranges.items()}


def slowest(times):
    """Key of the longest time, the first one on a tie."""
    if not times:
        raise ValueError("no settling times to compare")
    return max(times, key=times.get)


# PSRR from the run's values

def psrr(path):
    """PSRR at 1 kHz per corner, in dB, from the run's values table."""
    found = {}
    with open(_file(path), newline="") as table:
        reader = csv.DictReader(table)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise ValueError(f"{path} lacks the row, where, value and unit columns")
        for row in reader:
            if None in row.values() or None in row:
                raise ValueError(f"{path} has a row of the wrong length: {row}")
            if row["row"] != "psrr_1k" or "sample" in row["where"]:
                continue
            words = row["where"].split()
            supplies = [float(word[4:]) for word in words[1:] if re.fullmatch(rf"vdd={_NUMBER}", word)]
            if len(words) != 2 or words[0] not in CORNERS or supplies != [PSRR_SUPPLY]:
                raise ValueError(f"psrr_1k at {row['where']!r} is not a corner at {PSRR_SUPPLY:g} V")
            if row["unit"] != "dB":
                raise ValueError(f"psrr_1k at {row['where']!r} is in {row['unit']!r}, not dB")
            try:
                value = float(row["value"])
            except ValueError:
                raise ValueError(f"psrr_1k at {row['where']!r} has no number: {row['value']!r}") from None
            if not math.isfinite(value) or words[0] in found:
                raise ValueError(f"psrr_1k at {row['where']!r} is not finite or repeats its corner")
            found[words[0]] = value
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"{path} has no psrr_1k at {', '.join(missing)}")
    return found

