import math
import os
from pathlib import Path

import numpy as np
import pytest

from cuarta import records
from cuarta.records import (InputError, average, card_current, check_en, check_map, check_pins,
                            check_resolution, choose_codes, edges, en_pwl, high_fraction, largest_step, main,
                            measure_duty, read_card, read_table, ready_times, rises, temperature_command, worst,
                            worst_error, worst_step)
from cuarta.model import model_card, polynomial
from cuarta.trim import CODES, Point

CARD = {"iref0_low": 1.02e-6, "base_low": 0.75, "bit0_low": 0.01, "bit1_low": 0.02, "bit2_low": 0.04,
        "bit3_low": 0.08, "bit4_low": 0.25, "iref0_high": 4.1e-6, "base_high": 0.7, "bit0_high": 0.02,
        "bit1_high": 0.03, "bit2_high": 0.05, "bit3_high": 0.1, "bit4_high": 0.3}


def card_text(parameters=CARD, first=".model cuarta_fitted cuarta"):
    return "* fitted\n" + first + "\n" + "".join(f"+ {name}={value:.9g}\n" for name, value in parameters.items())


# model card

def test_card_is_read_and_gives_its_trim_law(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(card_text())
    parameters = read_card(path)
    assert parameters == pytest.approx(CARD)
    assert card_current(parameters, "1u", 16) == pytest.approx(1.02e-6)
    assert card_current(parameters, "4u", 0b00101) == pytest.approx(4.1e-6 * (0.7 + 0.02 + 0.05))
    assert card_current(parameters, "1u", 31) == pytest.approx(1.02e-6 * 1.15)


@pytest.mark.parametrize("text", [
    "",
    card_text(first=".model other cuarta"),
    card_text() + "+ base_low\n",
    card_text() + "+ base_low=0.7\n",
    card_text() + "+ extra=nan\n",
    card_text() + "+ extra=one\n",
    ".model cuarta_fitted cuarta\n",
])
def test_garbled_card_fails(tmp_path, text):
    path = tmp_path / "card.spice"
    path.write_text(text)
    with pytest.raises(InputError):
        read_card(path)


def test_missing_card_or_weight_fails(tmp_path):
    with pytest.raises(InputError):
        read_card(tmp_path / "none.spice")
    with pytest.raises(InputError):
        card_current({name: value for name, value in CARD.items() if name != "bit2_high"}, "4u", 4)


# tables and sweeps

def test_table_needs_its_columns_and_numbers(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(vref)\n0 0.1\n1e-6 0.9\n")
    assert read_table(path, ("time", "v(vref)"))["v(vref)"] == pytest.approx([0.1, 0.9])
    with pytest.raises(ValueError):
        read_table(path, ("time", "i(viref)"))
    path.write_text("time v(vref)\n0 0.1\n1e-6 nan\n")
    with pytest.raises(ValueError):
        read_table(path, ("time", "v(vref)"))
    path.write_text("time v(vref)\n0 0.1\n1e-6\n")
    with pytest.raises(ValueError):
        read_table(path, ("time", "v(vref)"))
    with pytest.raises(ValueError):
        read_table(tmp_path / "none.txt", ("time", "v(vref)"))


def test_temperature_sweep_is_one_even_dc_sweep():
    assert temperature_command(records.MAP_TEMPERATURES) == "dc temp 0 70 10"
    assert temperature_command([27.0]) == "dc temp 27 27 1"
    for bad in ([], [0, 10, 30], [70, 60, 50]):
        with pytest.raises(ValueError):
            temperature_command(bad)


def pin_table(code, supply=1.8, range_high=True, rows=3):
    table = {"v(vdd)": np.full(rows, supply), "v(en)": np.full(rows, supply),
             "v(range)": np.full(rows, supply * range_high)}
    table.update({f"v(trim{index})": np.full(rows, supply * ((code >> index) & 1)) for index in range(5)})
    return table


def test_pins_must_show_the_asked_setting():
    check_pins(pin_table(0b10110), "4u", 0b10110, 1.8)
    with pytest.raises(ValueError):
        check_pins(pin_table(0b10110), "4u", 0b01101, 1.8)
    with pytest.raises(ValueError):
        check_pins(pin_table(16, range_high=False), "4u", 16, 1.8)
    with pytest.raises(ValueError):
        check_pins(pin_table(16, supply=1.62), "4u", 16, 1.8)
    table = pin_table(16)
    table["v(en)"][1] = 0.0
    with pytest.raises(ValueError):
        check_pins(table, "4u", 16, 1.8)


# trim map figures

def map_points(law, ranges=("1u", "4u"), temperatures=(0.0, 70.0), supplies=(1.62, 1.95)):
    return [Point(name, code, temperature, supply, law(name, code, temperature, supply), 0.91)
            for name in ranges for code in CODES for temperature in temperatures for supply in supplies]


def linear(name, code, temperature, supply):
    nominal = records.RANGES[name][1]
    return nominal * (0.8 + 0.0125 * code) * (1 + 1e-4 * (temperature - 27)) * (1 + 0.01 * (supply - 1.8))


def test_map_must_hold_each_point_once():
    points = map_points(linear)
    check_map(points, ("1u", "4u"), CODES, (0.0, 70.0), (1.62, 1.95))
    with pytest.raises(ValueError):
        check_map(points[1:], ("1u", "4u"), CODES, (0.0, 70.0), (1.62, 1.95))
    with pytest.raises(ValueError):
        check_map(points + points[:1], ("1u", "4u"), CODES, (0.0, 70.0), (1.62, 1.95))
    with pytest.raises(ValueError):
        check_map(points, ("1u",), CODES, (0.0, 70.0), (1.62, 1.95))
    broken = points[:5] + [Point("1u", points[5].code, points[5].temperature, points[5].supply, math.nan, 0.91)]
    with pytest.raises(ValueError):
        check_map(broken + points[6:], ("1u", "4u"), CODES, (0.0, 70.0), (1.62, 1.95))


def test_codes_are_chosen_at_27_c_and_1v8():
    pick = map_points(linear, temperatures=(27.0,), supplies=(1.8,))
    assert choose_codes(pick) == {"1u": 16, "4u": 16}
    low = map_points(lambda *point: 0.98 * linear(*point), temperatures=(27.0,), supplies=(1.8,))
    assert choose_codes(low) == {"1u": 18, "4u": 18}


@pytest.mark.parametrize("hot, cold", [(1.03, 0.99), (1.01, 0.96)])
def test_worst_error_takes_either_end(hot, cold):
    def law(name, code, temperature, supply):
        return records.RANGES[name][1] * (hot if temperature > 30 else cold)

    error, where = worst_error(map_points(law), "4u", 16)
    expected = max(abs(hot - 1), abs(cold - 1)) * 100
    assert error == pytest.approx(expected)
    assert where.temperature == (70.0 if abs(hot - 1) > abs(cold - 1) else 0.0)


def test_largest_step_is_relative_to_the_lower_code():
    pct, code = largest_step([1.0, 1.01, 1.03, 1.04])
    assert pct == pytest.approx(2 / 1.01) and code == 1
    pct, code = largest_step([1.04, 1.03, 1.01, 1.0])
    assert pct == pytest.approx(2 / 1.03) and code == 1
    for bad in ([1.0], [1.0, -1.0], [1.0, math.inf]):
        with pytest.raises(ValueError):
            largest_step(bad)


@pytest.mark.parametrize("where", [(0.0, 1.62), (70.0, 1.95)])
def test_worst_step_finds_the_condition(where):
    def law(name, code, temperature, supply):
        current = linear(name, code, temperature, supply)
        if (temperature, supply) == where and code > 9:
            current *= 1.05
        return current

    pct, lower, temperature, supply = worst_step(map_points(law), "1u", (0.0, 70.0), (1.62, 1.95))
    assert (lower, temperature, supply) == (9, *where)
    assert 5.5 < pct < 7.0


# duty-cycled runs

def test_en_wave_has_one_pulse_a_cycle():
    period, cycles = 100e-6, 3
    wave = [float(word) for word in en_pwl(period, cycles, 1.8).strip("[] ").split()]
    time, value = np.array(wave[0::2]), np.array(wave[1::2])
    assert np.all(np.diff(time) >= 0)
    up, down = edges(time, value, 0.9)
    assert up == pytest.approx(rises(period, cycles) + records.EN_EDGE / 2)
    assert down - up == pytest.approx(np.full(cycles, records.EN_HIGH))
    with pytest.raises(ValueError):
        rises(20e-6, 3)


def test_edges_keep_rising_and_falling_apart():
    time = np.linspace(0, 3, 31)
    pulse = np.interp(time, [0, 1, 2, 3], [0, 1, 1, 0])
    up, down = edges(time, pulse, 0.25)
    assert up == pytest.approx([0.25]) and down == pytest.approx([2.75])
    up, down = edges(time, 1 - pulse, 0.25)
    assert up == pytest.approx([2.25]) and down == pytest.approx([0.75])


def test_average_and_high_fraction_of_known_waves():
    time = np.linspace(0, 1, 1001)
    assert average(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert average(time, 2 * time, 0.5, 1) == pytest.approx(1.5)
    square = np.where((time % 0.25) < 0.0625, 1.0, 0.0)
    assert high_fraction(time, square, 0.5, 0, 1) == pytest.approx(0.25, abs=0.005)
    assert high_fraction(time, 1 - square, 0.5, 0, 1) == pytest.approx(0.75, abs=0.005)
    with pytest.raises(ValueError):
        average(time, time, 0.5, 1.5)


def duty_table(period, cycles, tau=2e-6, supply=1.8, step=50e-9, on_current=20e-6, off_current=3e-9):
    scheduled = rises(period, cycles)
    time = np.unique(np.concatenate([np.arange(0, scheduled[-1] + period + step, 1e-6)]
                                    + [rise + np.arange(0, records.EN_HIGH + 2 * step, step) for rise in scheduled]))
    time = time[time <= records.FIRST_RISE + cycles * period]
    wave = [float(word) for word in en_pwl(period, cycles, supply).strip("[] ").split()]
    time = np.unique(np.concatenate([time, wave[0::2]]))
    en = np.interp(time, wave[0::2], wave[1::2])
    vref = np.zeros_like(time)
    for rise in scheduled:
        on = (time >= rise) & (time <= rise + records.EN_HIGH)
        vref[on] = 0.91 * (1 - np.exp(-(time[on] - rise) / tau))
    iref = vref / 0.91 * 4e-6
    macro = np.where(en > 0, on_current, off_current)
    return {"time": time, "v(en)": en, "v(vref)": vref, "i(viref)": iref, "i(vidd)": macro,
            "i(vsup)": -(macro + iref), "v(vdd)": np.full_like(time, supply)}


def test_duty_run_gives_average_current_and_ready_times():
    period, cycles = 100e-6, 4
    result = measure_duty("100us", period, cycles, duty_table(period, cycles), 1.8)
    high = records.EN_HIGH / period
    assert result.duty == pytest.approx(high, rel=1e-3)
    assert result.macro_current == pytest.approx(20e-6 * high + 3e-9 * (1 - high), rel=0.01)
    assert result.t_vref == pytest.approx([2e-6 * math.log(100)] * cycles, rel=0.01)
    assert result.t_iref == pytest.approx([2e-6 * math.log(50)] * cycles, rel=0.01)


def test_ready_times_pick_the_slow_cycle_in_either_place():
    period, cycles = 100e-6, 3
    scheduled = rises(period, cycles)
    for slow in (0, 2):
        table = duty_table(period, cycles)
        rise = scheduled[slow]
        on = (table["time"] >= rise) & (table["time"] <= rise + records.EN_HIGH)
        table["v(vref)"][on] = 0.91 * (1 - np.exp(-(table["time"][on] - rise) / 3e-6))
        found = ready_times(table["time"], table["v(vref)"], scheduled, records.EN_HIGH, 0.01)
        value, index = worst(found)
        assert index == slow and value == pytest.approx(3e-6 * math.log(100), rel=0.01)


def test_duty_run_refuses_a_missed_cycle_or_a_coarse_record():
    period, cycles = 100e-6, 3
    table = duty_table(period, cycles)
    table["v(en)"][(table["time"] > rises(period, cycles)[1]) & (table["time"] < rises(period, cycles)[2])] = 0
    with pytest.raises(ValueError):
        measure_duty("100us", period, cycles, table, 1.8)
    coarse = duty_table(period, cycles, step=500e-9)
    with pytest.raises(ValueError):
        check_resolution(coarse["time"], rises(period, cycles), records.EN_HIGH, records.MAX_STEP)
    with pytest.raises(ValueError):
        check_en(table["time"], table["v(en)"], 1.8, rises(period, cycles))


def test_worst_refuses_nothing_or_nan():
    assert worst([1.0, 3.0, 2.0]) == (3.0, 1)
    for bad in ([], [1.0, math.nan]):
        with pytest.raises(ValueError):
            worst(bad)


# command

def test_command_without_its_inputs_fails(tmp_path, capsys):
    arguments = ["--card", str(tmp_path / "none.spice"), "--header", str(tmp_path / "none.h"),
                 "--osdi", str(tmp_path / "none.osdi"), "--out", str(tmp_path / "out")]
    assert main(["trim-map", *arguments]) == 2
    assert main(["duty", *arguments]) == 2
    assert "records:" in capsys.readouterr().err


# the records on the compiled model

FITTED = {**CARD, "vref0": 0.91, "vref_t1": 1e-5, "vref_t2": 1e-7, "vref_vdd": 0.01, "iref_t1_low": 7e-5,
          "iref_t2_low": -2e-6, "iref_vdd_low": 0.03, "iref_t1_high": -8e-5, "iref_t2_high": 1e-6,
          "iref_vdd_high": 0.015, "tau_vref": 1e-6, "tau_iref": 2e-6, "iq_low": 18e-6, "iq_high": 19e-6,
          "i_down": 3e-9}


@pytest.fixture(scope="module")
def fitted(tmp_path_factory, compiled_model):
    folder = tmp_path_factory.mktemp("records")
    osdi = compiled_model
    card = folder / "card.spice"
    card.write_text(model_card(FITTED))
    header = folder / "header.spice"
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    header.write_text(f"* tt\n.lib {library} tt\n.option method=gear\n.temp 27\n.param vdd=1.8\n")
    return folder, osdi, card, header


def expected_iref(range_name, code, temperature, supply):
    suffix = {"1u": "low", "4u": "high"}[range_name]
    terms = [FITTED[f"{key}_{suffix}"] for key in ("iref0", "iref_t1", "iref_t2", "iref_vdd")]
    return float(polynomial(terms, temperature, supply)) * card_current(FITTED, range_name, code) / FITTED[f"iref0_{suffix}"]


def test_map_on_the_model_follows_the_card(fitted):
    folder, osdi, card, header = fitted
    deck = records.write_deck(folder, header, card, "map")
    with records.open_session(folder, osdi, deck, "map") as session:
        points = records.run_map(session, folder, ranges=("1u", "4u"), codes=(0, 21), supplies=(1.62, 1.95),
                                 temperatures=(0.0, 35.0, 70.0))
    assert len(points) == 24
    for point in points:
        assert point.iref == pytest.approx(expected_iref(point.range_name, point.code, point.temperature,
                                                         point.supply), rel=2e-3), point.label()


def test_duty_on_the_model_gives_the_card_current(fitted):
    folder, osdi, card, header = fitted
    lines = records.duty(card, header, osdi, folder, code=16, cycles=2, periods={"100us": 100e-6})
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    # macro current: IREF and iq while awake, asleep otherwise, both states lagging EN by tau
    awake = FITTED["iq_high"] + FITTED["iref0_high"]
    high = records.EN_HIGH / 100e-6
    assert float(figures["duty_100us_pct"]) == pytest.approx(high * 100, abs=0.1)
    assert float(figures["t_vref_100us_us"]) == pytest.approx(1.0 * math.log(100), rel=0.02)
    assert float(figures["t_iref_100us_us"]) == pytest.approx(2.0 * math.log(50), rel=0.02)
    assert float(figures["idd_avg_100us_ua"]) == pytest.approx(awake * high * 1e6, rel=0.05)
