import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cuarta import model, stepcheck, trim
from cuarta.model import (Wake, code_factor, compare, fit_code_weights, fit_parameters, fit_polynomial, main,
                          model_card, polynomial, time_constant, wake_lines, window_mean)
from cuarta.trim import Point

NOMINAL = {"1u": 1e-6, "4u": 4e-6}


def weights_of(base, bits):
    """Currents of the 32 codes from a base and five bit weights, in amps."""
    return [base + sum(bits[index] * ((code >> index) & 1) for index in range(5)) for code in range(32)]


# code weights

def test_code_fit_recovers_binary_weights():
    unit = 13.9e-9
    weights, residual = fit_code_weights(weights_of(56 * unit, [unit * 2 ** index for index in range(5)]))
    assert weights["base"] == pytest.approx(56 / 72, rel=1e-9)
    assert [weights[f"bit{index}"] for index in range(5)] == pytest.approx([2 ** index / 72 for index in range(5)], rel=1e-9)
    assert residual < 1e-9
    assert code_factor(weights, 16) == pytest.approx(1.0)


def test_code_fit_sees_a_bit_at_half_weight():
    unit = 55.6e-9
    bits = [unit * 2 ** index for index in range(5)]
    bits[3] /= 2
    weights, _ = fit_code_weights(weights_of(56 * unit, bits))
    assert weights["bit3"] == pytest.approx(4 / 72, rel=1e-9) and weights["bit2"] == pytest.approx(4 / 72, rel=1e-9)
    # code 8 then sits below code 7
    assert code_factor(weights, 8) < code_factor(weights, 7)


def test_code_fit_reports_a_law_it_cannot_follow():
    currents = weights_of(56e-9, [2 ** index * 1e-9 for index in range(5)])
    currents[21] *= 1.01
    _, residual = fit_code_weights(currents)
    assert 0.3 < residual < 1.0


@pytest.mark.parametrize("currents", [[1e-6] * 31, [1e-6] * 31 + [float("nan")], [1e-6] * 31 + [-1e-6], [1e-6] * 33])
def test_code_fit_refuses_a_short_or_garbled_sweep(currents):
    with pytest.raises(ValueError):
        fit_code_weights(currents)


# temperature and supply polynomial

def grid():
    temperatures = np.repeat(model.FIT_TEMPERATURES, 3)
    supplies = np.tile(trim.SUPPLIES, len(model.FIT_TEMPERATURES))
    return temperatures, supplies


@pytest.mark.parametrize("truth", [(4.1e-6, 7.9e-5, -2.1e-6, 0.0156), (1.0e-6, -7.9e-5, 2.1e-6, -0.036)])
def test_polynomial_fit_recovers_its_parameters_and_signs(truth):
    temperatures, supplies = grid()
    values = polynomial(truth, temperatures, supplies)
    fitted, residual = fit_polynomial(temperatures, supplies, values)
    assert fitted == pytest.approx(truth, rel=1e-6)
    assert residual < 1e-6


def test_polynomial_is_centred_on_27_c_and_1v8():
    assert polynomial((2.0, 0.01, 0.001, 0.1), 27.0, 1.8) == pytest.approx(2.0)
    assert polynomial((2.0, 0.01, 0.001, 0.1), 37.0, 1.8) == pytest.approx(2.0 * (1 + 0.1 + 0.1))
    assert polynomial((2.0, 0.0, 0.0, 0.1), 27.0, 1.9) == pytest.approx(2.0 * 1.01)


def test_polynomial_fit_needs_three_temperatures_and_two_supplies():
    with pytest.raises(ValueError, match="three temperatures"):
        fit_polynomial([0, 70, 0, 70], [1.62, 1.62, 1.95, 1.95], [1, 1, 1, 1])
    with pytest.raises(ValueError, match="two supplies"):
        fit_polynomial([0, 35, 70], [1.8, 1.8, 1.8], [1, 1, 1])


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0])
def test_polynomial_fit_refuses_garbled_values(bad):
    temperatures, supplies = grid()
    values = np.ones(temperatures.size)
    values[4] = bad
    with pytest.raises(ValueError):
        fit_polynomial(temperatures, supplies, values)
    with pytest.raises(ValueError):
        fit_polynomial(temperatures[:-1], supplies, np.ones(temperatures.size))


