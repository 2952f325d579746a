import math

import numpy as np
import pytest

from cuarta.measure import (box_tc_ppm, crossings, error_pct, loop_margins, peak_ratio, pick_code, read_values, ring_pct, settle_time,
                            step_max_pct)


def first_order(tau, start, end, initial, final, points=20001):
    time = np.linspace(0, end, points)
    signal = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, signal


def second_order(zeta, kick, end, initial, final, points=40001):
    """Unit natural frequency, underdamped step from initial to final at the kick."""
    time = np.linspace(0, end, points)
    elapsed = np.clip(time - kick, 0, None)
    damped = math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * elapsed) / damped * np.sin(damped * elapsed + math.acos(zeta))
    return time, np.where(time < kick, initial, initial + (final - initial) * response)


# read_values

def test_read_values_ngspice_lines():
    text = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
iref_mean           =  1.002000e-06 from=  3.500000e-05 to=  4.000000e-05
VREF_END = 1.0005
ngspice 3 -> print out[10]
out[10] = 6.9e-04
vref_end = 0.9995
No. of Data Rows : 820
"""
    assert read_values(text) == {"iref_mean": [1.002e-06], "vref_end": [1.0005, 0.9995]}


def test_read_values_ignores_text_without_values():
    assert read_values("Circuit: * rc\nWarning: something\n\n") == {}


@pytest.mark.parametrize("line", ["iref = garbage", "iref = ", "iref = nan", "iref = inf", "iref = 1.0,0.5"])
def test_read_values_garbled_raises(line):
    with pytest.raises(ValueError, match="iref"):
        read_values(f"vref = 1.0\n{line}\n")


# box_tc_ppm

def test_box_tc_linear():
    temperatures = [0, 27, 70]
    values = [1 + 100e-6 * (t - 27) for t in temperatures]
    expected = (values[2] - values[0]) / (np.mean(values) * 70) * 1e6
    assert box_tc_ppm(temperatures, values) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm(temperatures, values) == pytest.approx(100, rel=2e-3)


def test_box_tc_parabola():
    # a parabola with its vertex mid-range, so the ends are equal and the box holds the curvature alone
    temperatures = np.array([70.0, 0.0, 35.0])
    values = 2.0 * (1 + 4e-6 * (temperatures - 35) ** 2)
    spread = 4e-6 * 35**2
    expected = spread / ((1 + spread * 2 / 3) * 70) * 1e6
    assert box_tc_ppm(temperatures, values) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temperatures, values) == pytest.approx(69.77, abs=0.01)


def test_box_tc_negative_values_give_a_magnitude():
    temperatures = [0, 70]
    assert box_tc_ppm(temperatures, [-1.0, -1.007]) == pytest.approx(box_tc_ppm(temperatures, [1.0, 1.007]))
    assert box_tc_ppm(temperatures, [-1.0, -1.007]) > 0


def test_box_tc_order_of_extremes():
    assert box_tc_ppm([0, 70], [1.0, 1.007]) == pytest.approx(box_tc_ppm([0, 70], [1.007, 1.0]))


@pytest.mark.parametrize("temperatures, values", [
    ([], []),
    ([27], [1.0]),
    ([27, 27], [1.0, 1.1]),
    ([0, 70], [1.0]),
    ([0, 70], [1.0, -1.0]),
    ([0, 70], [0.0, 1.0]),
    ([0, float("nan")], [1.0, 1.0]),
    ([0, 70], [1.0, float("inf")]),
])
def test_box_tc_unjudgeable_raises(temperatures, values):
    with pytest.raises(ValueError):
        box_tc_ppm(temperatures, values)


# settle_time

def test_settle_first_order_rise():
    tau = 1e-6
    time, signal = first_order(tau, 2e-6, 40e-6, 0.0, 1.0)
    assert settle_time(time, signal, 2e-6, 0.01) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settle_first_order_fall_with_smaller_step():
    tau = 1e-6
    time, signal = first_order(tau, 2e-6, 40e-6, 1.5, 1.0)
    assert settle_time(time, signal, 2e-6, 0.01) == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settle_band_width():
    tau = 1e-6
    time, signal = first_order(tau, 0.0, 40e-6, 0.0, 1.0)
    assert settle_time(time, signal, 0.0, 0.02) == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settle_counted_from_start():
    tau = 1e-6
    time, signal = first_order(tau, 2e-6, 40e-6, 0.0, 1.0)
    assert settle_time(time, signal, 1e-6, 0.01) == pytest.approx(1e-6 + tau * math.log(100), rel=2e-3)


def test_settle_last_exit_wins():
    time = np.linspace(0, 10, 10001)
    signal = np.ones_like(time)
    signal[(time >= 1) & (time <= 1.5)] = 0.5
    signal[(time >= 4) & (time <= 4.2)] = 1.05
    assert settle_time(time, signal, 0.5, 0.01) == pytest.approx(3.7, abs=2e-3)


def test_settle_inside_everywhere_is_zero():
    time = np.linspace(0, 1, 100)
    assert settle_time(time, np.full_like(time, 1.0), 0.2, 0.01) == 0.0


def test_settle_negative_final():
    tau = 1e-6
    time, signal = first_order(tau, 0.0, 40e-6, 0.0, -1.0)
    assert settle_time(time, signal, 0.0, 0.01) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settle_not_settled_raises():
    time = np.linspace(0, 10, 1001)
    with pytest.raises(ValueError, match="settled"):
        settle_time(time, 1 + 0.1 * time, 0.0, 0.01)


@pytest.mark.parametrize("start", [-1.0, 10.0, 11.0, float("nan")])
def test_settle_start_outside_raises(start):
    time = np.linspace(0, 10, 1001)
    with pytest.raises(ValueError):
        settle_time(time, np.ones_like(time), start, 0.01)


@pytest.mark.parametrize("band", [0.0, -0.01, 1.0, float("nan")])
def test_settle_bad_band_raises(band):
    time = np.linspace(0, 10, 1001)
    with pytest.raises(ValueError, match="band"):
        settle_time(time, np.ones_like(time), 0.0, band)


def test_settle_garbled_records_raise():
    time = np.linspace(0, 10, 1001)
    signal = np.ones_like(time)
    with pytest.raises(ValueError, match="increasing"):
        settle_time(time[::-1], signal, 0.0, 0.01)
    repeated = time.copy()
    repeated[500] = repeated[499]
    with pytest.raises(ValueError, match="increasing"):
        settle_time(repeated, signal, 0.0, 0.01)
    with pytest.raises(ValueError, match="samples"):
        settle_time(time, signal[:-1], 0.0, 0.01)
    broken = signal.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError, match="nan"):
        settle_time(time, broken, 0.0, 0.01)
    with pytest.raises(ValueError):
        settle_time([], [], 0.0, 0.01)
    with pytest.raises(ValueError):
        settle_time(time[:5], signal[:5], 0.0, 0.01)
    with pytest.raises(ValueError, match="zero"):
        settle_time(time, np.zeros_like(time), 0.0, 0.01)


# peak_ratio

def test_peak_of_a_second_order_rise_from_zero():
    time, signal = second_order(0.5, 1.0, 60.0, 0.0, 1.2)
    assert peak_ratio(time, signal, 1.0, 0.01) == pytest.approx(1.16303, abs=1e-4)


def test_peak_is_over_the_final_value_not_the_step():
    # the same overshoot in % of a step of half the final value gives half the excess over the final value
    time, signal = second_order(0.5, 1.0, 60.0, 0.6, 1.2)
    assert peak_ratio(time, signal, 1.0, 0.01) == pytest.approx(1 + 0.16303 / 2, abs=1e-4)


def test_peak_of_a_monotonic_rise_is_one():
    time, signal = first_order(1e-6, 2e-6, 60e-6, 0.0, 1.05)
    assert peak_ratio(time, signal, 2e-6, 0.01) == pytest.approx(1.0, abs=1e-6)


def test_peak_ignores_a_dip():
    time = np.linspace(0, 20, 2001)
    signal = np.where((time > 2) & (time < 3), 0.8, 1.0)
    assert peak_ratio(time, signal, 1.0, 0.01) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(1.3, 1.1), (1.1, 1.3)])
def test_peak_takes_the_higher_of_two(first, second):
    time = np.linspace(0, 20, 2001)
    signal = np.ones_like(time)
    signal[(time > 2) & (time < 3)] = first
    signal[(time > 5) & (time < 6)] = second
    assert peak_ratio(time, signal, 1.0, 0.01) == pytest.approx(1.3)


def test_peak_before_start_does_not_count():
    time = np.linspace(0, 20, 2001)
    signal = np.where(time < 1, 1.5, 1.0)
    assert peak_ratio(time, signal, 2.0, 0.01) == pytest.approx(1.0)


def test_peak_refuses_a_negative_or_zero_final():
    time, signal = second_order(0.5, 1.0, 60.0, 0.0, -1.0)
    with pytest.raises(ValueError, match="negative"):
        peak_ratio(time, signal, 1.0, 0.01)
    with pytest.raises(ValueError, match="zero"):
        peak_ratio(time, np.zeros_like(time), 1.0, 0.01)


def test_peak_refuses_an_unsettled_record():
    time, signal = second_order(0.02, 1.0, 30.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="settled|drifts"):
        peak_ratio(time, signal, 1.0, 0.01)


def test_peak_garbled_records_raise():
    time, signal = second_order(0.5, 1.0, 60.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="increasing"):
        peak_ratio(time[::-1], signal, 1.0, 0.01)
    with pytest.raises(ValueError, match="samples"):
        peak_ratio(time[1:], signal, 1.0, 0.01)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        peak_ratio(time, broken, 1.0, 0.01)
    with pytest.raises(ValueError):
        peak_ratio(time, signal, 70.0, 0.01)
    with pytest.raises(ValueError):
        peak_ratio([], [], 0.0, 0.01)


# crossings

def test_crossings_of_a_pulse_train():
    time = np.linspace(0, 10, 1001)
    signal = np.where(((time > 2) & (time < 5)) | (time > 7.5), 1.8, 0.0)
    rising, falling = crossings(time, signal, 0.9)
    assert rising == pytest.approx([2.005, 7.505], abs=1e-9)
    assert falling == pytest.approx([4.995], abs=1e-9)


def test_crossings_interpolate_a_ramp():
    time = np.linspace(0, 4, 401)
    signal = np.interp(time, [0, 1, 1.2, 3, 3.4], [0, 0, 2, 2, 0])
    rising, falling = crossings(time, signal, 0.5)
    assert rising == pytest.approx([1.05], abs=1e-9)
    assert falling == pytest.approx([3.3], abs=1e-9)


def test_crossings_of_an_inverted_pulse_swap():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 5), 0.0, 1.8)
    rising, falling = crossings(time, signal, 0.9)
    assert falling == pytest.approx([2.005], abs=1e-9)
    assert rising == pytest.approx([4.995], abs=1e-9)


def test_crossings_garbled_raise():
    time = np.linspace(0, 10, 1001)
    signal = np.where(time > 2, 1.8, 0.0)
    with pytest.raises(ValueError, match="increasing"):
        crossings(time[::-1], signal, 0.9)
    broken = signal.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="nan"):
        crossings(time, broken, 0.9)
    with pytest.raises(ValueError):
        crossings(time, signal, float("nan"))


# ring_pct

@pytest.mark.parametrize("initial, final", [(0.5, 1.5), (1.5, 0.5), (-0.2, -0.7)])
def test_ring_second_order(initial, final):
    time, signal = second_order(0.5, 1.0, 60.0, initial, final)
    assert ring_pct(time, signal, 1.0) == pytest.approx(16.303, abs=0.01)


def test_ring_lighter_damping():
    time, signal = second_order(0.2, 1.0, 120.0, 2.0, 3.0, points=80001)
    expected = 100 * math.exp(-math.pi * 0.2 / math.sqrt(1 - 0.2**2))
    assert ring_pct(time, signal, 1.0) == pytest.approx(expected, abs=0.02)


def test_ring_overdamped_is_zero():
    time, signal = first_order(1.0, 1.0, 40.0, 0.5, 1.5)
    assert ring_pct(time, signal, 1.0) == 0.0


def test_ring_undershoot_does_not_count():
    # a dip against the step's direction is not ringing past the final value
    time = np.linspace(0, 20, 2001)
    signal = np.where(time < 1, 0.0, 1.0)
    signal[(time > 1) & (time < 2)] = -0.3
    assert ring_pct(time, signal, 1.0) == 0.0


def test_ring_no_step_raises():
    time = np.linspace(0, 20, 2001)
    with pytest.raises(ValueError, match="step"):
        ring_pct(time, np.full_like(time, 1.0), 1.0)


def test_ring_not_settled_raises():
    time, signal = second_order(0.02, 1.0, 30.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="moves"):
        ring_pct(time, signal, 1.0)


@pytest.mark.parametrize("kick", [0.0, -1.0, 60.0, float("inf")])
def test_ring_kick_outside_raises(kick):
    time, signal = second_order(0.5, 1.0, 60.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        ring_pct(time, signal, kick)


def test_ring_garbled_records_raise():
    time, signal = second_order(0.5, 1.0, 60.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="increasing"):
        ring_pct(time[::-1], signal, 1.0)
    with pytest.raises(ValueError, match="samples"):
        ring_pct(time[1:], signal, 1.0)
    broken = signal.copy()
    broken[-1] = np.inf
    with pytest.raises(ValueError, match="inf"):
        ring_pct(time, broken, 1.0)


# error_pct

@pytest.mark.parametrize("values", [[0.97, 1.02], [1.02, 0.97]])
def test_error_below_is_worst(values):
    assert error_pct(values, 1.0) == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[0.99, 1.04], [1.04, 0.99]])
def test_error_above_is_worst(values):
    assert error_pct(values, 1.0) == pytest.approx(4.0)


def test_error_relative_to_nominal():
    assert error_pct([4.1e-6], 4e-6) == pytest.approx(2.5)
    assert error_pct([-4.1e-6], -4e-6) == pytest.approx(2.5)


@pytest.mark.parametrize("values, nominal", [([], 1.0), ([1.0, float("nan")], 1.0), ([1.0], 0.0), ([1.0], float("nan")),
                                             ([1.0], "one")])
def test_error_unjudgeable_raises(values, nominal):
    with pytest.raises(ValueError):
        error_pct(values, nominal)


# step_max_pct

def test_step_of_the_trim_law():
    currents = [(56 + code) / 72 for code in range(32)]
    assert step_max_pct(currents) == pytest.approx(100 / 56)


def test_step_both_orders():
    assert step_max_pct([1.0, 1.02, 1.03]) == pytest.approx(2.0)
    assert step_max_pct([1.03, 1.02, 1.0]) == pytest.approx(100 * 0.02 / 1.02)


def test_step_catches_a_missing_bit():
    currents = [(56 + code - 4 * ((code >> 3) & 1)) / 72 for code in range(32)]
    assert step_max_pct(currents) == pytest.approx(100 * 5 / 67)


@pytest.mark.parametrize("currents", [[], [1.0], [1.0, 0.0], [1.0, -1.0], [1.0, float("nan")]])
def test_step_unjudgeable_raises(currents):
    with pytest.raises(ValueError):
        step_max_pct(currents)


# pick_code

def test_pick_nearest():
    assert pick_code([0.9, 0.98, 1.01, 1.1], 1.0) == 2
    assert pick_code([1.1, 1.01, 0.98, 0.9], 1.0) == 1


def test_pick_tie_goes_to_lower_code():
    assert pick_code([0.75, 1.25], 1.0) == 0
    assert pick_code([1.25, 0.75], 1.0) == 0
    assert pick_code([1.5, 0.75, 1.25], 1.0) == 1


@pytest.mark.parametrize("currents, target", [([], 1.0), ([1.0, float("nan")], 1.0), ([1.0], float("inf"))])
def test_pick_unjudgeable_raises(currents, target):
    with pytest.raises(ValueError):
        pick_code(currents, target)


def test_settle_time_refuses_a_tail_still_drifting_inside_the_band():
    # a slow tail inside the band: a final value read from it is not the settled one
    time = np.linspace(0, 60e-6, 6001)
    signal = 1 - 0.05 * np.exp(-time / 2e-6) - 0.05 * np.exp(-time / 30e-6)
    with pytest.raises(ValueError):
        settle_time(time, signal, 0.0, 0.01)


# loop_margins

def two_pole_loop(gain, first, second, points=400):
    frequency = np.logspace(-2, 8, points)
    ratio = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return frequency, ratio


def test_loop_margins_of_a_known_two_pole_loop():
    # with the second pole at the gain-bandwidth product, |T| = 1 at 0.786 of it and the margin is 51.8 degrees
    frequency, ratio = two_pole_loop(1e4, 10.0, 1e5)
    dc, crossover, margin = loop_margins(frequency, ratio)
    assert dc == pytest.approx(1e4, rel=1e-3)
    assert crossover == pytest.approx(0.786 * 1e5, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_loop_margins_follow_the_gain():
    # twice the gain moves the crossover up by about 1.4 and takes margin off
    frequency, ratio = two_pole_loop(2e4, 10.0, 1e5)
    dc, crossover, margin = loop_margins(frequency, ratio)
    assert crossover == pytest.approx(1.25e5, rel=0.02)
    assert margin == pytest.approx(38.7, abs=0.7)


def test_loop_margins_unwrap_past_minus_180():
    # three poles: the phase passes -180 before the crossing, so the margin is negative
    frequency = np.logspace(0, 8, 600)
    ratio = 1e3 / (1 + 1j * frequency / 1e3) ** 3
    _, crossover, margin = loop_margins(frequency, ratio)
    assert crossover == pytest.approx(1e3 * math.sqrt(1e3 ** (2 / 3) - 1), rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.5)


def test_loop_margins_refuse_regeneration_no_crossing_and_garbage():
    frequency, ratio = two_pole_loop(1e4, 10.0, 1e5)
    with pytest.raises(ValueError):
        loop_margins(frequency, -ratio)
    with pytest.raises(ValueError):
        loop_margins(frequency[:50], ratio[:50])
    garbled = ratio.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        loop_margins(frequency, garbled)
    with pytest.raises(ValueError):
        loop_margins(frequency[::-1], ratio)
    with pytest.raises(ValueError):
        loop_margins(frequency, ratio[:-1])


def resonant_loop(margins):
    """|T| from 100 down through 1 at 1 kHz, back above 1 at 10 kHz and through 1 again at 100 kHz, with the
    phase held flat around each crossing at the margin asked for."""
    frequency = np.logspace(1, 7, 1201)
    decade = np.log10(frequency)
    magnitude = np.interp(decade, [1, 3, 3.5, 4, 4.5, 5, 7], [100, 1, 0.5, 1, 2, 1, 0.01])
    phase = np.interp(decade, [1, 2.8, 3.2, 3.8, 4.2, 4.8, 5.2, 7],
                      [-90, margins[0] - 180, margins[0] - 180, margins[1] - 180, margins[1] - 180,
                       margins[2] - 180, margins[2] - 180, -200])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, crossover", [((80, 60, 20), 1e5), ((20, 60, 80), 1e3), ((80, 15, 60), 1e4)])
def test_loop_margins_take_the_worst_of_several_crossings(margins, crossover):
    frequency, ratio = resonant_loop(margins)
    _, found, margin = loop_margins(frequency, ratio)
    assert found == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(min(margins), abs=0.2)


def test_loop_margins_refuse_a_loop_still_above_one_at_the_sweeps_end():
    frequency, ratio = resonant_loop((80, 60, 20))
    with pytest.raises(ValueError):
        loop_margins(frequency[:700], ratio[:700])
