import numpy as np
import pytest

from cuarta import split

EN = split.EN_EDGE
SUPPLY = 1.8


def record_text(line):
    return "\n".join(["Circuit: wake_split", line, "Note: done"])


def write_wave(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def pull_wave(time, edges, high=SUPPLY):
    """High from zero, toggled at each edge by a 20 ns ramp."""
    level = np.full_like(time, high)
    state = high
    for edge in edges:
        state = 0.0 if state else high
        ramp = np.clip((time - edge) / 20e-9, 0, 1)
        level = np.where(time >= edge, (1 - ramp) * (high - state) + ramp * state, level)
    return level


# release

def test_release_takes_the_last_fall_after_start():
    time = np.linspace(0, 20e-6, 20001)
    pull = pull_wave(time, [1e-6, 2.5e-6, 3.2e-6, 3.6e-6, 4.3e-6])
    assert split.release_time(time, pull, EN, SUPPLY / 2) == pytest.approx(4.31e-6, abs=2e-9)


def test_release_refuses_a_pull_still_on_or_never_falling():
    time = np.linspace(0, 20e-6, 20001)
    # a rise at the end is no release, whatever fell before it
    with pytest.raises(ValueError, match="still on"):
        split.release_time(time, pull_wave(time, [4.3e-6, 9e-6]), EN, SUPPLY / 2)
    with pytest.raises(ValueError, match="does not fall"):
        split.release_time(time, pull_wave(time, [1e-6]), EN, SUPPLY / 2)
    with pytest.raises(ValueError):
        split.release_time(time, np.full_like(time, np.nan), EN, SUPPLY / 2)


# tails

def test_tail_fit_finds_tau_from_either_side():
    time = np.linspace(0, 60e-6, 6001)
    for sign in (1, -1):
        signal = 0.9 * (1 + sign * 0.3 * np.exp(-time / 4e-6))
        tail = split.tail_fit(time, signal, 0, 0.9, 0.009, 0.0009)
        assert tail.tau == pytest.approx(4e-6, rel=1e-3)
        assert tail.at(0) == pytest.approx(sign * 0.27, rel=1e-3)


def test_tail_fit_takes_the_slow_mode_under_a_fast_one():
    time = np.linspace(0, 60e-6, 12001)
    signal = 1 + 0.5 * np.exp(-time / 0.5e-6) + 0.04 * np.exp(-time / 5e-6)
    assert split.tail_fit(time, signal, 0, 1, *split.WAKE_TAIL).tau == pytest.approx(5e-6, rel=0.01)


def test_tail_fit_starts_after_the_last_change_of_sign():
    time = np.linspace(0, 60e-6, 12001)
    # an overshoot that comes back under the final value and creeps up with 5 us
    signal = 1 + 0.3 * np.exp(-time / 1e-6) - 0.02 * np.exp(-time / 5e-6)
    tail = split.tail_fit(time, signal, 0, 1, *split.WAKE_TAIL)
    assert tail.tau == pytest.approx(5e-6, rel=0.01)
    assert tail.error < 0


def test_tail_fit_refuses_ringing_rising_and_unsettled_errors():
    time = np.linspace(0, 100e-6, 10001)
    # a slow ring bends the last lobe, a fast one leaves it too small to fit
    slow_ring = 1 + 0.05 * np.cos(2 * np.pi * time / 30e-6) * np.exp(-time / 5e-6)
    with pytest.raises(ValueError, match="one exponential"):
        split.tail_fit(time, slow_ring, 0, 1, 0.01, 0.0003)
    fast_ring = 1 + 0.05 * np.cos(2 * np.pi * time / 10e-6) * np.exp(-time / 8e-6)
    with pytest.raises(ValueError, match="falls only"):
        split.tail_fit(time, fast_ring, 0, 1, 0.01, 0.001)
    with pytest.raises(ValueError, match="end of the record"):
        split.tail_fit(time, 1 + 0.03 * np.exp(-time / 200e-6), 0, 1, 0.01, 0.001)
    with pytest.raises(ValueError):
        split.tail_fit(time, np.ones_like(time), 0, 1, 0.01, 0.001)
    with pytest.raises(ValueError):
        split.tail_fit(time, 1 + 0.03 * np.exp(-time / 4e-6), 0, 1, 0.001, 0.01)


# the wake-up's split on a synthetic wake with known answers

def synthetic_wake():
    time = np.arange(0, 62e-6, 5e-9)
    release = 4.5e-6
    after = np.clip(time - release, 0, None)
    on = time >= release
    pull = pull_wave(time, [release - 10e-9])
    icore = np.where(on, 1.4e-6 * (1 - 0.2 * np.exp(-after / 5e-6)), 1.12e-6 * time / release)
    vn = np.where(on, 0.75 * (1 - 0.06 * np.exp(-after / 5e-6)), 0.705 * time / release)
    # VREF overshoots by half and settles with 4 us, IREF by a fifth with 3 us
    vref = np.where(on, 0.9 * (1 + 0.5 * np.exp(-after / 4e-6)), 0.0)
    iref = np.where(on, 4e-6 * (1 + 0.2 * np.exp(-after / 3e-6)), 0.0)
    # and a glitch of ten times its final value at EN's edge, which is no overshoot
    iref[(time >= EN) & (time < EN + 10e-9)] = 40e-6
    return time, vref, iref, icore, vn, pull


def test_wake_figures_have_known_answers():
    figures = split.wake_figures(*synthetic_wake(), SUPPLY)
    assert figures["release_us"] == pytest.approx(2.5, abs=0.005)
    assert figures["i_release_err_pct"] == pytest.approx(-20, abs=0.2)
    assert figures["vn_release_err_pct"] == pytest.approx(-6, abs=0.1)
    assert figures["i_final_ua"] == pytest.approx(1.4, rel=1e-3)
    assert figures["vref_peak_ratio"] == pytest.approx(1.5, rel=2e-3)
    assert figures["iref_peak_ratio"] == pytest.approx(1.2, rel=2e-3)
    assert figures["vref_peak_us"] == pytest.approx(2.5, abs=0.01)
    assert figures["t_vref_us"] == pytest.approx(2.5 + 4 * np.log(50), rel=2e-3)
    assert figures["t_iref_us"] == pytest.approx(2.5 + 3 * np.log(10), rel=2e-3)
    assert figures["tau_vref_us"] == pytest.approx(4, rel=0.01)
    assert figures["tau_iref_us"] == pytest.approx(3, rel=0.01)
    assert figures["tau_i_us"] == pytest.approx(5, rel=0.01)
    assert figures["vref_slow_err_pct"] == pytest.approx(50, rel=0.01)
    assert figures["t_vref_cascade_us"] == pytest.approx(2.5 + 4 * np.log(50), rel=0.01)


def test_wake_from_below_has_no_peak_time():
    time, vref, iref, icore, vn, pull = synthetic_wake()
    rising = np.where(time >= 4.5e-6, 0.9 * (1 - 0.5 * np.exp(-np.clip(time - 4.5e-6, 0, None) / 4e-6)), 0.0)
    figures = split.wake_figures(time, rising, iref, icore, vn, pull, SUPPLY)
    assert figures["vref_peak_ratio"] == pytest.approx(1, abs=1e-3)
    assert "vref_peak_us" not in figures and "iref_peak_us" in figures
    assert figures["vref_slow_err_pct"] == pytest.approx(-50, rel=0.01)
    assert figures["t_vref_cascade_us"] == pytest.approx(2.5 + 4 * np.log(50), rel=0.01)


def test_a_peak_outside_its_band_needs_its_time():
    names = ("vref_peak_ratio", "vref_peak_us")
    assert split._figures(["vref_peak_ratio = 1.005"], names, "run") == {"vref_peak_ratio": 1.005}
    with pytest.raises(ValueError, match="vref_peak_us"):
        split._figures(["vref_peak_ratio = 1.02"], names, "run")
    assert split._figures(["vref_peak_ratio = 1.02", "vref_peak_us = 3.1"], names, "run")["vref_peak_us"] == 3.1


def test_wake_figures_refuse_bad_supply_and_dead_signals():
    time, vref, iref, icore, vn, pull = synthetic_wake()
    with pytest.raises(ValueError):
        split.wake_figures(time, vref, iref, icore, vn, pull, 0)
    with pytest.raises(ValueError):
        split.wake_figures(time, np.zeros_like(vref), iref, icore, vn, pull, SUPPLY)
    with pytest.raises(ValueError):
        split.wake_figures(time, vref[:-1], iref, icore, vn, pull, SUPPLY)


# kick

def test_kick_tau_on_a_fast_step_with_a_slow_tail():
    time = np.arange(0, 100e-6, 10e-9)
    after = np.clip(time - 40e-6, 0, None)
    response = np.where(time > 40e-6, 8e-3 * (np.exp(-after / 4.8e-6) - np.exp(-after / 0.3e-6)), 0)
    assert split.kick_tau(time, 0.909 - response) * 1e6 == pytest.approx(4.8, rel=0.01)
    assert split.kick_tau(time, 1.09 + 5e-3 * (1 - np.exp(-after / 2.4e-6))) * 1e6 == pytest.approx(2.4, rel=0.01)


def test_kick_tau_refuses_a_flat_record():
    time = np.arange(0, 100e-6, 10e-9)
    with pytest.raises(ValueError):
        split.kick_tau(time, np.full_like(time, 0.9))


# the post-processing and the table from run folders

WAKE_LINE = "cuarta vref 0.909 iref 4.11e-06 idd -2.31e-05 vdd 1.8 step 1e-08 tol 0.0001"
KICK_LINE = "cuarta vref 0.909 iref 4.11e-06 idd -2.31e-05 vdd 1.8 pull 5e-08 step 1e-08 tol 0.0001"


def write_wake_folder(folder):
    folder.mkdir(parents=True)
    time, vref, iref, icore, vn, pull = synthetic_wake()
    write_wave(folder / "wake_split.txt", time, vref, iref, icore, vn, vn, vn, pull)
    (folder / "run.log").write_text(record_text(WAKE_LINE))


def write_kick_folder(folder):
    folder.mkdir(parents=True)
    time = np.arange(0, 100e-6, 10e-9)
    after = np.clip(time - 40e-6, 0, None)
    tail = np.where(time > 40e-6, np.exp(-after / 4.8e-6) - np.exp(-after / 0.3e-6), 0)
    write_wave(folder / "kick_tail.txt", time, 0.909 - 8e-3 * tail, 1.09 + 4e-3 * tail, 0.757 - 2e-3 * tail,
               1.41e-6 * (1 + 0.02 * tail))
    (folder / "run.log").write_text(record_text(KICK_LINE))


def test_wake_post_prints_every_figure_once(tmp_path):
    write_wake_folder(tmp_path / "run")
    lines = split.wake(tmp_path / "run", record_text(WAKE_LINE))
    assert [line.split(" = ")[0] for line in lines] == list(split.WAKE_FIGURES)


def test_posts_refuse_a_dead_macro_a_held_pull_and_missing_files(tmp_path):
    write_wake_folder(tmp_path / "wake")
    assert split.wake(tmp_path / "wake", record_text(WAKE_LINE.replace("vref 0.909", "vref 0.02"))) == [
        "split: not in working state"]
    write_kick_folder(tmp_path / "kick")
    held = KICK_LINE.replace("pull 5e-08", "pull 1.8")
    assert split.kick(tmp_path / "kick", record_text(held)) == ["kick: the start-up still pulls before the kick"]
    with pytest.raises(ValueError):
        split.wake(tmp_path / "nothing", record_text(WAKE_LINE))
    with pytest.raises(ValueError):
        split.wake(tmp_path / "wake", "no record")


def nine_points(tmp_path):
    for corner, vdd in split.WAKE_POINTS:
        write_wake_folder(split.point_folder(tmp_path / "wake", "split", corner, vdd))
    for corner, vdd in split.KICK_POINTS:
        write_kick_folder(split.point_folder(tmp_path / "kick", "kick", corner, vdd))


def test_table_prints_nine_points_and_three_kicks(tmp_path):
    nine_points(tmp_path)
    lines = split.table(tmp_path / "wake", tmp_path / "kick")
    assert sum(line.startswith(("tt ", "ss ", "ff ")) for line in lines) == 12
    kick_rows = [line.split() for line in lines[-3:]]
    assert [float(row[2]) for row in kick_rows] == pytest.approx([4.8] * 3, abs=0.05)


def test_table_fails_on_a_missing_point_or_a_garbled_log(tmp_path):
    nine_points(tmp_path)
    (split.point_folder(tmp_path / "wake", "split", "ss", "1.95") / "run.log").write_text("garbled")
    with pytest.raises(ValueError):
        split.table(tmp_path / "wake", tmp_path / "kick")
    (split.point_folder(tmp_path / "wake", "split", "ss", "1.95") / "run.log").write_text(record_text(WAKE_LINE))
    (split.point_folder(tmp_path / "kick", "kick", "ff", "1.8") / "kick_tail.txt").unlink()
    with pytest.raises(ValueError):
        split.table(tmp_path / "wake", tmp_path / "kick")
