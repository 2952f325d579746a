"""Forced-mismatch start bench, the design review's case R1 at one corner."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuarta import trim
from cuarta.measure import checked_record
from cuarta.ngspice import BenchEnvironmentError, NgspiceError, Session, bench_environment
from cuarta.post import VREF_WINDOW

CORE = "cuarta_core"
SCHEMATIC = "cells/cuarta_core.spice"
METER_UNIT = "cuarta_core_mirror"
GATE, TAP, GROUND = "vn", "y", "vss"
OFFSET_NET, STRING_NET = "forced_vn", "forced_r3"
OFFSET_SOURCE, STRING_SOURCE = "vforced_mn2", "eforced_r3"
RESISTOR_PREFIX = "sky130_fd_pr__res_"

# the review's mismatch, y's R3 0.2% long with MN2 0.2 mV stronger or weaker
# The review gives the offset no sign. With a start-up that could not pull, the weaker MN2 held the core
# at 0.1 and 0.3 uA and the stronger one did not, so both are run.
R3_ERROR = 0.002
OFFSETS = {"mn2_strong": 0.2e-3, "mn2_weak": -0.2e-3}

# partial core currents with the start-up released, and one with it engaged
PARTIAL_CURRENTS = (0.1e-6, 0.3e-6, 0.5e-6, 0.6e-6)
ENGAGED_CURRENT = 0.3e-6
CURRENT_TOLERANCE = 0.03
SEARCH_STEPS = 16
VP_SPAN = (0.2, 1.3)

# the meter holds two mirror units, as branch a does, so it reads I
METER_UNITS = 2
METER_DRAIN = 0.6

STOP = 60e-6
STEP = 100e-9
FINAL_WINDOW = 2e-6
START_TOLERANCE = 0.02
ZERO_CURRENT = 1e-9

DUT = "Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta"


# ---- netlist ----

@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    model: str
    parameters: tuple
    statement: int


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    parameters: tuple
    body: list
    end: int


@dataclass
class Netlist:
    statements: list
    subcircuits: dict


def join_statements(text):
    """Logical lines without inline comments, each + continuation joined onto the last statement before it."""
    statements, last = [], None
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            statements.append(line.rstrip())
            continue
        line = re.sub(r"(\s\$|;).*$", "", line).rstrip()
        if line.startswith("+"):
            if last is None:
                raise ValueError(f"continuation with nothing to continue: {line!r}")
            statements[last] += " " + line[1:].strip()
            continue
        if line.strip():
            last = len(statements)
        statements.append(line)
    return statements


def tokens(statement):
    """Words of a statement, with no spaces around equal signs."""
    return re.sub(r"\s*=\s*", "=", statement.strip()).split()


def read_netlist(text):
    statements = join_statements(text)
    subcircuits, current = {}, None
    for index, statement in enumerate(statements):
        words = tokens(statement)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise ValueError(f".subckt inside {current.name}: {statement!r}")
            if len(words) < 2:
                raise ValueError(f"unnamed .subckt: {statement!r}")
            ports = tuple(word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:")
            parameters = tuple(word for word in words[2:] if "=" in word)
            current = Subcircuit(words[1].lower(), ports, parameters, [], -1)
        elif keyword == ".ends":
            if not current:
                raise ValueError(f".ends outside a subcircuit at line {index + 1}")
            if current.name in subcircuits:
                raise ValueError(f"subcircuit {current.name} is defined twice")
            current.end = index
            subcircuits[current.name] = current
            current = None
        elif current:
            current.body.append(index)
    if current:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return Netlist(statements, subcircuits)


def parse_element(statement, index, where):
    """An instance, resistor or capacitor line, or ValueError for any other."""
    words = tokens(statement)
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words if "=" not in word]
        if words[:len(positional)] != positional or any(word.lower() == "params:" for word in words):
            raise ValueError(f"unparsed instance in {where}: {statement!r}")
        if len(positional) < 3:
            raise ValueError(f"instance without nets in {where}: {statement!r}")
        parameters = tuple(tuple(word.lower().split("=", 1)) for word in words[len(positional):])
        return Element(positional[0].lower(), tuple(net.lower() for net in positional[1:-1]), positional[-1].lower(),
                       parameters, index)
    if kind in "rc" and len(words) >= 4:
        return Element(words[0].lower(), (words[1].lower(), words[2].lower()), kind, (), index)
    raise ValueError(f"unparsed line in {where}: {statement!r}")


def elements(netlist, name):
    subcircuit = netlist.subcircuits[name]
    found = []
    for index in subcircuit.body:
        words = tokens(netlist.statements[index])
        if words and not words[0].startswith("*"):
            found.append(parse_element(netlist.statements[index], index, name))
    names = [element.name for element in found]
    if len(set(names)) != len(names):
        raise ValueError(f"{name} names an element twice")
    return found


@dataclass(frozen=True)
class Device:
    """A primitive seen from the cell. path[0] is the cell's own element that holds it, and ports gives, for
    each terminal, the position among that element's nets it is wired to (None for a net inside it)."""

    path: tuple
    nets: tuple
    model: str
    parameters: tuple
    ports: tuple

    def parameter(self, key):
        values = [value for name, value in self.parameters if name == key]
        if len(values) != 1:
            raise ValueError(f"{'/'.join(self.path)} has {len(values)} values of {key}")
        try:
            return float(values[0])
        except ValueError:
            raise ValueError(f"{'/'.join(self.path)} has {key}={values[0]}, not a number") from None


