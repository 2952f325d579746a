"""Measures on simulated records, judged the same way by every bench and test."""

import math
import re

import numpy as np

MIN_SAMPLES = 10
FINAL_FRACTION = 0.02
SETTLED_FRACTION = 0.10

_VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def _finite(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def checked_record(time, signal):
    """time and signal as arrays, once both are finite, equal in length and time strictly rises."""
    time = _finite(time, "time", MIN_SAMPLES)
    signal = _finite(signal, "signal", MIN_SAMPLES)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} samples and signal {signal.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing (unsorted or repeated samples)")
    return time, signal


def _tail(time, signal, begin, fraction, what):
    """Samples in the last fraction of the record after begin."""
    edge = time[-1] - fraction * (time[-1] - begin)
    chosen = signal[time >= edge]
    if chosen.size < 1:
        raise ValueError(f"no sample in the last {fraction:.0%} of the record for the {what}")
    return chosen


def final_value(time, signal, start):
    """Mean of the last part of the record after start, the value a settling time is measured to."""
    return float(_tail(time, signal, start, FINAL_FRACTION, "final value").mean())


def read_values(text):
    """Every 'name = number' line of ngspice output, as {lower-case name: [values]}."""
    found = {}
    for line in str(text).splitlines():
        match = _VALUE_LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {line.strip()!r}")
        found.setdefault(name, []).append(value)
    return found


def box_tc_ppm(temperatures, values):
    """Box method, (max - min) / (mean * temperature span), in ppm per degree."""
    temperatures = _finite(temperatures, "temperatures", 2)
    values = _finite(values, "values", 2)
    if temperatures.size != values.size:
        raise ValueError(f"{temperatures.size} temperatures and {values.size} values")
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise ValueError("box TC needs at least two distinct temperatures")
    if not (np.all(values > 0) or np.all(values < 0)):
        raise ValueError("box TC needs values of one sign, none of them zero")
    return float((values.max() - values.min()) / (abs(values.mean()) * span) * 1e6)


def _settled(time, signal, start, band):
    """The record from start on and its final value, once the tail has settled to within a tenth of band."""
    time, signal = checked_record(time, signal)
    start = _scalar(start, "start")
    band = _scalar(band, "band")
    if not 0 < band < 1:
        raise ValueError(f"band is a fraction between 0 and 1, got {band}")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} lies outside the record {time[0]:g} to {time[-1]:g}")

    after = time >= start
    time, signal = time[after], signal[after]
    if time.size < MIN_SAMPLES:
        raise ValueError(f"only {time.size} samples after start, need {MIN_SAMPLES}")
    final = final_value(time, signal, start)
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no width")
    width = band * abs(final)

    # not settled: the tail must stay in the band and drift by less than a tenth of it, so that the
    # final value it gives is the settled one
    tail = _tail(time, signal, start, SETTLED_FRACTION, "settling check")
    if np.any(np.abs(tail - final) > width):
        raise ValueError(f"signal has not settled within {band:.3%} in the last {SETTLED_FRACTION:.0%} of the record")
    if tail.max() - tail.min() > 0.1 * width:
        raise ValueError(f"signal still drifts by more than a tenth of the {band:.3%} band in the last {SETTLED_FRACTION:.0%} of the record")
    return time, signal, final


def settle_time(time, signal, start, band):
    """Time from start to the last exit from final * (1 +- band), interpolated between samples."""
    time, signal, final = _settled(time, signal, start, band)
    width = band * abs(final)
    error = np.abs(signal - final)
    outside = np.nonzero(error > width)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # band edge crossing between the last outside sample and the next one
    fraction = (error[last] - width) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start)


def peak_ratio(time, signal, start, band):
    """Highest value from start on over the final value, which must be positive and settled within band."""
    _, signal, final = _settled(time, signal, start, band)
    if final < 0:
        raise ValueError(f"final value {final:g} is negative, so a peak over it has no meaning")
    return float(signal.max() / final)


def crossings(time, signal, level):
    """Times at which signal rises through level and falls through it, interpolated between samples."""
    time, signal = checked_record(time, signal)
    level = _scalar(level, "level")
    above = signal > level
    rising, falling = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        moment = float(time[index] + fraction * (time[index + 1] - time[index]))
        (rising if above[index + 1] else falling).append(moment)
    return rising, falling


def ring_pct(time, signal, kick):
    """Largest excursion past the final value in the step's direction, in % of the step."""
    time, signal = checked_record(time, signal)
    kick = _scalar(kick, "kick")
    before = np.nonzero(time < kick)[0]
    if before.size == 0 or kick >= time[-1]:
        raise ValueError(f"kick {kick:g} does not lie inside the record {time[0]:g} to {time[-1]:g}")
    initial = signal[before[-1]]

    after = time > kick
    time, signal = time[after], signal[after]
    if time.size < MIN_SAMPLES:
        raise ValueError(f"only {time.size} samples after the kick, need {MIN_SAMPLES}")
    final = final_value(time, signal, kick)
    step = final - initial
    if abs(step) <= 1e-6 * max(abs(initial), abs(final)):
        raise ValueError(f"no step to judge ringing against ({initial:g} to {final:g})")

    # not settled
    tail = _tail(time, signal, kick, SETTLED_FRACTION, "settling check")
    if tail.max() - tail.min() > 0.01 * abs(step):
        raise ValueError(f"signal still moves more than 1% of the step in the last {SETTLED_FRACTION:.0%} of the record")

    excursion = np.max(np.sign(step) * (signal - final))
    return float(100 * max(0.0, excursion) / abs(step))


def loop_margins(frequency, ratio):
    """DC loop gain, unity crossover and phase margin of a return ratio T (negative feedback: T > 0 at DC).

    The phase is unwrapped from the lowest frequency. A resonance can take |T| back above 1 after its first
    crossing, so the margin is taken at every crossing of |T| = 1, interpolated in log frequency, and the
    smallest is returned with its crossover.
    """
    frequency = _finite(frequency, "frequency", MIN_SAMPLES)
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.shape != frequency.shape or not np.all(np.isfinite(ratio)):
        raise ValueError("return ratio must be finite and match the frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rise")
    dc = ratio[0].real
    if 1 + dc <= 0:
        raise ValueError(f"1 + T at DC is {1 + dc:.4g}: the loop is regenerative")
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ValueError("the return ratio's magnitude does not cross 1 inside the sweep")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    above = magnitude > 1
    worst = None
    for k in np.nonzero(above[:-1] != above[1:])[0] + 1:
        fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
        crossover = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
        margin = 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])
        if worst is None or margin < worst[1]:
            worst = (crossover, margin)
    return float(dc), float(worst[0]), float(worst[1])


def error_pct(values, nominal):
    """Largest deviation from nominal, as a magnitude in %."""
    values = _finite(values, "values")
    nominal = _scalar(nominal, "nominal")
    if nominal == 0:
        raise ValueError("nominal is zero")
    return float(np.max(np.abs(values - nominal)) / abs(nominal) * 100)


def step_max_pct(currents):
    """Largest step between neighbouring codes, in % of the lower code's current."""
    currents = _finite(currents, "currents", 2)
    if np.any(currents <= 0):
        raise ValueError("every code's current must be positive")
    return float(np.max(np.abs(np.diff(currents)) / currents[:-1]) * 100)


def pick_code(currents, target):
    """Code whose current lies nearest the target, the lower code on a tie."""
    currents = _finite(currents, "currents")
    target = _scalar(target, "target")
    # argmin returns the first minimum, so a tie goes to the lower code
    return int(np.argmin(np.abs(currents - target)))
