"""Figures of the wake benches at their maximum step and at half of it, side by side."""

import math
import re
import sys
from pathlib import Path

from cuarta.measure import read_values

PARAMETER = "wake_step"
LIMIT_PCT = 2.0
CORNERS = ("tt", "ss", "ff")
SUPPLIES = ("1.62", "1.8", "1.95")
FIGURES = {
    "wake": {"t_vref_us": 2, "t_iref_us": 2, "vref_peak_ratio": 2},
    "rewake": {"t_rewake_us": 16},
}

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.I)


def seconds(text):
    """A step written as ngspice reads it, 10n or 2.5e-9, in seconds."""
    match = _NUMBER.match(str(text).strip())
    if not match:
        raise ValueError(f"{text!r} is not a step")
    return float(match[1]) * _SUFFIX.get(match[2].lower(), 1.0)


def deck_step(path):
    """The default of the step parameter on the deck's .param line."""
    found = re.findall(rf"(?im)^\.param\b.*\b{PARAMETER}\s*=\s*(\S+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path} sets {PARAMETER} {len(found)} times, not once")
    return found[0]


def steps(decks):
    """The decks' common step and half of it, in nanoseconds as signoff's --at takes them."""
    values = {seconds(deck_step(deck)) for deck in decks}
    if len(values) != 1:
        raise ValueError(f"the decks {', '.join(map(str, decks))} use different steps")
    step = values.pop()
    return f"{step * 1e9:g}n", f"{step * 1e9 / 2:g}n"


def run_figures(folder, bench):
    """{figure: [values]} of one run's post log, each figure present as often as the bench prints it."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise ValueError(f"no post log in {folder}")
    found = read_values(log.read_text(errors="replace"))
    for name, count in FIGURES[bench].items():
        if len(found.get(name, [])) != count:
            raise ValueError(f"{log} has {len(found.get(name, []))} values of {name}, not {count}")
    return {name: found[name] for name in FIGURES[bench]}


def difference_pct(coarse, fine):
    if coarse == fine:
        return 0.0
    if fine == 0:
        return math.inf
    return abs(coarse - fine) / abs(fine) * 100


def compare(spec, benches, coarse, fine):
    """Table lines and the largest difference in %, over every corner and supply of each bench."""
    lines = [f"{'bench':8} {'corner':6} {'vdd':>5} {'figure':16} {'#':>2} {coarse:>10} {fine:>10} {'diff %':>8}"]
    worst = 0.0
    for bench in benches:
        for corner in CORNERS:
            for supply in SUPPLIES:
                folders = [Path(spec, bench, f"{corner}_vdd_{supply}_{PARAMETER}_{step}") for step in (coarse, fine)]
                first, second = (run_figures(folder, bench) for folder in folders)
                for name in FIGURES[bench]:
                    for index, (a, b) in enumerate(zip(first[name], second[name])):
                        difference = difference_pct(a, b)
                        worst = max(worst, difference)
                        lines.append(f"{bench:8} {corner:6} {supply:>5} {name:16} {index:>2} {a:>10.5g} {b:>10.5g} "
                                     f"{difference:>8.3g}")
    return lines, worst


def main(argv):
    usage = "usage: python3 -m cuarta.stepcheck steps DECK... | compare SPEC STEP HALF BENCH..."
    try:
        if len(argv) >= 3 and argv[1] == "steps":
            print(",".join(steps(argv[2:])))
            return 0
        if len(argv) >= 6 and argv[1] == "compare":
            spec, coarse, fine, benches = argv[2], argv[3], argv[4], argv[5:]
            if unknown := [bench for bench in benches if bench not in FIGURES]:
                raise ValueError(f"no figures known for {', '.join(unknown)}")
            lines, worst = compare(spec, benches, coarse, fine)
        else:
            print(usage, file=sys.stderr)
            return 2
    except ValueError as error:
        print(f"stepcheck: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"largest difference {worst:.3g}% between {PARAMETER} {coarse} and {fine} (must stay below {LIMIT_PCT:g}%)")
    return 0 if worst < LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
