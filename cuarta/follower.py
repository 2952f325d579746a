"""The follower loop's break, made in a copy of the stab run's own deck and core, and its two AC runs."""

import os
import re
import subprocess
from pathlib import Path

from cuarta import ngspice

CORE = "cuarta_core"
LEVEL_SHIFT = "XLV"
DRIVING_NODE = "d1h"
GATE_NODE = "follower_gate"
VOLTAGE_PROBE = "VFOLLOW"
CURRENT_PROBE = "IFOLLOW"
FOLDER = "follower"
CELLS = "follower_cells.spice"
DECK = "follower.sp"
LOG = "follower.log"
RUNS = ("follower_tian_v.txt", "follower_tian_i.txt")
SWEEP = "ac dec 20 1 100meg"
MINUTES = 10

# as signoff's start-up file, so that the copy reads the kit's models as the bench did
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

_PARAM_VDD = re.compile(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


class NotSplittable(ValueError):
    """The supplied core has no named level shift to split, as an extracted netlist."""


def split_core(cells):
    """The cells with XLV's gate taken off d1h onto its own node, and the two probes between them.

    Only the core's subcircuit changes: XLV's gate moves to GATE_NODE, a zero-volt source runs from d1h to
    it, and a zero current source feeds it. With both probes at zero the copy is the core.
    """
    lines = cells.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", CORE]]
    if len(starts) != 1:
        raise ValueError(f"the cells hold {len(starts)} subcircuits {CORE}, not one")
    ends = [k for k in range(starts[0] + 1, len(lines)) if lines[k].split()[:1] == [".ends"]]
    if not ends:
        raise ValueError(f"subcircuit {CORE} has no .ends")
    body = range(starts[0] + 1, ends[0])
    found = [k for k in body if lines[k].split()[:1] and lines[k].split()[0].upper() == LEVEL_SHIFT]
    if not found:
        raise NotSplittable(f"{CORE} has no device {LEVEL_SHIFT}, so its follower loop can't be broken in a copy")
    if len(found) > 1:
        raise ValueError(f"{CORE} has {len(found)} devices named {LEVEL_SHIFT}")
    k = found[0]
    words = lines[k].split()
    if len(words) < 5 or words[2].lower() != DRIVING_NODE:
        raise ValueError(f"{LEVEL_SHIFT}'s gate is not on {DRIVING_NODE}: {lines[k]!r}")
    words[2] = GATE_NODE

    # continuation lines stay with their device
    after = k + 1
    while after < ends[0] and lines[after].lstrip().startswith("+"):
        after += 1
    probes = [f"{VOLTAGE_PROBE} {DRIVING_NODE} {GATE_NODE} DC 0 AC 0", f"{CURRENT_PROBE} 0 {GATE_NODE} DC 0 AC 0"]
    return "\n".join(lines[:k] + [" ".join(words)] + lines[k + 1:after] + probes + lines[after:]) + "\n"


def supply(deck):
    """The supply that the run's deck was given, from its .param vdd lines, which must agree."""
    values = {float(match.group(1)) for match in map(_PARAM_VDD.match, deck.splitlines()) if match}
    if len(values) != 1:
        raise ValueError(f"the deck gives {len(values)} supplies, not one")
    return values.pop()


def follower_deck(deck):
    """The stab run's deck on the split cells, with its control block replaced by the follower's two AC runs.

    EN is held high at DC, as the bench does for its own break, and the copy prints its operating point's
    VREF so that it can be compared with the bench's.
    """
    lines = deck.splitlines()
    includes = [k for k, line in enumerate(lines) if line.split() == [".include", "cells.spice"]]
    controls = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    endings = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(includes) != 1 or len(controls) != 1 or len(endings) != 1 or not controls[0] < endings[0]:
        raise ValueError("the deck needs one .include cells.spice and one .control block")
    level = f"{supply(deck):.6g}"
    voltage = f"v.xcore.{VOLTAGE_PROBE}".lower()
    current = f"i.xcore.{CURRENT_PROBE}".lower()
    control = [
        ".control",
        f"alter @VEN[pwl] = [ 0 {level} 1 {level} ]",
        "op",
        "let op_vref = v(VREF)",
        "echo cuarta op_vref $&op_vref",
        "",
        "* voltage injection, then current injection",
        f"alter {voltage} ac = 1",
        f"alter {current} ac = 0",
        SWEEP,
        f"wrdata {RUNS[0]} v(xcore.{DRIVING_NODE}) i({voltage})",
        f"alter {voltage} ac = 0",
        f"alter {current} ac = 1",
        SWEEP,
        f"wrdata {RUNS[1]} v(xcore.{DRIVING_NODE}) i({voltage})",
        ".endc",
    ]
    copy = lines[:controls[0]] + control + lines[endings[0] + 1:]
    copy[includes[0]] = f".include {CELLS}"
    return "\n".join(copy) + "\n"


def simulate(folder, executable="ngspice"):
    """Make the copy from the run in folder and run it; its runs and log land in folder/follower.

    Returns None when it ran, or the reason why the supplied core can't be broken.
    """
    folder = Path(folder)
    try:
        cells = split_core((folder / "cells.spice").read_text())
    except NotSplittable as reason:
        return str(reason)
    deck = follower_deck((folder / "run.sp").read_text())
    work = folder / FOLDER
    work.mkdir(exist_ok=True)
    for name in (*RUNS, LOG):
        (work / name).unlink(missing_ok=True)
    (work / CELLS).write_text(cells)
    (work / DECK).write_text(deck)
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    try:
        done = subprocess.run([executable, "-b", DECK], cwd=work, env=dict(os.environ, SPICE_USERINIT_DIR=str(work)),
                              capture_output=True, text=True, timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ngspice.NgspiceError(f"the follower copy did not run: {error}") from None
    text = done.stdout + done.stderr
    (work / LOG).write_text(text)
    if done.returncode or ngspice.errors(text):
        raise ngspice.NgspiceError(f"the follower copy failed (exit {done.returncode}): "
                                   f"{' | '.join(ngspice.errors(text)[:3])}")
    return None