def devices(netlist, cell):
    """Every primitive of cell, expanded through the subcircuits that the netlist defines."""
    if cell not in netlist.subcircuits:
        raise ValueError(f"the netlist defines no subcircuit {cell}")
    found = []

    def expand(element, scope, prefix, path, stack):
        wired = [scope.get(net, (prefix + net, None)) for net in element.nets]
        inner = netlist.subcircuits.get(element.model)
        if inner is None:
            ports = tuple(range(len(wired))) if not prefix else tuple(position for _, position in wired)
            found.append(Device((*path, element.name), tuple(net for net, _ in wired), element.model,
                                element.parameters, ports))
            return
        if element.model in stack:
            raise ValueError(f"subcircuit {element.model} contains itself")
        if inner.parameters:
            raise ValueError(f"subcircuit {element.model} takes parameters, which this bench does not expand")
        if len(inner.ports) != len(wired):
            raise ValueError(f"{element.name} gives {len(wired)} nets to {element.model}, which has {len(inner.ports)}")
        if not prefix:
            wired = [(net, position) for position, (net, _) in enumerate(wired)]
        inner_scope = dict(zip(inner.ports, wired))
        for child in elements(netlist, element.model):
            expand(child, inner_scope, f"{prefix}{element.name}/", (*path, element.name), (*stack, element.model))

    cell_nets = netlist.subcircuits[cell].ports
    for element in elements(netlist, cell):
        expand(element, {net: (net, None) for net in cell_nets}, "", (), (cell,))
    return found


# ---- the forced devices ----

def mn2_fingers(found):
    """NMOS devices with their gate on vn from y up to MN2's drain, one list of fingers a series level."""
    def on_gate(device, net):
        return ("nfet" in device.model and len(device.nets) == 4 and device.nets[1] == GATE
                and net in (device.nets[0], device.nets[2]))

    level = [device for device in found if on_gate(device, TAP)]
    if not level:
        raise ValueError(f"no NMOS with its gate on {GATE} and a diffusion on {TAP}")
    levels, node = [], TAP
    while True:
        drains = {device.nets[2] if device.nets[0] == node else device.nets[0] for device in level}
        if len(drains) != 1 or any(device.nets[3] != GROUND for device in level):
            raise ValueError(f"the devices on {GATE} and {node} are not fingers of one transistor: {sorted(drains)}")
        levels.append(level)
        joint = drains.pop()
        touching = [device for device in found
                    if device.model != "c" and device not in level and joint in device.nets]
        upper = [device for device in touching if on_gate(device, joint)]
        # a joint touched by nothing but the next devices on vn is inside a series stack
        if not upper or len(upper) != len(touching):
            break
        level, node = upper, joint
    stack = [device for level in levels for device in level]
    if len({device.model for device in stack}) != 1 or len({device.parameter("l") for device in stack}) != 1:
        raise ValueError("the fingers of MN2 differ in model or length")
    return levels


