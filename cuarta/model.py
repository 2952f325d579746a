"""Model bench: the Verilog-A model fitted from transistor runs at one corner, then run in the same conditions."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from cuarta import trim
from cuarta.measure import checked_record, settle_time
from cuarta.ngspice import BenchEnvironmentError, NgspiceError, Session, bench_environment
from cuarta.post import EN_EDGE, IREF_BAND, VREF_BAND

FIT_TEMPERATURES = (0.0, 17.5, 35.0, 52.5, 70.0)
NOMINAL_TEMPERATURE = 27.0
NOMINAL_SUPPLY = 1.8
BITS = 5
RANGE_SUFFIX = {"1u": "low", "4u": "high"}

# wake and idd benches' records; the wake runs use the wake bench's step and tolerance (Design failures,
# The wake bench's step)
WAKE_STOP, WAKE_STEP, WAKE_TAIL = 42e-6, 100e-9, 2e-6
WAKE_RELTOL = 1e-5
IDD_STOP, IDD_STEP, IDD_OFF = 150e-6, 100e-9, 50e-6
IDD_ON_WINDOW, IDD_OFF_WINDOW = (45e-6, 50e-6), (140e-6, 150e-6)

MODEL_NAME = "cuarta_fitted"
DUT = "VIDD VDD vdd_macro DC 0\nXdut vdd_macro 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta"
MODEL_DUT = f"VIDD VDD vdd_macro DC 0\nNdut vdd_macro 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF {MODEL_NAME}"


# ---- fits ----

def bit_matrix(codes):
    """One row a code: 1, then the five bits, LSB first."""
    codes = np.asarray(codes, dtype=int)
    return np.column_stack([np.ones(codes.size)] + [(codes >> index) & 1 for index in range(BITS)]).astype(float)


def fit_code_weights(currents):
    """Base and bit weights from the 32 codes' currents, as fractions of the fitted code 16 current.

    Returns ({"base": ..., "bit0": ..., ...}, largest residual in %).
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(trim.CODES),) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError(f"the code fit needs {len(trim.CODES)} positive currents")
    matrix = bit_matrix(trim.CODES)
    # relative residuals, since the model is judged in %
    coefficients = np.linalg.lstsq(matrix / currents[:, None], np.ones_like(currents), rcond=None)[0]
    residual = float(np.max(np.abs(matrix @ coefficients / currents - 1)) * 100)
    code16 = coefficients[0] + coefficients[1 + 4]
    if code16 <= 0:
        raise ValueError("the fitted code 16 current is not positive")
    weights = {"base": coefficients[0] / code16}
    weights.update({f"bit{index}": coefficients[1 + index] / code16 for index in range(BITS)})
    return weights, residual


def code_factor(weights, code):
    return weights["base"] + sum(weights[f"bit{index}"] * ((code >> index) & 1) for index in range(BITS))


def polynomial(parameters, temperature, supply):
    """value0 * (1 + t1 dT + t2 dT^2 + k dV) around 27 C and 1.8 V."""
    value0, t1, t2, k = parameters
    dt = np.asarray(temperature, dtype=float) - NOMINAL_TEMPERATURE
    dv = np.asarray(supply, dtype=float) - NOMINAL_SUPPLY
    return value0 * (1 + t1 * dt + t2 * dt * dt + k * dv)