# wake-up time constant

def test_time_constant_reaches_the_band_at_the_settling_time():
    assert time_constant(4.605170e-6, 0.01) == pytest.approx(1e-6, rel=1e-6)
    assert time_constant(3.912023e-6, 0.02) == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("settling, band", [(0.0, 0.01), (-1e-6, 0.01), (float("nan"), 0.01), (1e-6, 0.0), (1e-6, 1.0)])
def test_time_constant_refuses_nonsense(settling, band):
    with pytest.raises(ValueError):
        time_constant(settling, band)


# fit of the whole card from synthetic transistor points

def synthetic(codes=(14, 23), tilt=0.0):
    """Points of a macro that follows the model's own law, with tilt added to IREF's supply term of the 4 uA range."""
    unit = {"1u": 1e-6 / 72, "4u": 4.1e-6 / 72}
    law = {"1u": (1.0, 7e-5, -2e-6, 0.03), "4u": (1.0, 8e-5, -2e-6, 0.015 + tilt)}
    vref_law = (0.909, 1e-5, 1.5e-7, 0.011)

    def point(name, code, temperature, supply):
        iref = unit[name] * (56 + code) * polynomial(law[name], temperature, supply)
        return Point(name, code, temperature, supply, float(iref), float(polynomial(vref_law, temperature, supply)))

    sweep = [point(name, code, 27.0, 1.8) for name in trim.RANGES for code in trim.CODES]
    fit_points = [point(name, 16, temperature, supply) for name in trim.RANGES
                  for temperature in model.FIT_TEMPERATURES for supply in trim.SUPPLIES]
    held = [point(name, code, temperature, supply) for name, code in zip(trim.RANGES, codes)
            for temperature in trim.TEMPERATURES for supply in trim.SUPPLIES]
    return sweep, fit_points, held, vref_law


def wake_times(scale, slope=0.0):
    """Settling of a first-order macro whose constant is scale * exp(slope dV), per (range, supply)."""
    return {(name, supply): scale[name] * math.exp(slope * (supply - 1.8)) for name in trim.RANGES
            for supply in trim.SUPPLIES}


WAKE = Wake(wake_times({"1u": 4.6e-6, "4u": 5.0e-6}), wake_times({"1u": 3.9e-6, "4u": 4.3e-6}),
            {"1u": 18e-6, "4u": 19e-6}, 0.4e-9)


def test_fitted_card_follows_the_law_it_was_built_from():
    sweep, fit_points, held, vref_law = synthetic()
    parameters, residuals = fit_parameters(sweep, fit_points, WAKE)
    assert parameters["iref0_low"] == pytest.approx(1e-6, rel=1e-6)
    assert parameters["iref0_high"] == pytest.approx(4.1e-6, rel=1e-6)
    assert parameters["iref_t1_high"] == pytest.approx(8e-5, rel=1e-4)
    assert parameters["iref_vdd_low"] == pytest.approx(0.03, rel=1e-4)
    assert parameters["base_low"] == pytest.approx(56 / 72, rel=1e-6)
    assert parameters["vref0"] == pytest.approx(0.909, rel=1e-6)
    # VREF's terms are absolute in the model
    assert parameters["vref_t1"] == pytest.approx(0.909 * 1e-5, rel=1e-4)
    assert parameters["vref_vdd"] == pytest.approx(0.909 * 0.011, rel=1e-4)
    assert parameters["tau_vref"] == pytest.approx(4.8e-6 / math.log(100), rel=1e-9)
    assert parameters["tau_iref"] == pytest.approx(4.1e-6 / math.log(50), rel=1e-9)
    assert (parameters["iq_low"], parameters["iq_high"], parameters["i_down"]) == (18e-6, 19e-6, 0.4e-9)
    assert max(residuals.values()) < 1e-4


