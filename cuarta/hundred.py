"""Bad and late wake-ups over the mismatch samples of one wake run (make wake-hundred)."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cuarta import measure
from cuarta.post import number, records, working

RANGES = ("0", "1")
FIGURES = ("t_vref_us", "t_iref_us", "vref_peak_ratio")
WAKE_FIGURES = ("t_vref_us", "t_iref_us")
LATE_US = (12.0, 20.0)

# the start-up has let go once its pull sits below a tenth of the supply; between the rails counts as holding
HOLD_SHARE = 0.1

# a held start-up stood 5 to 7 robust sigmas out in the core's supply current
SCREEN_SIGMAS = 5.0
_SAMPLE = re.compile(r"_sample_(\d+)$")
_PARAM_VDD = re.compile(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def supply(deck):
    """The supply that the run's deck was given, from its .param vdd lines, which must agree."""
    values = {float(match.group(1)) for match in map(_PARAM_VDD.match, deck.splitlines()) if match}
    if len(values) != 1:
        raise ValueError(f"the deck gives {len(values)} supplies, not one")
    return values.pop()


@dataclass
class Sample:
    number: int
    holding: list = field(default_factory=list)
    dead: list = field(default_factory=list)
    times: dict = field(default_factory=dict)
    core_ua: dict = field(default_factory=dict)


def sample_folders(bench_folder):
    """{sample number: run folder} of one bench's runs at one point; two folders of one sample are an error."""
    found = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        match = _SAMPLE.search(folder.name)
        if not folder.is_dir() or not match:
            continue
        index = int(match.group(1))
        if index in found:
            raise ValueError(f"sample {index} has two run folders, {found[index].name} and {folder.name}")
        found[index] = folder
    return found


def read_sample(index, folder):
    """One sample's state from its deck's records, and its wake-up figures from its post log."""
    folder = Path(folder)
    rows = records((folder / "run.log").read_text(errors="replace"))
    if sorted(row.get("range") for row in rows) != sorted(RANGES):
        raise ValueError(f"{folder} has records of ranges {[row.get('range') for row in rows]}, not {list(RANGES)}")
    level = supply((folder / "run.sp").read_text())
    sample = Sample(index)
    for row in sorted(rows, key=lambda row: row["range"]):
        if number(row, "pull") > HOLD_SHARE * level:
            sample.holding.append(row["range"])
        if not working(row):
            sample.dead.append(row["range"])
        sample.core_ua[row["range"]] = (-number(row, "idd") - number(row, "iref")) * 1e6

    # the post prints its three figures once a range, in the records' order, or none at all for a dead core
    text = (folder / "post.log").read_text(errors="replace")
    figures = measure.read_values(text)
    if sample.dead:
        if figures:
            raise ValueError(f"{folder}: a range is out of its working state, yet the post printed figures")
        return sample
    for name in FIGURES:
        if len(figures.get(name, [])) != len(RANGES):
            raise ValueError(f"{folder}/post.log has {len(figures.get(name, []))} values of {name}, not {len(RANGES)}")
    order = [row["range"] for row in rows]
    for name in WAKE_FIGURES:
        for value, where in zip(figures[name], order):
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{folder}: {name} is {value}")
            sample.times[(where, name)] = value
    return sample


def screen(samples):
    """Samples whose core supply current lies SCREEN_SIGMAS robust sigmas or more from the median, per range."""
    outliers = set()
    for where in RANGES:
        pairs = [(sample.number, sample.core_ua[where]) for sample in samples if where in sample.core_ua]
        if len(pairs) < 5:
            continue
        values = np.array([value for _, value in pairs])
        median = np.median(values)
        sigma = 1.4826 * np.median(np.abs(values - median))
        if sigma <= 0:
            continue
        outliers |= {index for index, value in pairs if abs(value - median) >= SCREEN_SIGMAS * sigma}
    return sorted(outliers)


def count(bench_folder, expected):
    """Report lines and the number of samples that could not be read."""
    folders = sample_folders(bench_folder)
    extra = sorted(set(folders) - set(range(1, expected + 1)))
    if extra:
        raise ValueError(f"samples {extra} lie outside 1 to {expected}")
    samples, unreadable = [], []
    for index in range(1, expected + 1):
        try:
            if index not in folders:
                raise ValueError("no run folder")
            samples.append(read_sample(index, folders[index]))
        except (OSError, ValueError) as error:
            unreadable.append(index)
            print(f"sample {index}: unreadable: {error}", file=sys.stderr)

    holding = [sample.number for sample in samples if sample.holding]
    dead = [sample.number for sample in samples if sample.dead]
    awake = [sample for sample in samples if not sample.holding and not sample.dead]
    late = {limit: [sample.number for sample in awake if max(sample.times.values()) > limit] for limit in LATE_US}
    lines = [f"read {len(samples)} of {expected} samples in {bench_folder}",
             f"unreadable = {len(unreadable)}", f"holding = {len(holding)}", f"not_working = {len(dead)}",
             f"bad = {len(set(holding) | set(dead) | set(unreadable))}"]
    lines += [f"later_than_{limit:g}us = {len(late[limit])}" for limit in LATE_US]
    if awake:
        worst, where = max((value, (sample.number, *key)) for sample in awake for key, value in sample.times.items())
        lines.append(f"worst_wake_us = {worst:.6g}")
        lines.append(f"worst: sample {where[0]}, range {where[1]}, {where[2]}")
    for name, found in (("unreadable", unreadable), ("holding", holding), ("not working", dead),
                        *((f"later than {limit:g} us", late[limit]) for limit in LATE_US),
                        ("supply current outliers", screen(samples))):
        if found:
            lines.append(f"{name}: samples {' '.join(map(str, found))}")
    return lines, len(unreadable)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 -m cuarta.hundred BENCH_FOLDER [SAMPLES]")
    expected = int(argv[2]) if len(argv) == 3 else 100
    if expected < 1:
        sys.exit("the number of samples must be positive")
    lines, unreadable = count(argv[1], expected)
    print("\n".join(lines))
    if unreadable:
        sys.exit(f"{unreadable} samples could not be read")


if __name__ == "__main__":
    main(sys.argv)
