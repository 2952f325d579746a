"""Figures of the deck benches, from the lines and waveforms that each deck leaves in its run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from cuarta import measure

VREF_WINDOW = (0.8, 1.2)
IQ_WINDOW = (4e-6, 40e-6)
NOMINAL = {0: 1e-6, 1: 4e-6}
EN_EDGE = 2e-6
VREF_BAND, IREF_BAND = 0.01, 0.02
REWAKE_OFF = (0.3e-6, 1e-6, 3e-6, 10e-6)
REWAKE_TOLERANCE = 20e-9
REWAKE_GUARD = 100e-9
PSRR_FREQUENCY = 1e3
LOOP_GAIN_MIN = 10
PSRR_WINDOW = (1.05e-3, 4.05e-3)
KICK_TIME = 40e-6


def records(text):
    """The deck's own 'cuarta key value ...' lines, each as a dict of strings."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "cuarta":
            continue
        if len(words) % 2 == 0:
            raise ValueError(f"odd record line: {line!r}")
        found.append(dict(zip(words[1::2], words[2::2])))
    if not found:
        raise ValueError("the deck printed no record lines")
    return found


def number(record, key):
    if key not in record:
        raise ValueError(f"record {record} has no {key}")
    value = float(record[key])
    if not math.isfinite(value):
        raise ValueError(f"{key} is {record[key]}")
    return value


def working(record, supply_sign=-1):
    """VREF in its window and the supply current, less IREF, in the core's band.

    The decks report the supply current as ngspice gives it for their source, negative for VSUP, which
    delivers it, and positive for idd's ammeter in series with the macro, so supply_sign turns it into a draw.
    """
    vref = number(record, "vref")
    supply = supply_sign * number(record, "idd")
    delivered = number(record, "iref") if "iref" in record else 0.0
    return VREF_WINDOW[0] <= vref <= VREF_WINDOW[1] and IQ_WINDOW[0] <= supply - delivered <= IQ_WINDOW[1]