def width(device):
    multiplier = device.parameter("m") if any(key == "m" for key, _ in device.parameters) else 1.0
    return device.parameter("w") * multiplier


def describe_fingers(levels):
    """Model, length and the width of each series level, so that a stack never matches one wider device."""
    first = levels[0][0]
    return first.model, first.parameter("l"), tuple(round(sum(map(width, level)), 6) for level in levels)


def resistor_string(found, start=TAP, end=GROUND):
    """The resistors in series from start to end, each joint touched by nothing but two resistor ends."""
    resistors = [device for device in found if device.model.startswith(RESISTOR_PREFIX) and len(device.nets) == 3]
    ends, others = {}, set()
    for device in found:
        if device in resistors:
            for terminal in (0, 1):
                ends.setdefault(device.nets[terminal], []).append(device)
            others.add(device.nets[2])
        elif device.model != "c":
            others.update(device.nets)
    strings = []
    for first in ends.get(start, []):
        string, node, device = [], start, first
        while True:
            string.append(device)
            node = device.nets[1] if device.nets[0] == node else device.nets[0]
            joined = ends.get(node, [])
            if node in others or len(joined) != 2 or node == start or len(string) > len(resistors):
                break
            device = joined[0] if joined[1] is device else joined[1]
        if node == end:
            strings.append(string)
    if len(strings) != 1:
        raise ValueError(f"{len(strings)} resistor strings run from {start} to {end}, not one")
    string = strings[0]
    if len({segment_kind(device) for device in string}) != 1:
        raise ValueError(f"the segments from {start} to {end} are not all alike")
    return string


def segment_kind(device):
    return device.model, tuple(sorted((key, device.parameter(key)) for key, _ in device.parameters))


def describe_string(string):
    return segment_kind(string[0]), len(string)


def holder(found, chosen, what):
    """The cell's elements that hold the chosen devices, each holding nothing else."""
    holders = {device.path[0] for device in chosen}
    for name in holders:
        inside = [device for device in found if device.path[0] == name]
        if any(device not in chosen for device in inside):
            raise ValueError(f"{name} holds {what} together with other devices")
    return holders


@dataclass(frozen=True)
class Forcing:
    fingers: tuple
    string: tuple
    text: str


