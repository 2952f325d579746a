import math

import numpy as np
import pytest

from cuarta import measure, post


def record_text(*lines):
    return "\n".join(["Circuit: cuarta", *lines, "Note: done"])


def write_wave(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


# records and working state

def test_records_read_pairs():
    rows = post.records(record_text("cuarta range 0 vref 1.05 iref 1e-06 idd -1.2e-05"))
    assert rows == [{"range": "0", "vref": "1.05", "iref": "1e-06", "idd": "-1.2e-05"}]


def test_records_refuse_odd_and_missing():
    with pytest.raises(ValueError):
        post.records(record_text("cuarta range 0 vref"))
    with pytest.raises(ValueError):
        post.records("no records here")


def test_number_refuses_garbage():
    with pytest.raises(ValueError):
        post.number({"vref": "nan"}, "vref")
    with pytest.raises(ValueError):
        post.number({"vref": "1.0"}, "iref")
    with pytest.raises(ValueError):
        post.number({"vref": "volts"}, "vref")


def test_working_needs_vref_and_current():
    assert post.working({"vref": "1.0", "idd": "-12e-6", "iref": "1e-6"})
    assert not post.working({"vref": "0.3", "idd": "-12e-6", "iref": "1e-6"})
    assert not post.working({"vref": "1.0", "idd": "-2e-9", "iref": "0"})
    assert not post.working({"vref": "1.0", "idd": "12e-6", "iref": "0"})


# tone amplitude

def test_tone_finds_amplitude_under_offset_and_drift():
    time = np.linspace(0, 5e-3, 20001)
    signal = 1.0 + 3.0 * time + 2e-4 * np.sin(2 * np.pi * 1e3 * (time - 1e-4)) + 5e-5 * np.sin(2 * np.pi * 3e3 * time)
    amplitude = post.tone(time, signal, 1e3, (1e-3, 4e-3))
    assert amplitude == pytest.approx(2e-4, rel=1e-3)


def test_tone_refuses_partial_periods_and_outside_windows():
    time = np.linspace(0, 5e-3, 2001)
    signal = np.sin(2 * np.pi * 1e3 * time)
    with pytest.raises(ValueError):
        post.tone(time, signal, 1e3, (1e-3, 2.5e-3))
    with pytest.raises(ValueError):
        post.tone(time, signal, 1e3, (1e-3, 6e-3))


# return ratio

def probe_runs(conductance_x, conductance_y, gain):
    """v(x) and the probe current of a break in a loop whose forward path is a transconductance."""
    matrix = np.array([[1, -1, 0], [conductance_x, gain, 1], [0, conductance_y, -1]], float)
    vx1, _, i1 = np.linalg.solve(matrix, [1, 0, 0])
    vx2, _, i2 = np.linalg.solve(matrix, [0, 0, 1])
    return (vx1, i1), (vx2, i2)


@pytest.mark.parametrize("conductance_x, conductance_y, gain", [(1e-6, 3e-6, 5e-5), (4e-6, 1e-6, 2e-6), (2e-6, 2e-6, -3e-6)])
def test_return_ratio_of_a_known_loop(conductance_x, conductance_y, gain):
    voltage_run, current_run = probe_runs(conductance_x, conductance_y, gain)
    assert post.return_ratio(voltage_run, current_run) == pytest.approx(gain / (conductance_x + conductance_y), rel=1e-9)


def test_return_ratio_sign_tells_regeneration():
    negative = post.return_ratio(*probe_runs(1e-6, 1e-6, 1e-6))
    regenerative = post.return_ratio(*probe_runs(1e-6, 1e-6, -1e-6))
    assert negative == pytest.approx(0.5)
    assert regenerative == pytest.approx(-0.5)


# bench figures

def test_func_prints_both_ranges_and_the_worse_error(tmp_path):
    text = record_text("cuarta range 0 vref 1.04 iref 1.03e-06 idd -1.4e-05",
                       "cuarta range 1 vref 1.05 iref 3.9e-06 idd -1.7e-05")
    lines = post.func(tmp_path, text)
    assert "vref_v = 1.04" in lines and "vref_v = 1.05" in lines
    assert "iref_err_pct = 3" in lines
    assert lines[-2:] == ["iref_untrimmed_ua = 3.9", "vref_untrimmed_v = 1.05"]
    swapped = post.func(tmp_path, text.replace("1.03e-06", "1.01e-06").replace("3.9e-06", "4.08e-06"))
    assert "iref_err_pct = 2" in swapped


def test_func_refuses_two_records_of_one_range(tmp_path):
    text = record_text("cuarta range 1 vref 1.04 iref 4.03e-06 idd -1.4e-05",
                       "cuarta range 1 vref 1.05 iref 3.9e-06 idd -1.7e-05")
    with pytest.raises(ValueError):
        post.func(tmp_path, text)


def test_func_prints_nothing_for_a_dead_core(tmp_path):
    text = record_text("cuarta range 0 vref 4e-08 iref 3e-12 idd -2e-09",
                       "cuarta range 1 vref 4e-08 iref 3e-12 idd -2e-09")
    assert not any("=" in line for line in post.func(tmp_path, text))


def test_vtc_box_of_three_points(tmp_path):
    text = record_text("cuarta temp 0 vref 1.000 iref 1e-6 idd -1e-5",
                       "cuarta temp 35 vref 1.007 iref 1e-6 idd -1e-5",
                       "cuarta temp 70 vref 1.002 iref 1e-6 idd -1e-5")
    figure = [line for line in post.vtc(tmp_path, text) if line.startswith("vref_tc_ppm")][0]
    expected = 0.007 / (np.mean([1.0, 1.007, 1.002]) * 70) * 1e6
    assert float(figure.split("=")[1]) == pytest.approx(expected, rel=1e-5)


def test_wake_times_of_first_order_edges(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    tau_vref, tau_iref = 2e-6, 1e-6
    after = np.clip(time - 2e-6, 0, None)
    write_wave(tmp_path / "wake_0", time, 1.05 * (1 - np.exp(-after / tau_vref)), 1e-6 * (1 - np.exp(-after / tau_iref)))
    write_wave(tmp_path / "wake_1", time, 1.05 * (1 - np.exp(-after / tau_vref)), 4e-6 * (1 - np.exp(-after / tau_iref)))
    text = record_text("cuarta range 0 vref 1.05 iref 1e-6 idd -1.4e-05", "cuarta range 1 vref 1.05 iref 4e-6 idd -1.7e-05")
    lines = post.wake(tmp_path, text)
    vref_times = [float(line.split("=")[1]) for line in lines if line.startswith("t_vref_us")]
    iref_times = [float(line.split("=")[1]) for line in lines if line.startswith("t_iref_us")]
    assert vref_times == pytest.approx([2.0 * math.log(100)] * 2, rel=0.01)
    assert iref_times == pytest.approx([1.0 * math.log(50)] * 2, rel=0.01)


def test_wake_peak_of_each_range(tmp_path):
    # VREF overshoots by 16.3% of its final value in the 1 uA range (damping 0.5) and rises cleanly in the 4 uA range
    time = np.linspace(0, 42e-6, 8401)
    after = np.clip(time - 2e-6, 0, None) / 1e-6
    ringing = 1 - np.exp(-0.5 * after) / math.sqrt(0.75) * np.sin(math.sqrt(0.75) * after + math.acos(0.5))
    iref = 1 - np.exp(-after)
    write_wave(tmp_path / "wake_0", time, 0.9 * ringing, 1e-6 * iref)
    write_wave(tmp_path / "wake_1", time, 0.9 * (1 - np.exp(-after / 2)), 4e-6 * iref)
    text = record_text("cuarta range 0 vref 0.9 iref 1e-6 idd -1.4e-05", "cuarta range 1 vref 0.9 iref 4e-6 idd -1.7e-05")
    peaks = [float(line.split("=")[1]) for line in post.wake(tmp_path, text) if line.startswith("vref_peak_ratio")]
    assert peaks == pytest.approx([1.163, 1.0], abs=1e-3)


def test_wake_refuses_a_missing_waveform(tmp_path):
    text = record_text("cuarta range 0 vref 1.05 iref 1e-6 idd -1.4e-05", "cuarta range 1 vref 1.05 iref 4e-6 idd -1.7e-05")
    with pytest.raises(ValueError):
        post.wake(tmp_path, text)


# rewake: EN rises at 2 us, then falls every 40 us of high time for each low phase

TAU_VREF, TAU_IREF = 2e-6, 1e-6
FALL_VREF, FALL_IREF = 50e-6, 0.5e-6


def rewake_record(off_times=post.REWAKE_OFF, high=40e-6, vref_final=0.9, iref_final=1e-6, step=10e-9):
    """EN, and VREF and IREF that approach their finals with one time constant while EN is high and decay to zero
    with another while it is low, as (time, en, vref, iref)."""
    edges, moment = [2e-6], 2e-6
    for off in off_times:
        moment += high
        edges += [moment, moment + off]
        moment += off
    stop = moment + high
    time = np.arange(0, stop + step / 2, step)
    en = np.zeros_like(time)
    vref, iref = np.zeros_like(time), np.zeros_like(time)
    state = (0.0, 0.0)
    bounds = [0.0] + edges + [stop + step]
    for index, (begin, end) in enumerate(zip(bounds, bounds[1:])):
        span = (time >= begin) & (time < end)
        elapsed = time[span] - begin
        high_phase = index % 2 == 1
        targets = (vref_final, iref_final) if high_phase else (0.0, 0.0)
        taus = (TAU_VREF, TAU_IREF) if high_phase else (FALL_VREF, FALL_IREF)
        vref[span] = targets[0] + (state[0] - targets[0]) * np.exp(-elapsed / taus[0])
        iref[span] = targets[1] + (state[1] - targets[1]) * np.exp(-elapsed / taus[1])
        en[span] = 1.8 if high_phase else 0.0
        length = end - begin
        state = (targets[0] + (state[0] - targets[0]) * np.exp(-length / taus[0]),
                 targets[1] + (state[1] - targets[1]) * np.exp(-length / taus[1]))
    return time, en, vref, iref


def expected_rewake(off, band, tau, fall):
    """Settling time back into the band after a low phase of off from a settled final value of 1."""
    left = np.exp(-off / fall)
    return max(0.0, tau * math.log((1 - left) / band))


def rewake_text(vref=0.9):
    return record_text(f"cuarta range 0 vref {vref} iref 1e-6 idd -1.4e-05",
                       f"cuarta range 1 vref {vref} iref 4e-6 idd -1.7e-05")


def write_rewake(folder, **options):
    for index, iref_final in enumerate((1e-6, 4e-6)):
        time, en, vref, iref = rewake_record(iref_final=iref_final, **options)
        write_wave(folder / f"rewake_en_{index}", time, en)
        write_wave(folder / f"rewake_{index}", time, vref, iref)


def test_rewake_times_of_first_order_records(tmp_path):
    write_rewake(tmp_path)
    lines = post.rewake(tmp_path, rewake_text())
    times = [float(line.split("=")[1]) for line in lines if line.startswith("t_rewake_us")]
    expected = []
    for off in post.REWAKE_OFF:
        expected += [expected_rewake(off, 0.01, TAU_VREF, FALL_VREF) * 1e6, expected_rewake(off, 0.02, TAU_IREF, FALL_IREF) * 1e6]
    assert times == pytest.approx(expected * 2, rel=0.01, abs=0.02)
    # the shortest low phase leaves VREF inside its band, the longest one takes it most of the way down
    assert times[0] == 0.0 and times[6] > 5
    assert sum(line.startswith("point: range 1 off") for line in lines) == len(post.REWAKE_OFF)


def test_rewake_refuses_another_schedule(tmp_path):
    write_rewake(tmp_path, off_times=(0.6e-6, 1e-6, 3e-6, 10e-6))
    with pytest.raises(ValueError, match="low for"):
        post.rewake(tmp_path, rewake_text())
    write_rewake(tmp_path, off_times=(0.3e-6, 1e-6, 3e-6))
    with pytest.raises(ValueError, match="rises"):
        post.rewake(tmp_path, rewake_text())


def test_rewake_refuses_a_high_phase_too_short_to_settle(tmp_path):
    write_rewake(tmp_path, high=8e-6)
    with pytest.raises(ValueError, match="settled|drifts"):
        post.rewake(tmp_path, rewake_text())


def test_rewake_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(ValueError, match="waveform"):
        post.rewake(tmp_path, rewake_text())


def test_rewake_prints_nothing_for_a_dead_core(tmp_path):
    write_rewake(tmp_path)
    assert not any("=" in line for line in post.rewake(tmp_path, rewake_text(vref=0.02)))


def test_idd_subtracts_iref_and_keeps_magnitudes(tmp_path):
    text = record_text("cuarta state on vref 1.05 iref 4e-06 idd 1.6e-05", "cuarta state off vref 0.0 iref 0 idd 8.5e-08")
    assert post.idd(tmp_path, text) == ["iq_active_ua = 12", "i_pd_na = 85"]


def test_idd_dead_core_prints_no_current(tmp_path):
    text = record_text("cuarta state on vref 0.0 iref 0 idd 3e-09", "cuarta state off vref 0.0 iref 0 idd 1e-09")
    assert not any(line.startswith("iq_active_ua") for line in post.idd(tmp_path, text))


def test_start_prints_every_case_once_awake(tmp_path):
    text = record_text("cuarta case en_step vref 1.05 idd -1.5e-05", "cuarta case ramp_1ms vref 0.26 idd -5e-06")
    figures = [line for line in post.start(tmp_path, text) if line.startswith("vref_v")]
    assert figures == ["vref_v = 1.05", "vref_v = 0.26"]
    assert not any(line.startswith("vref_v") for line in post.start(tmp_path, text.replace("vref 1.05", "vref 0.01")))


def write_tian(folder, gain):
    """The two AC runs of the stab bench for a flat loop of return ratio gain / 2e-6, written as ngspice's wrdata."""
    frequency = np.logspace(0, 6, 61)
    for name, run in zip(("stab_tian_v.txt", "stab_tian_i.txt"), probe_runs(1e-6, 1e-6, gain)):
        vx, current = (np.full_like(frequency, value) for value in run)
        zero = np.zeros_like(frequency)
        np.savetxt(folder / name, np.column_stack([frequency, vx, zero, frequency, current, zero]))


@pytest.mark.parametrize("gain", [-3e-6, 1e-5])
def test_stab_prints_nothing_for_a_regenerative_or_weak_loop(tmp_path, gain):
    # T = -1.5 (regenerative) and T = 5 (below the gain of 10): no figure, so the row fails as unmeasured
    write_tian(tmp_path, gain)
    text = record_text("cuarta vref 0.91 iref 4.1e-06 idd -2.3e-05", "cuarta op_vref 0.91")
    lines = post.stab(tmp_path, text)
    assert lines and not any("=" in line for line in lines)


def write_single_pole_loop(folder, dc_gain, pole):
    """The stab bench's two AC runs for T = dc_gain / (1 + j f / pole), through equal probe conductances."""
    frequency = np.logspace(0, 7, 71)
    runs = {"stab_tian_v.txt": [], "stab_tian_i.txt": []}
    for value in frequency:
        gain = dc_gain * 2e-6 / (1 + 1j * value / pole)
        matrix = np.array([[1, -1, 0], [1e-6, gain, 1], [0, 1e-6, -1]], complex)
        vx1, _, i1 = np.linalg.solve(matrix, [1, 0, 0])
        vx2, _, i2 = np.linalg.solve(matrix, [0, 0, 1])
        runs["stab_tian_v.txt"].append([value, vx1.real, vx1.imag, value, i1.real, i1.imag])
        runs["stab_tian_i.txt"].append([value, vx2.real, vx2.imag, value, i2.real, i2.imag])
    for name, rows in runs.items():
        np.savetxt(folder / name, np.array(rows))


def kick_records(tau):
    time = np.linspace(0, 80e-6, 8001)
    after = np.clip(time - 40e-6, 0, None)
    gain_node = 1.0 + 4e-3 * (1 - np.exp(-after / 1e-6))
    vref = 0.909 + 3e-3 * (np.exp(-after / tau) - np.exp(-after / 0.2e-6))
    return time, gain_node, vref


@pytest.mark.parametrize("tau", [1.2e-6, 4.8e-6])
def test_stab_prints_margins_ringing_and_the_kick_tail(tmp_path, tau):
    write_single_pole_loop(tmp_path, 1000, 100)
    time, gain_node, vref = kick_records(tau)
    write_wave(tmp_path / "stab_kick.txt", time, gain_node, vref)
    text = record_text("cuarta vref 0.91 iref 4.1e-06 idd -2.3e-05", "cuarta op_vref 0.91")
    figures = measure.read_values("\n".join(post.stab(tmp_path, text)))
    assert figures["loop_gain"] == [pytest.approx(1000, rel=1e-3)]
    assert figures["crossover_khz"] == [pytest.approx(100, rel=0.02)]
    assert figures["phase_margin_deg"] == [pytest.approx(90.06, abs=0.2)]
    assert figures["ring_pct"] == [pytest.approx(0, abs=1e-6)]
    assert figures["slow_tau_us"] == [pytest.approx(tau * 1e6, rel=0.02)]


def test_stab_refuses_a_kick_record_without_vref(tmp_path):
    write_single_pole_loop(tmp_path, 1000, 100)
    time, gain_node, _ = kick_records(4.8e-6)
    write_wave(tmp_path / "stab_kick.txt", time, gain_node)
    text = record_text("cuarta vref 0.91 iref 4.1e-06 idd -2.3e-05", "cuarta op_vref 0.91")
    with pytest.raises(ValueError):
        post.stab(tmp_path, text)
