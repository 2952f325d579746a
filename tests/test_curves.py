import random
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from cuarta import curves

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = {"1u": 1e-6, "4u": 4e-6}
TAU = 2e-6


def law(range_name, code, scale=1.0):
    return NOMINAL[range_name] * scale * (56 + code) / 72


def trim_line(range_name, code, temperature, supply, iref):
    return (f"point: range {range_name} code {code} temp {temperature:g} vdd {supply:g} "
            f"iref_ua {iref * 1e6:.6g} ratio {iref / NOMINAL[range_name]:.6g} vref_v 0.909")


def held_iref(range_name, code, temperature, supply):
    """1% a volt above 1.8 V and 0.01% a degree above 27 C."""
    return law(range_name, code) * (1 + 0.01 * (supply - 1.8) + 1e-4 * (temperature - 27))


def sweep_lines():
    return [trim_line(name, code, 27, 1.8, law(name, code)) for name in NOMINAL for code in range(32)]


def held_lines(codes):
    return [trim_line(name, codes[name], temperature, supply, held_iref(name, codes[name], temperature, supply))
            for temperature in (0, 27, 70) for supply in (1.8, 1.62, 1.95) for name in NOMINAL]


def trim_text(codes={"1u": 16, "4u": 9}, held=None, sweep=None):
    held = held_lines(codes) if held is None else held
    sweep = sweep_lines() if sweep is None else sweep
    return "\n".join([*sweep, *held, *(f"code_{name}: {code}" for name, code in codes.items()),
                      "iref_err_pct = 1.2", "step_max_pct = 1.8"])


def write_wave(path, time, vref, iref):
    np.savetxt(path, np.column_stack([time, vref, time, iref]))


def wake_signals(scale=1.0, sign=1.0, tau=TAU):
    time = np.arange(0, 42e-6 + 1e-12, 50e-9)
    rise = np.where(time > 2e-6, 1 - np.exp(-(time - 2e-6) / tau), 0.0)
    return time, 0.91 * rise, sign * 4e-6 * scale * rise