def force(netlist, reference):
    """A copy of the netlist with the review's mismatch on the core, checked against the schematic's devices."""
    found = devices(netlist, CORE)
    levels = mn2_fingers(found)
    fingers = [device for level in levels for device in level]
    string = resistor_string(found)
    expected = devices(reference, CORE)
    if describe_fingers(levels) != describe_fingers(mn2_fingers(expected)):
        raise ValueError(f"MN2 is {describe_fingers(levels)} here and "
                         f"{describe_fingers(mn2_fingers(expected))} in the schematic")
    if describe_string(string) != describe_string(resistor_string(expected)):
        raise ValueError(f"y's R3 is {len(string)} segments of {string[0].model} here, against "
                         f"{len(resistor_string(expected))} in the schematic")

    cell = {element.name: element for element in elements(netlist, CORE)}
    used = {net for element in cell.values() for net in element.nets} | set(netlist.subcircuits[CORE].ports)
    if used & {OFFSET_NET, STRING_NET} or set(cell) & {OFFSET_SOURCE, STRING_SOURCE}:
        raise ValueError(f"{CORE} already uses a name that this bench adds")
    edits = {}

    def rewire(name, position, old, new):
        if position is None or cell[name].nets[position] != old:
            raise ValueError(f"{name} does not take {old} where its device needs it")
        edits.setdefault(name, {})[position] = new

    holder(found, fingers, "MN2")
    for device in fingers:
        rewire(device.path[0], device.ports[1], GATE, OFFSET_NET)

    # A source in series with the bottom element repeats a share of its drop, so the added resistance
    # follows the segments' corner and temperature, which a fixed resistor would not.
    bottom = string[-1].path[0]
    run = [device for device in string if device.path[0] == bottom]
    holder(found, run, "R3")
    if run != string[len(string) - len(run):]:
        raise ValueError(f"{bottom} is not the bottom of y's R3")
    upper = string[len(string) - len(run) - 1] if len(run) < len(string) else None
    top_net = TAP if upper is None else ({*upper.nets[:2]} & {*run[0].nets[:2]}).pop()
    ground_terminal = 1 if string[-1].nets[1] == GROUND else 0
    rewire(bottom, string[-1].ports[ground_terminal], GROUND, STRING_NET)
    gain = R3_ERROR * len(string) / len(run)

    statements = list(netlist.statements)
    for name, changes in edits.items():
        words = tokens(statements[cell[name].statement])
        for position, net in changes.items():
            words[1 + position] = net
        statements[cell[name].statement] = " ".join(words)
    added = [f"* forced mismatch, MN2's gate {OFFSET_NET} sits the offset above vn and y's R3 is {R3_ERROR:.1%} long",
             f"{OFFSET_SOURCE} {OFFSET_NET} {GATE} DC {{forced_offset}}",
             f"{STRING_SOURCE} {STRING_NET} {GROUND} {top_net} {STRING_NET} {gain:.12g}"]
    end = netlist.subcircuits[CORE].end
    statements[end:end] = added
    return Forcing(tuple(fingers), tuple(string), "\n".join(statements) + "\n")


def meter_unit(reference):
    """The core's mirror unit from the schematic, renamed for the meter."""
    unit = reference.subcircuits.get(METER_UNIT)
    if unit is None or len(unit.ports) != 4:
        raise ValueError(f"the schematic has no four-terminal {METER_UNIT}")
    body = [reference.statements[index] for index in unit.body
            if tokens(reference.statements[index]) and not reference.statements[index].lstrip().startswith("*")]
    return [f".subckt forced_meter_unit {' '.join(unit.ports)}", *body, ".ends forced_meter_unit"]


def bench_lines(reference, partial):
    """The macro in the fixture and the meter of I, with the partial state's initial conditions if asked."""
    lines = [f".param forced_offset={next(iter(OFFSETS.values()))}", DUT]
    if partial:
        lines += [".param vp_start={vdd} sense_start={vdd} pull_start=0",
                  ".ic v(xdut.vp)={vp_start} v(xdut.xstart.sense)={sense_start} v(xdut.xstart.pull)={pull_start}"]
    units = [f"Xmeter{index} meter_d meter_vp meter_vpc meter_vdd forced_meter_unit"
             for index in range(1, METER_UNITS + 1)]
    return "\n".join([*lines, "",
                      "* I from two mirror units on copies of vp, vpc and VDD, so the meter loads none of them",
                      "Emeter_vdd meter_vdd 0 VDD 0 1",
                      "Emeter_vp meter_vp 0 xdut.vp 0 1",
                      "Emeter_vpc meter_vpc 0 xdut.vpc 0 1",
                      *units,
                      f"Vmeter meter_d 0 {METER_DRAIN}",
                      *meter_unit(reference)])


# ---- start cases ----

@dataclass(frozen=True)
class Case:
    offset: str
    current: float = 0.0
    engaged: bool = False

    @property
    def partial(self):
        return self.current > 0

    def label(self):
        if not self.partial:
            return f"{self.offset} en_step"
        return f"{self.offset} partial {self.current * 1e6:g} uA {'engaged' if self.engaged else 'released'}"


def step_cases():
    return [Case(offset) for offset in OFFSETS]


def partial_cases():
    found = []
    for offset in OFFSETS:
        found += [Case(offset, current) for current in PARTIAL_CURRENTS]
        found.append(Case(offset, ENGAGED_CURRENT, engaged=True))
    return found


@dataclass(frozen=True)
class Start:
    """Initial conditions of a partial state. EN steps from the power-down state, which has none."""

    vp: float
    sense: float
    pull: float