def waveform(path, columns):
    """Columns of an ngspice wrdata file: time, then each vector's values."""
    if not Path(path).exists():
        raise ValueError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 * columns:
        raise ValueError(f"{path} holds {data.shape}, not {columns} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def tone(time, signal, frequency, window):
    """Amplitude of one frequency over a whole number of periods, fitted with an offset, a drift and two harmonics."""
    start, stop = window
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {window} lies outside the record {time[0]}..{time[-1]}")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"window {window} is not a whole number of periods")
    grid = np.linspace(start, stop, 64 * round(periods), endpoint=False)
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - start] + [wave(k * angle) for k in (1, 2, 3) for wave in (np.sin, np.cos)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def return_ratio(voltage_run, current_run):
    """Return ratio at a break from a series voltage probe x to y and a current probe into y.

    Each run gives v(x) and the current through the voltage probe from x to y. The voltage run drives the
    probe with 1 V, the current run injects 1 A into y. Middlebrook's combination of the two injections,
    T = (Tv Ti - 1)/(Tv + Ti + 2), holds for a break with transmission both ways. A loop of negative
    feedback gives a positive T, a regenerative one a negative T.
    """
    vx1, _ = voltage_run
    _, i2 = current_run
    voltage_ratio = -vx1 / (vx1 - 1)
    current_ratio = -i2 / (i2 + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def complex_columns(path):
    """Frequency and complex vectors of an ngspice wrdata file of an AC run."""
    if not Path(path).exists():
        raise ValueError(f"no AC file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] % 3 or data.shape[0] < 3:
        raise ValueError(f"{path} has {data.shape}, not AC columns")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(data.shape[1] // 3)]


def func(folder, text):
    rows = records(text)
    if len(rows) != 2 or not all(map(working, rows)):
        return ["func: not in working state"]
    errors = [measure.error_pct([number(row, "iref")], NOMINAL[int(row["range"])]) for row in rows]

    # one value a run of the 4 uA range's IREF and VREF, for the spread over mismatch samples
    high = [row for row in rows if row["range"] == "1"]
    if len(high) != 1:
        raise ValueError("func needs exactly one record of the 4 uA range")
    return [f"vref_v = {number(row, 'vref'):.6g}" for row in rows] + [
        f"iref_err_pct = {max(errors):.6g}",
        f"iref_untrimmed_ua = {number(high[0], 'iref') * 1e6:.6g}",
        f"vref_untrimmed_v = {number(high[0], 'vref'):.6g}"]


def vtc(folder, text):
    rows = records(text)
    if len(rows) < 2 or not all(map(working, rows)):
        return ["vtc: not in working state"]
    temperatures = [number(row, "temp") for row in rows]
    values = [number(row, "vref") for row in rows]
    lines = [f"point: {t:g} C vref {v:.6f} V" for t, v in zip(temperatures, values)]
    return lines + [f"vref_tc_ppm = {measure.box_tc_ppm(temperatures, values):.6g}"]


def psrr(folder, text):
    rows = records(text)
    if len(rows) != 1 or not working(rows[0]):
        return ["psrr: not in working state"]
    time, (supply, vref) = waveform(folder / "psrr_wave.txt", 2)
    ripple = tone(time, supply, PSRR_FREQUENCY, PSRR_WINDOW)
    response = tone(time, vref, PSRR_FREQUENCY, PSRR_WINDOW)
    if ripple <= 0 or response <= 0:
        raise ValueError("no ripple found")
    return [f"psrr_1k_db = {20 * math.log10(ripple / response):.6g}"]


def wake(folder, text):
    rows = records(text)
    if len(rows) != 2 or not all(map(working, rows)):
        return ["wake: not in working state"]
    lines = []
    for row in rows:
        time, (vref, iref) = waveform(folder / f"wake_{row['range']}", 2)
        lines.append(f"t_vref_us = {measure.settle_time(time, vref, EN_EDGE, VREF_BAND) * 1e6:.6g}")
        lines.append(f"t_iref_us = {measure.settle_time(time, iref, EN_EDGE, IREF_BAND) * 1e6:.6g}")
        lines.append(f"vref_peak_ratio = {measure.peak_ratio(time, vref, EN_EDGE, VREF_BAND):.6g}")
    return lines


def en_phases(time, en):
    """EN's rising and falling edges at half its high level, checked against the rewake deck's low phases."""
    rising, falling = measure.crossings(time, en, 0.5 * np.max(en))
    if len(rising) != len(REWAKE_OFF) + 1 or len(falling) != len(REWAKE_OFF):
        raise ValueError(f"EN rises {len(rising)} times and falls {len(falling)} times, "
                         f"not {len(REWAKE_OFF) + 1} and {len(REWAKE_OFF)}")
    if not all(rise < fall for rise, fall in zip(rising, falling)):
        raise ValueError("EN falls before it rises")
    for fall, rise, off in zip(falling, rising[1:], REWAKE_OFF):
        if abs(rise - fall - off) > REWAKE_TOLERANCE:
            raise ValueError(f"EN is low for {(rise - fall) * 1e6:.4g} us where {off * 1e6:g} us was expected")
    return rising, falling


def rewake_times(time, vref, iref, start, stop):
    """VREF's and IREF's settling times from an EN rise at start, over the record up to stop."""
    kept = time <= stop
    return (measure.settle_time(time[kept], vref[kept], start, VREF_BAND),
            measure.settle_time(time[kept], iref[kept], start, IREF_BAND))


def rewake(folder, text):
    rows = records(text)
    if len(rows) != 2 or not all(map(working, rows)):
        return ["rewake: not in working state"]
    lines, figures = [], []
    for row in rows:
        # EN as ngspice stepped it, so that its edges are not smeared by the grid of the other two
        en_time, (en,) = waveform(folder / f"rewake_en_{row['range']}", 1)
        rising, falling = en_phases(en_time, en)
        time, (vref, iref) = waveform(folder / f"rewake_{row['range']}", 2)
        stops = [fall - REWAKE_GUARD for fall in falling] + [time[-1]]
        labels = ["wake"] + [f"off {off * 1e6:g} us" for off in REWAKE_OFF]
        for index, (label, start, stop) in enumerate(zip(labels, rising, stops)):
            t_vref, t_iref = rewake_times(time, vref, iref, start, stop)
            lines.append(f"point: range {row['range']} {label} t_vref_us {t_vref * 1e6:.4g} t_iref_us {t_iref * 1e6:.4g}")
            # the first wake-up is the wake bench's figure; here it only has to settle
            if index:
                figures += [f"t_rewake_us = {t_vref * 1e6:.6g}", f"t_rewake_us = {t_iref * 1e6:.6g}"]
    return lines + figures


def idd(folder, text):
    rows = records(text)
    if len(rows) != 2 or not working(rows[0], supply_sign=1):
        return ["idd: not in working state"]
    active = number(rows[0], "idd") - number(rows[0], "iref")
    down = number(rows[1], "idd")
    return [f"iq_active_ua = {abs(active) * 1e6:.6g}", f"i_pd_na = {abs(down) * 1e9:.6g}"]


def start(folder, text):
    rows = records(text)
    if not rows or rows[0].get("case") != "en_step" or not working(rows[0]):
        return ["start: not in working state"]
    return [f"point: {row['case']} vref {number(row, 'vref'):.6f} V" for row in rows] + [
        f"vref_v = {number(row, 'vref'):.6g}" for row in rows]


def stab(folder, text):
    rows = records(text)
    if len(rows) != 2 or not working(rows[0]):
        return ["stab: not in working state"]
    if not VREF_WINDOW[0] <= number(rows[1], "op_vref") <= VREF_WINDOW[1]:
        return ["stab: the operating point for the return ratio is not the working state"]
    frequency, (v1, i1) = complex_columns(folder / "stab_tian_v.txt")
    other, (v2, i2) = complex_columns(folder / "stab_tian_i.txt")
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise ValueError("the two AC runs have different frequencies")
    ratio = return_ratio((v1, i1), (v2, i2))

    # a loop without enough gain, or a regenerative one, gets no figures at all
    dc = ratio[0].real
    if 1 + dc <= 0 or dc < LOOP_GAIN_MIN:
        return [f"stab: DC return ratio {dc:.4g}, not a negative-feedback loop with a gain of {LOOP_GAIN_MIN:g} or more"]
    dc, crossover, margin = measure.loop_margins(frequency, ratio)
    time, (gain_node, vref) = waveform(folder / "stab_kick.txt", 2)

    # imported here because the split module builds on this one
    from cuarta.split import kick_tau
    return [f"loop_gain = {dc:.6g}", f"crossover_khz = {crossover / 1e3:.6g}", f"phase_margin_deg = {margin:.6g}",
            f"ring_pct = {measure.ring_pct(time, gain_node, KICK_TIME):.6g}",
            f"slow_tau_us = {kick_tau(time, vref, KICK_TIME) * 1e6:.6g}"]


BENCHES = {"func": func, "vtc": vtc, "psrr": psrr, "wake": wake, "rewake": rewake, "idd": idd, "start": start,
           "stab": stab}


def run_bench(benches, name):
    """Print the figures of one bench's run, from the folder that signoff names in SIGNOFF_DIR."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "run.log").read_text(errors="replace")
    for line in benches[name](folder, text):
        print(line)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m cuarta.post {{{','.join(BENCHES)}}}")
    run_bench(BENCHES, argv[1])


if __name__ == "__main__":
    main(sys.argv)