def predicted(parameters, held):
    """Held points as the fitted card's equations give them."""
    out = []
    for point in held:
        suffix = model.RANGE_SUFFIX[point.range_name]
        weights = {key: parameters[f"{key}_{suffix}"] for key in ["base", *(f"bit{index}" for index in range(5))]}
        terms = [parameters[f"{key}_{suffix}"] for key in ("iref0", "iref_t1", "iref_t2", "iref_vdd")]
        iref = float(polynomial(terms, point.temperature, point.supply) * code_factor(weights, point.code))
        dt, dv = point.temperature - 27, point.supply - 1.8
        vref = parameters["vref0"] + parameters["vref_t1"] * dt + parameters["vref_t2"] * dt * dt + parameters["vref_vdd"] * dv
        out.append(Point(point.range_name, point.code, point.temperature, point.supply, iref, vref))
    return out


def test_card_predicts_the_trimmed_codes():
    sweep, fit_points, held, _ = synthetic()
    parameters, _ = fit_parameters(sweep, fit_points, WAKE)
    _, iref_error, vref_error = compare(held, predicted(parameters, held))
    assert iref_error < 1e-4 and vref_error < 1e-4


def test_a_supply_term_the_fit_never_saw_shows_in_the_comparison():
    sweep, fit_points, _, _ = synthetic()
    parameters, _ = fit_parameters(sweep, fit_points, WAKE)
    _, _, held, _ = synthetic(tilt=0.02)
    _, iref_error, _ = compare(held, predicted(parameters, held))
    # 2%/V more, 0.18 V below the fit's 1.8 V, reads 0.36%
    assert iref_error == pytest.approx(0.36, rel=0.03)


def test_fit_refuses_temperature_points_of_another_code():
    sweep, fit_points, _, _ = synthetic()
    fit_points[0] = Point("1u", 15, *[getattr(fit_points[0], name) for name in ("temperature", "supply", "iref", "vref")])
    with pytest.raises(ValueError, match="code other than 16"):
        fit_parameters(sweep, fit_points, WAKE)


def test_fit_refuses_a_sweep_with_a_missing_code():
    sweep, fit_points, _, _ = synthetic()
    with pytest.raises(ValueError):
        fit_parameters(sweep[1:], fit_points, WAKE)


# comparison

def held_pair(error_4u, error_1u):
    reference = [Point("1u", 14, 0.0, 1.8, 1e-6, 0.9), Point("4u", 14, 0.0, 1.8, 4e-6, 0.9)]
    model_points = [Point("1u", 14, 0.0, 1.8, 1e-6 * (1 + error_1u), 0.9 * (1 - error_4u)),
                    Point("4u", 14, 0.0, 1.8, 4e-6 * (1 - error_4u), 0.9)]
    return reference, model_points


@pytest.mark.parametrize("error_4u, error_1u", [(0.015, 0.005), (0.005, 0.015)])
def test_comparison_takes_the_worst_point_in_either_order(error_4u, error_1u):
    reference, model_points = held_pair(error_4u, error_1u)
    lines, iref_error, vref_error = compare(reference, model_points)
    assert iref_error == pytest.approx(1.5)
    assert vref_error == pytest.approx(error_4u * 100)
    assert len(lines) == 2 and all(line.startswith("point: range") for line in lines)


def test_comparison_is_a_magnitude_and_a_percentage():
    reference, model_points = held_pair(0.0, -0.02)
    assert compare(reference, model_points)[1] == pytest.approx(2.0)


def test_comparison_refuses_unmatched_points():
    reference, model_points = held_pair(0.0, 0.0)
    with pytest.raises(ValueError, match="one for one"):
        compare(reference, model_points[:1])
    moved = [model_points[0], Point("4u", 15, 0.0, 1.8, 4e-6, 0.9)]
    with pytest.raises(ValueError, match="one for one"):
        compare(reference, moved)
    with pytest.raises(ValueError):
        compare(reference, [model_points[0], Point("4u", 14, 0.0, 1.8, float("nan"), 0.9)])


@pytest.mark.parametrize("late", [("1u", 1.62), ("4u", 1.95)])
def test_wake_lines_take_the_worst_run_in_either_order(late):
    shifted = Wake({key: value + (2e-6 if key == late else 1e-6) for key, value in WAKE.t_vref.items()},
                   WAKE.t_iref, WAKE.iq, WAKE.i_down)
    lines = wake_lines(WAKE, shifted)
    assert "point: wake_vref_diff_us 2" in lines
    assert "point: wake_iref_diff_us 0" in lines
    with pytest.raises(ValueError):
        wake_lines(WAKE, Wake({**WAKE.t_vref, ("1u", 1.7): 1e-6}, WAKE.t_iref, WAKE.iq, WAKE.i_down))