def write_run(folder):
    """A complete spec folder with every corner's vtc, trim and wake files and the values table."""
    for corner, slope in zip(curves.CORNERS, (1e-5, 2e-5, 3e-5)):
        case = Path(folder, "vtc", corner)
        case.mkdir(parents=True)
        case.joinpath("post.log").write_text("".join(f"point: {t} C vref {0.909 + slope * t:.6f} V\n" for t in range(0, 80, 10))
                                             + "vref_tc_ppm = 10\n")
        case = Path(folder, "trim", corner)
        case.mkdir(parents=True)
        case.joinpath("command.log").write_text(trim_text() + "\n")
        for supply in ("1.62", "1.8", "1.95"):
            case = Path(folder, "wake", f"{corner}_vdd_{supply}")
            case.mkdir(parents=True)
            for index in (0, 1):
                write_wave(case / f"wake_{index}", *wake_signals(sign=-1.0, tau=TAU * (1 + index + len(supply)) / 4))
    Path(folder, "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"psrr_1k,{corner} vdd=1.62,{value},dB,schematic\n" for corner, value in zip(curves.CORNERS, (48, 47, 43))))


# VREF against temperature

def test_vtc_points_sorted_by_temperature():
    text = "point: 70 C vref 0.910000 V\npoint: 0 C vref 0.908000 V\npoint: 30 C vref 0.909500 V\nvref_tc_ppm = 31.4\n"
    temperatures, vref = curves.vtc_points(text)
    assert list(temperatures) == [0, 30, 70]
    assert list(vref) == [0.908, 0.9095, 0.91]


@pytest.mark.parametrize("text", [
    "point: 0 C vref 0.908 V\npoint: 70 C vref nan V\n",
    "point: 0 C vref 0.908 V\npoint: 70 C 0.91 V\n",
    "point: 0 C vref 0.908 V\npoint: 0 C vref 0.909 V\n",
    "point: 0 C vref 0.908 V\nvref_tc_ppm = 3\n",
    "vtc: not in working state\n",
    "",
])
def test_vtc_points_refuse_garbled_and_short(text):
    with pytest.raises(ValueError):
        curves.vtc_points(text)


def test_vtc_needs_every_corner(tmp_path):
    write_run(tmp_path)
    assert set(curves.vtc(tmp_path)) == set(curves.CORNERS)
    Path(tmp_path, "vtc", "ff", "post.log").unlink()
    with pytest.raises(ValueError, match="ff"):
        curves.vtc(tmp_path)


# trim sweep and held points

def test_trim_known_sweep_codes_and_held():
    result = curves.trim_log(trim_text({"1u": 16, "4u": 9}))
    assert result.codes == {"1u": 16, "4u": 9}
    for name in NOMINAL:
        assert result.sweep[name] == pytest.approx([law(name, code) for code in range(32)], rel=1e-5)
        assert len(result.held[name]) == 9
    temperatures, iref = result.held_curve("4u", 1.95)
    assert list(temperatures) == [0, 27, 70]
    assert iref == pytest.approx([held_iref("4u", 9, t, 1.95) for t in (0, 27, 70)], rel=1e-5)
    assert result.held_curve("1u", 1.62)[1][1] == pytest.approx(law("1u", 16) * (1 - 0.0018), rel=1e-5)


def test_trim_held_order_does_not_matter():
    codes = {"1u": 3, "4u": 28}
    held = held_lines(codes)
    shuffled = held[:]
    random.Random(5).shuffle(shuffled)
    first, second = curves.trim_log(trim_text(codes, held)), curves.trim_log(trim_text(codes, shuffled[::-1]))
    for supply in (1.62, 1.8, 1.95):
        for name in NOMINAL:
            assert np.array_equal(first.held_curve(name, supply)[1], second.held_curve(name, supply)[1])


def test_trim_repeated_trim_point_goes_first_to_sweep_and_last_to_held():
    codes = {"1u": 16, "4u": 9}
    held = [trim_line("1u", 16, 27, 1.8, 1.02e-6) if line.startswith("point: range 1u code 16 temp 27 vdd 1.8 ") else line
            for line in held_lines(codes)]
    result = curves.trim_log(trim_text(codes, held))
    assert result.sweep["1u"][16] == pytest.approx(law("1u", 16), rel=1e-5)
    assert result.held_curve("1u", 1.8)[1][1] == pytest.approx(1.02e-6)


def test_trim_held_set_may_share_the_sweep_point():
    codes = {"1u": 16, "4u": 9}
    held = [line for line in held_lines(codes) if "temp 27 vdd 1.8 " not in line]
    result = curves.trim_log(trim_text(codes, held))
    assert result.held_curve("4u", 1.8)[1][1] == pytest.approx(law("4u", 9), rel=1e-5)


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("code_4u")],
    lambda lines: [line for line in lines if "code 9 temp 70 vdd 1.62" not in line],
    lambda lines: [line for line in lines if "range 1u code 5 " not in line],
    lambda lines: lines + [trim_line("1u", 5, 70, 1.8, 1e-6)],
    lambda lines: lines + [trim_line("4u", 9, 0, 1.62, 4e-6)],
    lambda lines: lines + ["code_1u: 17"],
    lambda lines: lines + [trim_line("4u", 3, 27, 1.8, law("4u", 3))],
    lambda lines: lines + [trim_line("1u", 16, 27, 1.8, law("1u", 16))],
    lambda lines: [line.replace("range 4u", "range 1u") for line in lines],
    lambda lines: [line.replace("vdd 1.95 iref_ua", "vdd 1.95 iref") for line in lines],
    lambda lines: lines + ["trim: not in working state at range 1u code 0 temp 0 vdd 1.62"],
    lambda lines: [line for line in lines if not line.startswith("point")],
])
def test_trim_refuses_missing_stray_and_garbled(change):
    lines = trim_text().splitlines()
    with pytest.raises(ValueError):
        curves.trim_log("\n".join(change(lines)))


def test_trim_needs_every_corner(tmp_path):
    write_run(tmp_path)
    assert set(curves.trim(tmp_path)) == set(curves.CORNERS)
    Path(tmp_path, "trim", "ss", "command.log").unlink()
    with pytest.raises(ValueError, match="ss"):
        curves.trim(tmp_path)


# wake-up from EN

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_wake_known_settling_and_positive_iref(tmp_path, sign):
    path = tmp_path / "wake_1"
    write_wave(path, *wake_signals(sign=sign))
    record = curves.wake_record(path)
    assert record.iref[-1] == pytest.approx(4e-6, rel=1e-6)
    assert record.settle("vref") == pytest.approx(TAU * np.log(100), rel=1e-3)
    assert record.settle("iref") == pytest.approx(TAU * np.log(50), rel=1e-3)
    time, normalised = record.normalised("iref")
    assert time[0] == pytest.approx(-2e-6)
    assert normalised[time <= 0] == pytest.approx(0.0)
    assert normalised[-1] == pytest.approx(1.0, abs=1e-6)


def test_wake_normalises_to_the_final_value_not_the_peak(tmp_path):
    time, vref, iref = wake_signals()
    after = time > 2e-6
    iref[after] = 4e-6 * (1 + np.exp(-(time[after] - 2e-6) / TAU))
    write_wave(tmp_path / "wake_1", time, vref, iref)
    record = curves.wake_record(tmp_path / "wake_1")
    # the first sample after EN lies 50 ns into the decay
    assert record.normalised("iref")[1].max() == pytest.approx(1 + np.exp(-50e-9 / TAU), rel=1e-4)
    assert record.settle("iref") == pytest.approx(TAU * np.log(50), rel=1e-3)


