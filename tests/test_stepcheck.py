import pytest

from cuarta import stepcheck


def write_runs(spec, bench, step, figures):
    """One post log a corner and supply, each with the same figures."""
    for corner in stepcheck.CORNERS:
        for supply in stepcheck.SUPPLIES:
            folder = spec / bench / f"{corner}_vdd_{supply}_{stepcheck.PARAMETER}_{step}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures))


def wake_figures(t_vref=10.0, peak=1.2):
    return [("t_vref_us", t_vref), ("t_iref_us", 8.0), ("vref_peak_ratio", peak),
            ("t_vref_us", 11.0), ("t_iref_us", 9.0), ("vref_peak_ratio", 1.1)]


@pytest.mark.parametrize("text, value", [("50n", 50e-9), ("2.5n", 2.5e-9), ("1e-7", 1e-7), ("0.1u", 1e-7), ("25N", 25e-9)])
def test_seconds_reads_ngspice_steps(text, value):
    assert stepcheck.seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "fifty", "50x", "50meg", "-50n", "nan"])
def test_seconds_refuses_garbage(text):
    with pytest.raises(ValueError):
        stepcheck.seconds(text)


def test_steps_halve_the_decks_common_step(tmp_path):
    for name in ("a.sp", "b.sp"):
        (tmp_path / name).write_text("a deck\n.param vdd=1.8 code=16 wake_step=50n\n.csparam wake_step={wake_step}\n")
    assert stepcheck.steps([tmp_path / "a.sp", tmp_path / "b.sp"]) == ("50n", "25n")


def test_steps_refuse_decks_that_disagree_or_lack_the_step(tmp_path):
    (tmp_path / "a.sp").write_text("a deck\n.param wake_step=50n\n")
    (tmp_path / "b.sp").write_text("a deck\n.param wake_step=100n\n")
    (tmp_path / "c.sp").write_text("a deck\n.param vdd=1.8\n")
    (tmp_path / "d.sp").write_text("a deck\n.param wake_step=50n\n.param wake_step=25n\n")
    with pytest.raises(ValueError, match="different"):
        stepcheck.steps([tmp_path / "a.sp", tmp_path / "b.sp"])
    for name in ("c.sp", "d.sp"):
        with pytest.raises(ValueError, match="not once"):
            stepcheck.steps([tmp_path / name])


def test_compare_finds_the_largest_difference(tmp_path):
    write_runs(tmp_path, "wake", "50n", wake_figures(t_vref=10.3))
    write_runs(tmp_path, "wake", "25n", wake_figures(t_vref=10.0))
    lines, worst = stepcheck.compare(tmp_path, ["wake"], "50n", "25n")
    assert worst == pytest.approx(3.0)
    assert len(lines) == 1 + 9 * 6


def test_compare_is_relative_to_the_half_step_in_either_direction(tmp_path):
    write_runs(tmp_path, "wake", "50n", wake_figures(peak=1.176))
    write_runs(tmp_path, "wake", "25n", wake_figures(peak=1.2))
    assert stepcheck.compare(tmp_path, ["wake"], "50n", "25n")[1] == pytest.approx(2.0)


def test_compare_of_zero_times(tmp_path):
    assert stepcheck.difference_pct(0.0, 0.0) == 0.0
    assert stepcheck.difference_pct(0.3, 0.0) == float("inf")


@pytest.mark.parametrize("figures", [
    wake_figures()[:5],
    [("t_vref_us", 10.0)] * 3 + wake_figures()[1:],
    [],
])
def test_compare_refuses_a_missing_figure(tmp_path, figures):
    write_runs(tmp_path, "wake", "50n", wake_figures())
    write_runs(tmp_path, "wake", "25n", figures)
    with pytest.raises(ValueError, match="values of"):
        stepcheck.compare(tmp_path, ["wake"], "50n", "25n")


def test_compare_refuses_a_missing_run_or_a_garbled_log(tmp_path):
    write_runs(tmp_path, "wake", "50n", wake_figures())
    with pytest.raises(ValueError, match="no post log"):
        stepcheck.compare(tmp_path, ["wake"], "50n", "25n")
    write_runs(tmp_path, "wake", "25n", wake_figures())
    (tmp_path / "wake" / "ss_vdd_1.8_wake_step_25n" / "post.log").write_text("t_vref_us = nan\n")
    with pytest.raises(ValueError, match="t_vref_us"):
        stepcheck.compare(tmp_path, ["wake"], "50n", "25n")


def test_main_fails_on_a_difference_of_2_percent_or_on_a_missing_run(tmp_path, capsys):
    write_runs(tmp_path, "wake", "50n", wake_figures(t_vref=10.19))
    write_runs(tmp_path, "wake", "25n", wake_figures(t_vref=10.0))
    assert stepcheck.main(["stepcheck", "compare", str(tmp_path), "50n", "25n", "wake"]) == 0
    assert "largest difference 1.9%" in capsys.readouterr().out
    write_runs(tmp_path, "wake", "100n", wake_figures(t_vref=10.21))
    assert stepcheck.main(["stepcheck", "compare", str(tmp_path), "100n", "25n", "wake"]) == 1
    assert stepcheck.main(["stepcheck", "compare", str(tmp_path), "50n", "12.5n", "wake"]) == 1
    assert "no post log" in capsys.readouterr().err
    assert stepcheck.main(["stepcheck", "compare", str(tmp_path), "50n", "25n", "nobench"]) == 1