# supply law of the wake-up

@pytest.mark.parametrize("truth", [(2e-6, 0.9, 42.0), (5e-6, -3.0, -10.0)])
def test_supply_law_recovers_its_parameters_and_signs(truth):
    values = [model.supply_law(truth, supply) for supply in (1.95, 1.62, 1.8)]
    assert model.fit_supply_law((1.95, 1.62, 1.8), values) == pytest.approx(truth, rel=1e-9)


@pytest.mark.parametrize("supplies, values", [((1.62, 1.8), (1e-6, 2e-6)), ((1.62, 1.8, 1.8), (1e-6, 2e-6, 2e-6)),
                                              ((1.62, 1.8, 1.95), (1e-6, -2e-6, 2e-6)),
                                              ((1.62, 1.8, 1.95), (1e-6, float("nan"), 2e-6))])
def test_supply_law_refuses_too_few_or_garbled_runs(supplies, values):
    with pytest.raises(ValueError):
        model.fit_supply_law(supplies, values)


def test_wake_constants_follow_the_supply():
    sweep, fit_points, _, _ = synthetic()
    wake = Wake(wake_times({"1u": 4.6e-6, "4u": 4.6e-6}, slope=2.0), WAKE.t_iref, WAKE.iq, WAKE.i_down)
    parameters, _ = fit_parameters(sweep, fit_points, wake)
    assert parameters["tau_vref"] == pytest.approx(time_constant(4.6e-6, 0.01), rel=1e-9)
    assert parameters["tau_vref_v1"] == pytest.approx(2.0, abs=1e-9)
    assert parameters["tau_vref_v2"] == pytest.approx(0.0, abs=1e-6)
    missing = dict(wake.t_vref)
    del missing["4u", 1.62]
    with pytest.raises(ValueError):
        fit_parameters(sweep, fit_points, Wake(missing, WAKE.t_iref, WAKE.iq, WAKE.i_down))


def test_model_card_lists_every_parameter_once():
    card = model_card({"vref0": 0.909, "tau_vref": 1.2e-6})
    assert card.splitlines() == [f".model {model.MODEL_NAME} cuarta", "+ tau_vref=1.2e-06", "+ vref0=0.909"]


def test_window_mean_and_its_refusals():
    time = np.linspace(0, 10e-6, 101)
    signal = np.where(time < 5e-6, 1.0, 3.0)
    assert window_mean(time, signal, (6e-6, 10e-6)) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="outside"):
        window_mean(time, signal, (6e-6, 12e-6))
    with pytest.raises(ValueError):
        window_mean(time, np.full(101, np.nan), (6e-6, 10e-6))


def test_main_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the compiled model against its own equations

CARD = {"vref0": 0.91, "vref_t1": 1e-5, "vref_t2": 1e-7, "vref_vdd": 0.01,
        "iref0_low": 1.03e-6, "iref_t1_low": 7e-5, "iref_t2_low": -2e-6, "iref_vdd_low": 0.03,
        "iref0_high": 4.1e-6, "iref_t1_high": -8e-5, "iref_t2_high": 1e-6, "iref_vdd_high": 0.015,
        "base_low": 0.75, "bit0_low": 0.01, "bit1_low": 0.02, "bit2_low": 0.04, "bit3_low": 0.08, "bit4_low": 0.25,
        "base_high": 0.7, "bit0_high": 0.02, "bit1_high": 0.03, "bit2_high": 0.05, "bit3_high": 0.1, "bit4_high": 0.3,
        "tau_vref": 1e-6, "tau_vref_v1": 2.0, "tau_vref_v2": 20.0, "tau_iref": 2e-6, "tau_iref_v1": -1.5,
        "tau_iref_v2": 10.0, "iq_low": 18e-6, "iq_high": 19e-6, "i_down": 3e-9}