def test_wake_refuses_bad_records(tmp_path):
    time, vref, iref = wake_signals()
    cases = {"missing": None, "columns": np.column_stack([time, vref, iref]),
             "times": np.column_stack([time, vref, time * 1.01, iref]),
             "short": np.column_stack([time, vref, time, iref])[:20],
             "zero": np.column_stack([time, vref, time, 0 * iref])}
    for name, data in cases.items():
        if data is not None:
            np.savetxt(tmp_path / name, data)
        with pytest.raises(ValueError):
            curves.wake_record(tmp_path / name)
    (tmp_path / "text").write_text("time vref time iref\n0 0 0 0\n")
    with pytest.raises(ValueError):
        curves.wake_record(tmp_path / "text")


def test_wake_needs_every_corner_supply_and_range(tmp_path):
    write_run(tmp_path)
    cases = curves.wake(tmp_path)
    assert set(cases) == {(corner, supply) for corner in curves.CORNERS for supply in (1.62, 1.8, 1.95)}
    assert set(cases["tt", 1.8]) == {"1u", "4u"}
    Path(tmp_path, "wake", "ff_vdd_1.95", "wake_0").unlink()
    with pytest.raises(ValueError, match="ff_vdd_1.95"):
        curves.wake(tmp_path)


def test_slowest_in_both_orders():
    assert curves.slowest({("tt", 1.8, "1u"): 5e-6, ("ss", 1.62, "4u"): 9e-6}) == ("ss", 1.62, "4u")
    assert curves.slowest({("ss", 1.62, "4u"): 9e-6, ("tt", 1.8, "1u"): 5e-6}) == ("ss", 1.62, "4u")
    with pytest.raises(ValueError):
        curves.slowest({})


def test_settle_times_follow_each_case(tmp_path):
    write_run(tmp_path)
    times = curves.settle_times(curves.wake(tmp_path), "vref")
    # write_run gives the 4 uA range and the longer supply names the slower wake
    assert times["tt", 1.62, "4u"] == pytest.approx(TAU * 1.5 * np.log(100), rel=1e-3)
    assert times["tt", 1.8, "1u"] == pytest.approx(TAU * np.log(100), rel=1e-3)
    assert curves.slowest(times)[2] == "4u"


# PSRR from the values table

def values(*rows):
    return "row,where,value,unit,netlist\nvref_tc,tt,11.6,ppm/C,schematic\n" + "".join(f"{row}\n" for row in rows)


def test_psrr_known_values_in_any_order(tmp_path):
    rows = ["psrr_1k,tt vdd=1.62,48.6,dB,schematic", "psrr_1k,ss vdd=1.62,48.4,dB,schematic",
            "psrr_1k,ff vdd=1.62,43.7,dB,schematic", "psrr_1k,tt sample 3 vdd=1.62,20,dB,schematic"]
    for order in (rows, rows[::-1]):
        path = tmp_path / "values.csv"
        path.write_text(values(*order))
        assert curves.psrr(path) == {"tt": 48.6, "ss": 48.4, "ff": 43.7}


@pytest.mark.parametrize("last", [
    "",
    "psrr_1k,ff vdd=1.8,43.7,dB,schematic",
    "psrr_1k,ff,43.7,dB,schematic",
    "psrr_1k,ff vdd=1.62,43.7,V,schematic",
    "psrr_1k,ff vdd=1.62,high,dB,schematic",
    "psrr_1k,ff vdd=1.62,inf,dB,schematic",
    "psrr_1k,ff vdd=1.62",
    "psrr_1k,ss vdd=1.62,40,dB,schematic",
])
def test_psrr_refuses_missing_and_garbled(tmp_path, last):
    path = tmp_path / "values.csv"
    path.write_text(values("psrr_1k,tt vdd=1.62,48.6,dB,schematic", "psrr_1k,ss vdd=1.62,48.4,dB,schematic", last))
    with pytest.raises(ValueError):
        curves.psrr(path)
    with pytest.raises(ValueError):
        curves.psrr(tmp_path / "none.csv")


# the plot command

def test_plot_command_draws_or_fails_in_one_line(tmp_path):
    run = tmp_path / "spec"
    write_run(run)
    command = [sys.executable, str(ROOT / "doc" / "plot_curves.py"), str(run), str(tmp_path / "out"), "--run", "test run"]
    subprocess.run(command, check=True, capture_output=True, text=True)
    drawn = sorted((tmp_path / "out").iterdir())
    assert [path.name for path in drawn] == ["iref_code.png", "iref_temperature.png", "psrr.png",
                                             "vref_temperature.png", "wake.png"]
    assert all(matplotlib.image.imread(path).shape[:2] == (400, 640) for path in drawn)

    Path(run, "wake", "ss_vdd_1.62", "wake_1").write_text("0 0.9 0\n")
    failed = subprocess.run(command, capture_output=True, text=True)
    assert failed.returncode != 0
    assert failed.stderr.count("\n") == 1 and "ss_vdd_1.62" in failed.stderr
