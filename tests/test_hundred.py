import pytest

from cuarta import hundred


def write_sample(bench, index, times=((5.0, 4.0), (5.5, 4.5)), vref=0.93, pull=(0.0, 0.0), idd=(-21e-6, -25e-6),
                 post=None, vdd=1.8):
    """One sample's run folder as signoff sim leaves it: run.sp, the deck's records and the post's figures."""
    folder = bench / f"tt_vdd_{vdd:g}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.param vdd={vdd:g}\n.end\n")
    rows = [f"cuarta range {where} vref {vref} iref {current} idd {supply} pull {level}"
            for where, current, supply, level in zip("01", (1e-6, 4e-6), idd, pull)]
    (folder / "run.log").write_text("Circuit: wake\n" + "\n".join(rows) + "\n")
    if post is None:
        post = "\n".join(f"t_vref_us = {t_vref}\nt_iref_us = {t_iref}\nvref_peak_ratio = 1.02" for t_vref, t_iref in times)
    (folder / "post.log").write_text(post + "\n")
    return folder


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_counts_held_dead_and_late_samples(tmp_path):
    write_sample(tmp_path, 1)
    write_sample(tmp_path, 2, times=((11.0, 4.0), (6.0, 13.0)))
    write_sample(tmp_path, 3, times=((21.0, 4.0), (6.0, 5.0)))
    write_sample(tmp_path, 4, pull=(0.0, 1.8), vref=1.01)
    write_sample(tmp_path, 5, vref=0.5, post="wake: not in working state")
    lines, unreadable = hundred.count(tmp_path, 5)
    found = figures(lines)
    assert unreadable == 0
    assert (found["holding"], found["not_working"], found["bad"]) == (1, 1, 2)
    assert (found["later_than_12us"], found["later_than_20us"]) == (2, 1)
    assert found["worst_wake_us"] == 21.0
    assert "worst: sample 3, range 0, t_vref_us" in lines
    assert "holding: samples 4" in lines and "not working: samples 5" in lines


@pytest.mark.parametrize("one, two", [(17.0, 15.0), (15.0, 17.0)])
def test_worst_is_the_largest_sample_in_either_range(tmp_path, one, two):
    write_sample(tmp_path, 1, times=((6.0, 4.0), (6.0, one)))
    write_sample(tmp_path, 2, times=((two, 4.0), (6.0, 5.0)))
    lines, _ = hundred.count(tmp_path, 2)
    assert figures(lines)["worst_wake_us"] == 17.0
    assert figures(lines)["later_than_12us"] == 2
    place = "sample 1, range 1, t_iref_us" if one > two else "sample 2, range 0, t_vref_us"
    assert f"worst: {place}" in lines


def test_a_pull_between_the_rails_is_holding(tmp_path):
    write_sample(tmp_path, 1, pull=(0.9, 0.0))
    write_sample(tmp_path, 2, pull=(0.1, 0.1))
    lines, _ = hundred.count(tmp_path, 2)
    assert "holding: samples 1" in lines


@pytest.mark.parametrize("damage", ["missing", "no_pull", "short_post", "dead_with_figures", "garbled_record"])
def test_a_sample_it_cannot_read_fails(tmp_path, damage, capsys):
    write_sample(tmp_path, 1)
    if damage != "missing":
        folder = write_sample(tmp_path, 2)
        if damage == "no_pull":
            (folder / "run.log").write_text("cuarta range 0 vref 0.93 iref 1e-6 idd -2e-5\n"
                                            "cuarta range 1 vref 0.93 iref 4e-6 idd -2.4e-5\n")
        elif damage == "short_post":
            (folder / "post.log").write_text("t_vref_us = 5\nt_iref_us = 4\nvref_peak_ratio = 1.02\n")
        elif damage == "dead_with_figures":
            text = (folder / "run.log").read_text().replace("vref 0.93", "vref 0.5")
            (folder / "run.log").write_text(text)
        else:
            (folder / "run.log").write_text("cuarta range 0 vref\n")
    lines, unreadable = hundred.count(tmp_path, 2)
    assert unreadable == 1 and figures(lines)["unreadable"] == 1 and "unreadable: samples 2" in lines
    with pytest.raises(SystemExit) as stop:
        hundred.main(["hundred", str(tmp_path), "2"])
    assert stop.value.code


def test_refuses_samples_beyond_the_count_and_a_missing_folder(tmp_path):
    write_sample(tmp_path, 1)
    write_sample(tmp_path, 3)
    with pytest.raises(ValueError):
        hundred.count(tmp_path, 2)
    with pytest.raises(OSError):
        hundred.count(tmp_path / "absent", 2)


def test_screen_finds_a_high_supply_current(tmp_path):
    for index in range(1, 21):
        spread = 0.1e-6 * ((index % 5) - 2)
        write_sample(tmp_path, index, idd=(-21e-6 + spread, -25e-6 + spread))
    write_sample(tmp_path, 21, idd=(-21e-6, -30e-6))
    lines, _ = hundred.count(tmp_path, 21)
    assert "supply current outliers: samples 21" in lines


def test_supply_reads_the_decks_one_level():
    assert hundred.supply(".param vdd=1.62\n.param vdd = 1.62\n") == 1.62
    with pytest.raises(ValueError):
        hundred.supply(".param vdd=1.62\n.param vdd=1.8\n")
    with pytest.raises(ValueError):
        hundred.supply(".param code=16\n")