DECK = """* cuarta model against its equations
VSUP VDD 0 {supply}
VEN EN 0 PWL(0 0 2u 0 2.001u {supply} 30u {supply} 30.001u 0)
VT4 T4 0 0
VT3 T3 0 {supply}
VT2 T2 0 0
VT1 T1 0 {supply}
VT0 T0 0 {supply}
VRG RG 0 {range}
CL VREF 0 5p
VIREF IREF load 0
RL load 0 100k
Ndut VDD 0 EN T4 T3 T2 T1 T0 RG VREF IREF cuarta_fitted
.include {card}
.temp {temperature}
.control
pre_osdi {osdi}
tran 20n 60u
wrdata {out} v(VREF) i(VIREF) i(VSUP)
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory, compiled_model):
    folder = tmp_path_factory.mktemp("model")
    osdi = compiled_model
    card = folder / "card.spice"
    card.write_text(model_card(CARD))
    return folder, osdi, card


@pytest.mark.parametrize("range_high, temperature, supply", [(0, 27.0, 1.8), (1, 70.0, 1.62), (1, 0.0, 1.95)])
def test_compiled_model_follows_its_equations(compiled, range_high, temperature, supply):
    folder, osdi, card = compiled
    out = folder / f"run_{range_high}_{temperature:g}_{supply:g}.txt"
    deck = folder / f"deck_{range_high}_{temperature:g}_{supply:g}.sp"
    deck.write_text(DECK.format(supply=supply, range=supply * range_high, card=card, temperature=temperature,
                                osdi=osdi, out=out))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(out)
    time, vref, iref, supply_current = data[:, 0], data[:, 1], data[:, 3], -data[:, 5]

    suffix = "high" if range_high else "low"
    code = 0b01011
    weights = {key: CARD[f"{key}_{suffix}"] for key in ["base", *(f"bit{index}" for index in range(5))]}
    terms = [CARD[f"{key}_{suffix}"] for key in ("iref0", "iref_t1", "iref_t2", "iref_vdd")]
    expected_iref = float(polynomial(terms, temperature, supply)) * code_factor(weights, code)
    dt, dv = temperature - 27, supply - 1.8
    expected_vref = CARD["vref0"] + CARD["vref_t1"] * dt + CARD["vref_t2"] * dt * dt + CARD["vref_vdd"] * dv
    awake = (time > 25e-6) & (time < 30e-6)
    assert np.mean(vref[awake]) == pytest.approx(expected_vref, rel=1e-4)
    assert np.mean(iref[awake]) == pytest.approx(expected_iref, rel=1e-3)
    assert np.mean(supply_current[awake] - iref[awake]) == pytest.approx(CARD[f"iq_{suffix}"], rel=1e-3)

    # first order from EN: 1 - 1/e one time constant after the edge, and back to sleep after EN falls
    edge = 2e-6
    tau_vref = model.supply_law([CARD[name] for name in ("tau_vref", "tau_vref_v1", "tau_vref_v2")], supply)
    tau_iref = model.supply_law([CARD[name] for name in ("tau_iref", "tau_iref_v1", "tau_iref_v2")], supply)
    assert np.interp(edge + tau_vref, time, vref) == pytest.approx(expected_vref * (1 - math.exp(-1)), rel=0.01)
    assert np.interp(edge + tau_iref, time, iref) == pytest.approx(expected_iref * (1 - math.exp(-1)), rel=0.01)
    asleep = time > 58e-6
    assert np.all(np.abs(vref[asleep]) < 0.01 * expected_vref)
    assert np.mean(supply_current[asleep] - iref[asleep]) == pytest.approx(CARD["i_down"], rel=0.2, abs=0.5e-9)


def test_wake_runs_take_the_wake_bench_step_and_tolerance():
    deck = Path(__file__).resolve().parents[1] / "benches/wake.sp"
    assert stepcheck.seconds(stepcheck.deck_step(deck)) == pytest.approx(model.WAKE_STEP, rel=1e-9)
    options = re.findall(r"(?im)^\.options?\b.*\breltol\s*=\s*(\S+)", deck.read_text())
    assert [float(value) for value in options] == [model.WAKE_RELTOL]
