"""Where the wake-up spends its time: the start-up's release, the overshoot and the tail of the settling."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuarta import measure
from cuarta.post import EN_EDGE, IREF_BAND, KICK_TIME, VREF_BAND, number, records, run_bench, waveform, working

SETTLE_BANDS = {"vref": VREF_BAND, "iref": IREF_BAND}

# the tail of the wake-up, as a share of the final value, and of the kick, as a share of its peak
# Where the release leaves the slow mode little to do (tt and ff at 1.8 V), the fast loop's ringing still
# shows down to a few tenths of a percent. After the kick, g comes back up to a fifth of its excursion
# about 3 us later.
WAKE_TAIL = (0.003, 0.0003)
KICK_TAIL = (0.1, 0.01)
MIN_FIT_SAMPLES = 10
TAIL_SPAN = 3
TAIL_BEND = 0.2

WAKE_FIGURES = ("release_us", "i_release_ua", "i_final_ua", "i_release_err_pct", "vn_release_err_pct",
                "vref_peak_ratio", "vref_peak_us", "iref_peak_ratio", "iref_peak_us", "t_vref_us", "t_iref_us",
                "tau_vref_us", "tau_iref_us", "tau_i_us", "vref_slow_err_pct", "t_vref_cascade_us")
PEAK_TIMES = {"vref_peak_us": "vref", "iref_peak_us": "iref"}
KICK_FIGURES = ("tau_vref_us", "tau_g_us", "tau_vn_us", "tau_i_us")
KICK_SIGNALS = ("vref", "g", "vn", "i")
WAKE_POINTS = [(corner, vdd) for corner in ("tt", "ss", "ff") for vdd in ("1.62", "1.8", "1.95")]
KICK_POINTS = [(corner, "1.8") for corner in ("tt", "ss", "ff")]


def release_time(time, pull, start, threshold):
    """Last falling crossing of pull through threshold after start, interpolated; pull must stay low after it."""
    time, pull = measure.checked_record(time, pull)
    start = measure._scalar(start, "start")
    threshold = measure._scalar(threshold, "threshold")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} lies outside the record {time[0]:g} to {time[-1]:g}")
    if pull[-1] >= threshold:
        raise ValueError("the pull is still on at the end of the record")
    above = pull >= threshold
    falls = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > start))[0]
    if falls.size == 0:
        raise ValueError(f"the pull does not fall through {threshold:g} after {start:g}")
    k = falls[-1]
    fraction = (pull[k] - threshold) / (pull[k] - pull[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def value_at(time, signal, when):
    time, signal = measure.checked_record(time, signal)
    when = measure._scalar(when, "time")
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:g} lies outside the record {time[0]:g} to {time[-1]:g}")
    return float(np.interp(when, time, signal))


def peak(time, signal, start):
    """Largest value after start and when it comes."""
    time, signal = measure.checked_record(time, signal)
    after = time >= start
    if np.count_nonzero(after) < measure.MIN_SAMPLES:
        raise ValueError(f"fewer than {measure.MIN_SAMPLES} samples after {start:g}")
    k = int(np.argmax(signal[after]))
    return float(signal[after][k]), float(time[after][k])


@dataclass
class Tail:
    """An exponential tail, error(t) = error * exp(-(t - time) / tau)."""
    tau: float
    time: float
    error: float

    def at(self, when):
        return self.error * np.exp(-(when - self.time) / self.tau)


def tail_fit(time, signal, start, final, high, low):
    """Fit of log |signal - final| over the tail: down from high, or from the peak after the error's last
    change of sign where that is lower, to the last exit above low.

    high and low are magnitudes of the error. The stretch must fall by a factor of TAIL_SPAN at least and
    stay within TAIL_BEND of one exponential, or no time constant is given.
    """
    time, signal = measure.checked_record(time, signal)
    final = measure._scalar(final, "final")
    if not 0 < low < high:
        raise ValueError(f"the tail needs 0 < low < high, got {low:g} and {high:g}")
    after = time >= start
    time, error = time[after], signal[after] - final
    above_low = np.nonzero(np.abs(error) > low)[0]
    if above_low.size == 0:
        raise ValueError(f"the error never exceeds {low:g} after {start:g}")
    end = above_low[-1] + 1
    if end == time.size:
        raise ValueError(f"the error is still above {low:g} at the end of the record")

    # the last lobe of the error before it stays below low
    changes = np.nonzero(np.sign(error[1:end]) != np.sign(error[:end - 1]))[0]
    first = changes[-1] + 1 if changes.size else 0
    lobe = np.abs(error[first:end])
    above_high = np.nonzero(lobe > high)[0]
    first += above_high[-1] + 1 if above_high.size else int(np.argmax(lobe))
    time, error = time[first:end], error[first:end]
    if time.size < MIN_FIT_SAMPLES:
        raise ValueError(f"only {time.size} samples in the tail, need {MIN_FIT_SAMPLES}")
    if np.abs(error[0]) < TAIL_SPAN * low:
        raise ValueError(f"the tail falls only from {abs(error[0]):g} to {low:g}")
    logarithm = np.log(np.abs(error))
    slope, intercept = np.polyfit(time - time[0], logarithm, 1)
    if slope >= 0:
        raise ValueError("the tail's error does not decay")
    bend = np.max(np.abs(logarithm - (intercept + slope * (time - time[0]))))
    if bend > TAIL_BEND:
        raise ValueError(f"the tail is not one exponential: the fit misses by up to {np.expm1(bend):.0%}")
    return Tail(float(-1 / slope), float(time[0]), float(np.sign(error[0]) * np.exp(intercept)))


def wake_figures(time, vref, iref, icore, vn, pull, supply, start=EN_EDGE):
    """The wake-up's split at one point, every time from start (EN's edge).

    vref_slow_err_pct is the slow mode's share of the release error: VREF's tail fit taken back to the
    release. t_vref_cascade_us is the plan's estimate from it, the release time plus the tail's time
    constant times ln(slow error / 1%). A peak's time is given only where the peak leaves the settling band.
    """
    for signal in (vref, iref, icore, vn, pull):
        measure.checked_record(time, signal)
    supply = measure._scalar(supply, "supply")
    if supply <= 0:
        raise ValueError(f"supply {supply:g} is not positive")
    release = release_time(time, pull, start, supply / 2)
    finals = {name: measure.final_value(time, signal, start)
              for name, signal in (("vref", vref), ("iref", iref), ("i", icore), ("vn", vn))}
    for name, final in finals.items():
        if final <= 0:
            raise ValueError(f"{name}'s final value {final:g} is not positive")
    i_release = value_at(time, icore, release)
    vn_release = value_at(time, vn, release)

    high, low = WAKE_TAIL
    tails = {name: tail_fit(time, signal, start, finals[name], high * finals[name], low * finals[name])
             for name, signal in (("vref", vref), ("iref", iref), ("i", icore))}
    figures = {
        "release_us": (release - start) * 1e6,
        "i_release_ua": i_release * 1e6,
        "i_final_ua": finals["i"] * 1e6,
        "i_release_err_pct": (i_release / finals["i"] - 1) * 100,
        "vn_release_err_pct": (vn_release / finals["vn"] - 1) * 100,
        "t_vref_us": measure.settle_time(time, vref, start, SETTLE_BANDS["vref"]) * 1e6,
        "t_iref_us": measure.settle_time(time, iref, start, SETTLE_BANDS["iref"]) * 1e6,
        "tau_vref_us": tails["vref"].tau * 1e6,
        "tau_iref_us": tails["iref"].tau * 1e6,
        "tau_i_us": tails["i"].tau * 1e6,
        "vref_slow_err_pct": tails["vref"].at(release) / finals["vref"] * 100,
    }
    excess = max(abs(figures["vref_slow_err_pct"]) / (SETTLE_BANDS["vref"] * 100), 1)
    figures["t_vref_cascade_us"] = figures["release_us"] + figures["tau_vref_us"] * np.log(excess)

    # peaks after the release: IREF spikes for about 10 ns at EN's edge, which is no overshoot
    for name, signal in (("vref", vref), ("iref", iref)):
        value, when = peak(time, signal, release)
        figures[f"{name}_peak_ratio"] = value / finals[name]
        if value > finals[name] * (1 + SETTLE_BANDS[name]):
            figures[f"{name}_peak_us"] = (when - start) * 1e6
    return figures


def kick_tau(time, signal, kick=KICK_TIME):
    """Time constant of the tail of a kick's response, between shares of its peak excursion."""
    time, signal = measure.checked_record(time, signal)
    final = measure.final_value(time, signal, kick)
    after = time > kick
    if np.count_nonzero(after) < measure.MIN_SAMPLES:
        raise ValueError(f"fewer than {measure.MIN_SAMPLES} samples after the kick at {kick:g}")
    excursion = float(np.max(np.abs(signal[after] - final)))
    if excursion <= 0:
        raise ValueError("the kick moves nothing")
    return tail_fit(time, signal, kick, final, KICK_TAIL[0] * excursion, KICK_TAIL[1] * excursion).tau