def fit_polynomial(temperatures, supplies, values):
    """(value0, t1, t2, k) fitted on relative residuals, and the largest residual in %."""
    temperatures, supplies, values = (np.asarray(array, dtype=float) for array in (temperatures, supplies, values))
    if not temperatures.size == supplies.size == values.size:
        raise ValueError(f"{temperatures.size} temperatures, {supplies.size} supplies and {values.size} values")
    if not all(np.all(np.isfinite(array)) for array in (temperatures, supplies, values)) or np.any(values <= 0):
        raise ValueError("the fit needs finite conditions and positive values")
    if len(set(temperatures)) < 3 or len(set(supplies)) < 2:
        raise ValueError("the fit needs three temperatures and two supplies at least")
    start = (float(np.mean(values)), 0.0, 0.0, 0.0)
    result = least_squares(lambda parameters: polynomial(parameters, temperatures, supplies) / values - 1, start,
                           x_scale=(start[0], 1e-3, 1e-5, 1e-2), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise ValueError(f"the fit did not converge: {result.message}")
    residual = float(np.max(np.abs(result.fun)) * 100)
    return tuple(float(value) for value in result.x), residual


def time_constant(settling, band):
    """First-order time constant that reaches the band at the settling time."""
    if not math.isfinite(settling) or settling <= 0:
        raise ValueError(f"settling time must be positive, got {settling}")
    if not 0 < band < 1:
        raise ValueError(f"band is a fraction between 0 and 1, got {band}")
    return settling / math.log(1 / band)


def fit_supply_law(supplies, values):
    """(value at 1.8 V, v1, v2) of value0 * exp(v1 dV + v2 dV^2) through three supplies.

    The exponent keeps a time constant positive outside the supplies it was fitted at.
    """
    supplies, values = np.asarray(supplies, dtype=float), np.asarray(values, dtype=float)
    if supplies.shape != (3,) or values.shape != (3,):
        raise ValueError(f"the supply law needs three supplies and three values, got {supplies.size} and {values.size}")
    if not np.all(np.isfinite(supplies)) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("the supply law needs finite supplies and positive values")
    if np.min(np.diff(np.sort(supplies))) < 0.01:
        raise ValueError(f"the supplies {supplies.tolist()} are not three distinct ones")
    dv = supplies - NOMINAL_SUPPLY
    log0, v1, v2 = np.linalg.solve(np.column_stack([np.ones(3), dv, dv * dv]), np.log(values))
    return float(math.exp(log0)), float(v1), float(v2)


def supply_law(parameters, supply):
    value0, v1, v2 = parameters
    dv = supply - NOMINAL_SUPPLY
    return value0 * math.exp(v1 * dv + v2 * dv * dv)


@dataclass(frozen=True)
class Wake:
    """What the wake and idd runs give, for one macro (transistors or model).

    Wake times are keyed by (range, supply), the supply currents by range at the corner's supply.
    """

    t_vref: dict
    t_iref: dict
    iq: dict
    i_down: float

    def constants(self, times, band):
        """{supply: time constant}, the mean over both ranges of each supply's settling."""
        supplies = sorted({supply for _, supply in times})
        if sorted(times) != sorted((name, supply) for name in trim.RANGES for supply in supplies):
            raise ValueError("the wake runs need both ranges at every supply")
        return {supply: float(np.mean([time_constant(times[name, supply], band) for name in trim.RANGES]))
                for supply in supplies}


def fit_parameters(sweep, fit_points, wake):
    """The model card's parameters, and the fits' largest residuals in %."""
    parameters, residuals = {}, {}
    trim.check_readable([*sweep, *fit_points])
    for name, suffix in RANGE_SUFFIX.items():
        weights, residuals[f"code_{suffix}"] = fit_code_weights(trim.sweep_currents(sweep, name))
        parameters.update({f"{key}_{suffix}": value for key, value in weights.items()})
        chosen = [point for point in fit_points if point.range_name == name]
        if any(point.code != trim.UNTRIMMED_CODE for point in chosen):
            raise ValueError(f"the temperature fit of range {name} holds a code other than {trim.UNTRIMMED_CODE}")
        (iref0, t1, t2, k), residuals[f"iref_{suffix}"] = fit_polynomial(
            [point.temperature for point in chosen], [point.supply for point in chosen], [point.iref for point in chosen])
        parameters.update({f"iref0_{suffix}": iref0, f"iref_t1_{suffix}": t1, f"iref_t2_{suffix}": t2,
                           f"iref_vdd_{suffix}": k})
        parameters[f"iq_{suffix}"] = wake.iq[name]
    (vref0, t1, t2, k), residuals["vref"] = fit_polynomial(
        [point.temperature for point in fit_points], [point.supply for point in fit_points], [point.vref for point in fit_points])
    # the model's VREF terms are absolute, V per K and per V
    parameters.update({"vref0": vref0, "vref_t1": vref0 * t1, "vref_t2": vref0 * t2, "vref_vdd": vref0 * k})
    for output, times, band in (("vref", wake.t_vref, VREF_BAND), ("iref", wake.t_iref, IREF_BAND)):
        constants = wake.constants(times, band)
        tau0, v1, v2 = fit_supply_law(list(constants), list(constants.values()))
        parameters.update({f"tau_{output}": tau0, f"tau_{output}_v1": v1, f"tau_{output}_v2": v2})
    parameters["i_down"] = wake.i_down
    return parameters, residuals


def model_card(parameters):
    lines = [f".model {MODEL_NAME} cuarta"] + [f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n"


# ---- comparison ----

def compare(transistor, model):
    """Largest IREF and VREF differences in % of the transistors, over points matched by range, code and condition."""
    trim.check_readable([*transistor, *model])
    key = lambda point: (point.range_name, point.code, point.temperature, point.supply)
    expected = {key(point): point for point in transistor}
    found = {key(point): point for point in model}
    if len(expected) != len(transistor) or len(found) != len(model) or set(expected) != set(found):
        raise ValueError("the model's points do not match the transistors' one for one")
    lines, iref_errors, vref_errors = [], [], []
    for condition, reference in sorted(expected.items()):
        candidate = found[condition]
        iref_error = abs(candidate.iref / reference.iref - 1) * 100
        vref_error = abs(candidate.vref / reference.vref - 1) * 100
        iref_errors.append(iref_error)
        vref_errors.append(vref_error)
        lines.append(f"point: {reference.label()} iref_ua {reference.iref * 1e6:.5g} model {candidate.iref * 1e6:.5g} "
                     f"err_pct {iref_error:.3g} vref_v {reference.vref:.5g} model {candidate.vref:.5g}")
    if not iref_errors:
        raise ValueError("no points to compare")
    return lines, max(iref_errors), max(vref_errors)


def wake_lines(transistor, model):
    """Wake-up and supply current differences, as points."""
    if set(transistor.t_vref) != set(model.t_vref) or set(transistor.t_iref) != set(model.t_iref):
        raise ValueError("the model's wake runs do not match the transistors' one for one")
    lines = []
    for name, supply in sorted(transistor.t_vref):
        key = (name, supply)
        lines.append(f"point: wake range {name} vdd {supply:g} t_vref_us {transistor.t_vref[key] * 1e6:.4g} "
                     f"model {model.t_vref[key] * 1e6:.4g} t_iref_us {transistor.t_iref[key] * 1e6:.4g} "
                     f"model {model.t_iref[key] * 1e6:.4g}")
    for name in trim.RANGES:
        lines.append(f"point: supply range {name} iq_ua {transistor.iq[name] * 1e6:.4g} model {model.iq[name] * 1e6:.4g}")
    lines.append(f"point: power-down i_down_na {transistor.i_down * 1e9:.4g} model {model.i_down * 1e9:.4g}")
    difference = max(abs(model.t_vref[key] - transistor.t_vref[key]) for key in transistor.t_vref)
    lines.append(f"point: wake_vref_diff_us {difference * 1e6:.3g}")
    difference = max(abs(model.t_iref[key] - transistor.t_iref[key]) for key in transistor.t_iref)
    lines.append(f"point: wake_iref_diff_us {difference * 1e6:.3g}")
    return lines


# ---- runs ----

def window_mean(time, signal, window):
    time, signal = checked_record(time, signal)
    start, stop = window
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:g}..{stop:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def read_record(path, vectors):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * vectors or data.shape[0] < 10:
        raise ValueError(f"{path} holds {data.shape}, not {vectors} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def transient(session, folder, name, supply, temperature, range_name, en_off, stop, step, reltol=None):
    """One run of the fixture's own EN pulse at code 16, written to name.txt."""
    # reset restores the deck's options, so a tolerance holds for this run alone
    tolerance = [f"option reltol={reltol:g}"] if reltol else []
    text = session.run(f"alterparam vdd={supply}", f"alterparam rng={trim.RANGES[range_name][0]}",
                       f"alterparam code={trim.UNTRIMMED_CODE}", f"alterparam en_off={en_off:g}", "reset",
                       f"option temp={temperature}", *tolerance, "save i(viref) v(vref) i(vidd)",
                       f"tran {step:g} {stop:g} 0 {step:g}")
    trim.check_temperature(text, temperature)
    path = Path(folder) / f"{name}.txt"
    session.run(f"wrdata {path} i(viref) v(vref) i(vidd)", "destroy all")
    return read_record(path, 3)


def wake_runs(session, folder, prefix, supply, temperature):
    """Both ranges' wake from EN at every supply as the wake bench runs it, then the idd bench's EN high and low."""
    t_vref, t_iref, iq = {}, {}, {}
    for name in trim.RANGES:
        for wake_supply in trim.SUPPLIES:
            time, (iref, vref, idd) = transient(session, folder, f"{prefix}_wake_{name}_{wake_supply:g}", wake_supply,
                                                temperature, name, 1.0, WAKE_STOP, WAKE_STEP, WAKE_RELTOL)
            t_vref[name, wake_supply] = settle_time(time, vref, EN_EDGE, VREF_BAND)
            t_iref[name, wake_supply] = settle_time(time, iref, EN_EDGE, IREF_BAND)
            if abs(wake_supply - supply) < 1e-9:
                tail = (WAKE_STOP - WAKE_TAIL, WAKE_STOP)
                iq[name] = window_mean(time, idd, tail) - window_mean(time, iref, tail)
    if sorted(iq) != sorted(trim.RANGES):
        raise ValueError(f"the corner's supply {supply:g} V is not one of the wake supplies {trim.SUPPLIES}")
    time, (iref, vref, idd) = transient(session, folder, f"{prefix}_idd", supply, temperature, "4u", IDD_OFF,
                                        IDD_STOP, IDD_STEP)
    iq["4u"] = window_mean(time, idd, IDD_ON_WINDOW) - window_mean(time, iref, IDD_ON_WINDOW)
    return Wake(t_vref, t_iref, iq, abs(window_mean(time, idd, IDD_OFF_WINDOW)))


def held_runs(session, folder, prefix, temperatures, codes, first_index=0):
    points = []
    for index, temperature in enumerate(temperatures):
        points += trim.execute(session, folder, trim.held_run(temperature, codes), first_index + index, prefix)
    return points


def transistor_runs(folder, header, netlist, root, supply, temperature):
    """Code sweeps, code 16 over temperature and supply, the trimmed codes held, wake and idd. None where a sweep is dead."""
    deck = trim.write_deck(folder, header, netlist, root, dut=DUT, name="model_transistors")
    with Session(folder, log=Path(folder) / "model_transistors.log") as session:
        session.source(deck)
        sweep = []
        for index, name in enumerate(trim.RANGES):
            sweep += trim.execute(session, folder, trim.sweep_run(name), index, "sweep")
            trim.check_readable(sweep)
            if trim.dead_point(sweep):
                return None
        codes = trim.choose_codes(sweep)
        untrimmed = {name: trim.UNTRIMMED_CODE for name in trim.RANGES}
        fit_points = held_runs(session, folder, "fit", FIT_TEMPERATURES, untrimmed)
        held = held_runs(session, folder, "held", trim.TEMPERATURES, codes)
        wake = wake_runs(session, folder, "transistor", supply, temperature)
    return sweep, fit_points, held, codes, wake


def model_deck(folder, header, card_path, root, name, extra=()):
    """The bench fixture around a fitted card, with extra lines before the macro."""
    includes = [Path(header).resolve(), Path(os.environ["PDK_ROOT"], trim.STANDARD_CELLS),
                Path(root, "benches/fixture.spice").resolve(), Path(card_path).resolve()]
    for path in includes:
        if not path.is_file():
            raise FileNotFoundError(f"no {path}")
    deck = Path(folder) / f"{name}.sp"
    text = f"* cuarta {name}\n" + "".join(f'.include "{path}"\n' for path in includes)
    deck.write_text(text + "".join(f"{line}\n" for line in extra) + MODEL_DUT + "\n.end\n")
    return deck


def write_model_deck(folder, header, card, root):
    card_path = Path(folder) / f"{MODEL_NAME}.spice"
    card_path.write_text(card)
    return model_deck(folder, header, card_path, root, "model_fitted")


def model_runs(folder, header, card, root, codes, supply, temperature):
    deck = write_model_deck(folder, header, card, root)
    with Session(folder, log=Path(folder) / "model_fitted.log") as session:
        session.source(deck)
        held = held_runs(session, folder, "model_held", trim.TEMPERATURES, codes)
        wake = wake_runs(session, folder, "model", supply, temperature)
    return held, wake


def report(parameters, residuals, held, model_held, wake, model_wake, codes):
    lines = [f"point: code_{name} {code}" for name, code in codes.items()]
    lines += [f"point: fit {name} {value:.6g}" for name, value in sorted(parameters.items())]
    lines += [f"point: fit residual {name} {value:.3g} %" for name, value in sorted(residuals.items())]
    compared, iref_error, vref_error = compare(held, model_held)
    lines += compared + wake_lines(wake, model_wake)
    lines.append(f"point: vref_err_pct {vref_error:.3g}")
    lines.append(f"iref_err_pct = {iref_error:.6g}")
    return lines


def main():
    try:
        folder, header, netlist, supply, temperature = bench_environment()
    except BenchEnvironmentError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        runs = transistor_runs(folder, header, netlist, Path.cwd(), supply, temperature)
        if runs is None:
            print("model: not in working state in the code sweep")
            return 0
        sweep, fit_points, held, codes, wake = runs
        if dead := trim.dead_point([*fit_points, *held]):
            print(f"model: not in working state at {dead.label()}")
            return 0
        parameters, residuals = fit_parameters(sweep, fit_points, wake)
        model_held, model_wake = model_runs(folder, header, model_card(parameters), Path.cwd(), codes, supply,
                                              temperature)
        lines = report(parameters, residuals, held, model_held, wake, model_wake, codes)
    except (NgspiceError, ValueError, FileNotFoundError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