def start_state(case, supply, levels):
    if not case.partial:
        return None
    if case.current not in levels:
        raise ValueError(f"no vp level found for {case.current * 1e6:g} uA")
    if case.engaged:
        return Start(levels[case.current], 0.0, supply)
    return Start(levels[case.current], supply, 0.0)


def find_vp(current_at, target, low, high, count=SEARCH_STEPS, tolerance=CURRENT_TOLERANCE):
    """The vp at which current_at(vp) is within tolerance of target, by false position on log current.

    The current falls as vp rises, so low must give more than the target and high less. The Illinois
    halving keeps one stuck end from stalling the search.
    """
    f_low, f_high = (math.log(current_at(vp) / target) for vp in (low, high))
    if not f_low > 0 > f_high:
        raise ValueError(f"vp from {low:.4g} to {high:.4g} V does not span {target * 1e6:g} uA")
    side = 0
    for _ in range(count):
        vp = high - f_high * (high - low) / (f_high - f_low)
        value = math.log(current_at(vp) / target)
        if abs(value) <= math.log1p(tolerance):
            return vp
        if value > 0:
            low, f_low = vp, value
            if side > 0:
                f_high /= 2
            side = 1
        else:
            high, f_high = vp, value
            if side < 0:
                f_low /= 2
            side = -1
    raise ValueError(f"no vp within {tolerance:.0%} of {target * 1e6:g} uA after {count} steps")


def bracket(known, target, low, high):
    """The narrowest span of vp that the currents known so far show around target."""
    above = [vp for vp, current in known.items() if current > target]
    below = [vp for vp, current in known.items() if current < target]
    return max(above, default=low), min(below, default=high)


@dataclass(frozen=True)
class Result:
    case: Case
    vref: float
    current: float
    pull: float
    supply_current: float

    def line(self):
        return (f"point: {self.case.label()} vref_v {self.vref:.6g} i_start_ua {self.current * 1e6:.4g} "
                f"pull_end_v {self.pull:.4g} idd_ua {self.supply_current * 1e6:.4g}")


def measure_case(case, start, supply, time, vref, supply_current, vp, pull, meter):
    """VREF averaged over the final window, once the record covers the run and began in the state asked for."""
    time, vref = checked_record(time, vref)
    for signal in (supply_current, vp, pull, meter):
        checked_record(time, signal)
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-9):
        raise ValueError(f"the record {time[0]:g}..{time[-1]:g} s does not cover the run to {STOP:g} s")
    if start is None and abs(meter[0]) > ZERO_CURRENT:
        raise ValueError(f"{case.label()} began with I at {meter[0] * 1e6:.4g} uA, not from zero")
    if start is not None:
        for name, wanted, seen in (("vp", start.vp, vp[0]), ("pull", start.pull, pull[0])):
            if abs(seen - wanted) > START_TOLERANCE * supply:
                raise ValueError(f"{case.label()} began with {name} at {seen:.4g} V, not {wanted:.4g} V")
    grid = np.linspace(STOP - FINAL_WINDOW, STOP, 201)
    return Result(case, float(np.mean(np.interp(grid, time, vref))), float(meter[0]), float(pull[-1]),
                  float(-np.mean(np.interp(grid, time, supply_current))))


def worst(results):
    """The result nearest to, or farthest past, either edge of VREF's window."""
    if not results:
        raise ValueError("no start case ran")
    low, high = VREF_WINDOW
    return min(results, key=lambda result: min(result.vref - low, high - result.vref))


def report(forcing, levels, results):
    bottom = forcing.string[-1].path[0]
    lines = [f"point: MN2 fingers {' '.join(device.path[0] for device in forcing.fingers)} gate on {OFFSET_NET}",
             f"point: y's R3 {len(forcing.string)} segments, {bottom} at the bottom in series with {STRING_SOURCE}"]
    lines += [f"point: partial {current * 1e6:g} uA at vp {vp:.6g} V" for current, vp in sorted(levels.items())]
    lines += [result.line() for result in results]
    lines.append(f"vref_v = {worst(results).vref:.6g}")
    return lines