def _format(figures, names):
    return [f"{name} = {figures[name]:.6g}" for name in names if name in figures]


def wake(folder, text):
    rows = records(text)
    if len(rows) != 1 or not working(rows[0]):
        return ["split: not in working state"]
    time, (vref, iref, icore, vn, g, vp, pull) = waveform(Path(folder) / "wake_split.txt", 7)
    return _format(wake_figures(time, vref, iref, icore, vn, pull, number(rows[0], "vdd")), WAKE_FIGURES)


def kick(folder, text):
    rows = records(text)
    if len(rows) != 1 or not working(rows[0]):
        return ["kick: not in working state"]
    if number(rows[0], "pull") >= number(rows[0], "vdd") / 2:
        return ["kick: the start-up still pulls before the kick"]
    time, signals = waveform(Path(folder) / "kick_tail.txt", 4)
    taus = {f"tau_{name}_us": kick_tau(time, signal) * 1e6 for name, signal in zip(KICK_SIGNALS, signals)}
    return _format(taus, KICK_FIGURES)


BENCHES = {"wake": wake, "kick": kick}


def _figures(line_list, names, where):
    """The named figures, each printed once. A peak's time may be absent only for a peak inside its band."""
    found = measure.read_values("\n".join(line_list))
    needed = [name for name in names if name not in PEAK_TIMES]
    for name, signal in PEAK_TIMES.items():
        ratio = found.get(f"{signal}_peak_ratio", [])
        if name in names and (name in found or len(ratio) != 1 or ratio[0] > 1 + SETTLE_BANDS[signal]):
            needed.append(name)
    missing = [name for name in needed if len(found.get(name, [])) != 1]
    if missing:
        raise ValueError(f"{where}: no single figure {', '.join(missing)}: {' | '.join(line_list)}")
    return {name: found[name][0] for name in needed}


def point_folder(run, bench, corner, vdd):
    return Path(run) / "spec" / bench / f"{corner}_vdd_{vdd}"


def table(wake_run, kick_run):
    """The nine wake points and the three kicks, read again from the run folders that signoff sim left."""
    wake_rows, kick_rows = [], []
    for corner, vdd in WAKE_POINTS:
        folder = point_folder(wake_run, "split", corner, vdd)
        text = _read_log(folder)
        wake_rows.append((corner, vdd, _figures(wake(folder, text), WAKE_FIGURES, folder)))
    for corner, vdd in KICK_POINTS:
        folder = point_folder(kick_run, "kick", corner, vdd)
        text = _read_log(folder)
        kick_rows.append((corner, vdd, _figures(kick(folder, text), KICK_FIGURES, folder)))

    columns = [("release_us", "release us", 2), ("i_release_err_pct", "I err %", 1),
               ("vn_release_err_pct", "vn err %", 1), ("vref_peak_ratio", "VREF pk", 3),
               ("vref_peak_us", "at us", 2), ("iref_peak_ratio", "IREF pk", 3), ("iref_peak_us", "at us", 2),
               ("t_vref_us", "VREF 1% us", 2), ("t_iref_us", "IREF 2% us", 2), ("tau_vref_us", "tau VREF us", 2),
               ("tau_iref_us", "tau IREF us", 2), ("tau_i_us", "tau I us", 2),
               ("vref_slow_err_pct", "slow err %", 1), ("t_vref_cascade_us", "cascade us", 2)]
    lines = ["corner vdd   " + " ".join(f"{title:>11}" for _, title, _ in columns)]
    for corner, vdd, figures in wake_rows:
        cells = [f"{figures[key]:11.{digits}f}" if key in figures else f"{'-':>11}" for key, _, digits in columns]
        lines.append(f"{corner:<6} {vdd:<5}" + " ".join(cells))
    lines.append("")
    lines.append("kick   vdd   " + " ".join(f"{name:>11}" for name in KICK_FIGURES))
    for corner, vdd, figures in kick_rows:
        lines.append(f"{corner:<6} {vdd:<5}" + " ".join(f"{figures[name]:11.2f}" for name in KICK_FIGURES))
    return lines


def _read_log(folder):
    log = Path(folder) / "run.log"
    if not log.exists():
        raise ValueError(f"no run log {log}")
    return log.read_text(errors="replace")


def main(argv):
    if len(argv) == 4 and argv[1] == "table":
        for line in table(argv[2], argv[3]):
            print(line)
        return
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit("usage: python3 -m cuarta.split {wake,kick} | python3 -m cuarta.split table WAKE_RUN KICK_RUN")
    run_bench(BENCHES, argv[1])


if __name__ == "__main__":
    main(sys.argv)