# ---- ngspice ----

VECTORS = "v(vref) i(vsup) v(xdut.vp) v(xdut.xstart.pull) i(vmeter)"


def held_current(session, supply, temperature, vp):
    """The meter's I at the operating point with vp held and the start-up released."""
    text = session.run(f"alterparam vp_start={vp:.9g}", f"alterparam sense_start={supply}", "alterparam pull_start=0",
                       "reset", f"alter @ven[pwl] = [ 0 {supply} 1 {supply} ]", "tran 1n 2n")
    trim.check_temperature(text, temperature)
    held = session.value("v(xdut.vp)[0]")
    current = session.value("i(vmeter)[0]")
    session.run("destroy all")
    if abs(held - vp) > 1e-3:
        raise ValueError(f"vp held at {vp:.6g} V read {held:.6g} V")
    if not current > 0:
        raise ValueError(f"the meter read {current:g} A with vp at {vp:.6g} V")
    return current


def vp_levels(session, supply, temperature):
    """vp for each partial current. With vp held, I does not depend on the mismatch, so one search serves both."""
    known = {}

    def current_at(vp):
        if vp not in known:
            known[vp] = held_current(session, supply, temperature, vp)
        return known[vp]

    levels = {}
    for target in sorted({*PARTIAL_CURRENTS, ENGAGED_CURRENT}):
        low, high = bracket(known, target, supply - VP_SPAN[1], supply - VP_SPAN[0])
        levels[target] = find_vp(current_at, target, low, high)
    return levels


def run_case(session, folder, case, start, supply, temperature, index):
    commands = [f"alterparam forced_offset={OFFSETS[case.offset]}"]
    if start is not None:
        commands += [f"alterparam vp_start={start.vp:.9g}", f"alterparam sense_start={start.sense}",
                     f"alterparam pull_start={start.pull}"]
    commands.append("reset")
    if start is not None:
        commands.append(f"alter @ven[pwl] = [ 0 {supply} 1 {supply} ]")
    text = session.run(*commands, f"save {VECTORS}", f"tran {STEP:g} {STOP:g} 0 {STEP:g}")
    trim.check_temperature(text, temperature)
    path = Path(folder) / f"forced_case{index}.txt"
    session.run(f"wrdata {path} {VECTORS}", "destroy all")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 10:
        raise ValueError(f"{path} has {data.shape[1]} columns, not 10")
    return measure_case(case, start, supply, data[:, 0], *(data[:, column] for column in (1, 3, 5, 7, 9)))


def run(folder, header, netlist, root, supply, temperature):
    reference = read_netlist(Path(root, SCHEMATIC).read_text())
    forcing = force(read_netlist(Path(netlist).read_text(errors="replace")), reference)
    forced_netlist = Path(folder) / "forced_cells.spice"
    forced_netlist.write_text(forcing.text)
    decks = {partial: trim.write_deck(folder, header, forced_netlist, root, dut=bench_lines(reference, partial),
                                      name="forced_partial" if partial else "forced_step")
             for partial in (False, True)}
    # the EN step begins from the state that power-down reaches alone, with no initial condition to help it
    with Session(folder, log=Path(folder) / "forced.log") as session:
        session.source(decks[False])
        results = [run_case(session, folder, case, None, supply, temperature, index)
                   for index, case in enumerate(step_cases())]
        session.source(decks[True])
        levels = vp_levels(session, supply, temperature)
        for case in partial_cases():
            results.append(run_case(session, folder, case, start_state(case, supply, levels), supply, temperature,
                                    len(results)))
    return report(forcing, levels, results)


def main():
    try:
        folder, header, netlist, supply, temperature = bench_environment()
    except BenchEnvironmentError as error:
        print(f"forced: {error}", file=sys.stderr)
        return 2
    try:
        lines = run(folder, header, netlist, Path.cwd(), supply, temperature)
    except (NgspiceError, ValueError, OSError, KeyError) as error:
        print(f"forced: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
