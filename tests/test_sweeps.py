import re
from pathlib import Path

import pytest

from docgen import bursts, phases, runlog, startup_mean
from meas import wrdata

ROOT = Path(__file__).resolve().parent.parent


def folder(root, bench, name, run="", post=""):
    path = root / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.log").write_text("enabled state good: output common mode 0.8 V\n" + run)
    (path / "post.log").write_text(post)
    return path


def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(
        '[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_cold"\n\n[[corner]]\nname = "ff_hot"\n\n'
        '[[spec]]\nname = "wake_after_burst"\nfigure = "burst.t_ns"\nmax = 100\n\n'
        '[[spec]]\nname = "powered_down_current"\nfigure = "supply.ipd_ua"\nmax = 20\n\n'
        '[[spec]]\nname = "burst_pair"\nfigure = "pair.errors_0v"\nmax = 0\n\n'
        '[[spec]]\nname = "eye_at_zero"\nfigure = "rx.eye_0v_pct"\nmin = 50\n\n'
        '[[spec]]\nname = "decision_at_zero"\nfigure = "rx.errors_0v"\nmax = 0\n\n'
        '[[spec]]\nname = "start_up"\nfigure = "startup.t_ns"\nmax = 1000\n\n'
        '[[spec]]\nname = "start_up_fast_ramp"\nfigure = "startup.startup_fast_ns"\nmax = 1000\n\n'
        '[[spec]]\nname = "start_up_slow_ramp"\nfigure = "startup.startup_10us_after_ramp_ns"\nmax = 1000\n')
    return path


def test_folder_names_with_corners_parameters_and_samples():
    assert runlog.parse("ss_cold_light_mean_10u_sample_12", ["light_mean"]) == ("ss_cold", {"light_mean": "10u"}, 12)
    # signoff sorts the parameters by name and writes plain numbers as floats
    assert runlog.parse("tt_gap_1n_loud_first_0.0", ["loud_first", "gap"]) == ("tt", {"loud_first": "0.0", "gap": "1n"}, None)
    assert runlog.parse("tt_loud_first_0_gap_1n", ["loud_first", "gap"]) == ("tt", {"loud_first": "0", "gap": "1n"}, None)
    assert runlog.parse("ff_hot_prbs_phase_15.0", ["prbs_phase"]) == ("ff_hot", {"prbs_phase": "15.0"}, None)
    assert runlog.parse("tt_en_high_400n_en_low_5n", ["prbs_phase"]) is None


def test_repeated_figures_keep_their_order(tmp_path):
    path = folder(tmp_path, "rx", "tt_prbs_phase_0.0", post="eye_0v_pct = 71\neye_0v_pct = 64.5\n")
    assert runlog.figures(path)["eye_0v_pct"] == [71, 64.5]
    (path / "post.log").write_text("eye_0v_pct = 7l\n")
    with pytest.raises(wrdata.MeasureError):
        runlog.figures(path)
    (path / "post.log").unlink()
    with pytest.raises(wrdata.MeasureError):
        runlog.figures(path)


def phase_run(root, corner, phase, early, late, errors=(0, 0)):
    folder(root, "rx", f"{corner}_prbs_phase_{phase}.0",
           post=f"eye_pct = 90\nerrors = 0\neye_0v_pct = {early}\nerrors_0v = {errors[0]}\ncentre_mv = 0.3\n"
                f"eye_0v_pct = {late}\nerrors_0v = {errors[1]}\ncentre_mv = 0.2\n")


@pytest.mark.parametrize("late_is_worse", [False, True])
def test_phases_take_the_worse_light_timing_and_name_the_worst_phase(tmp_path, capsys, late_is_worse):
    for corner in ("tt", "ss_cold"):
        for phase in range(3):
            phase_run(tmp_path, corner, phase, 80, 78)
    # phase 1 at ss_cold is the worst, in the early or the late record
    phase_run(tmp_path, "ss_cold", 7, *((81, 46) if late_is_worse else (46, 81)), errors=(0, 3) if late_is_worse else (3, 0))
    assert phases.main([str(tmp_path), "--config", str(config(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "| 0 | 78 | 78 |" in text
    assert "| 7 | not run | 46, missed |" in text
    assert "| 7 | not run | 3, missed |" in text
    assert "The worst PRBS start is 7, with an eye of 46 % and 3 wrong bits at ss_cold." in text
    assert "1 of 7 runs miss a row." in text


def test_phases_tie_goes_to_more_errors_then_the_lower_phase():
    found = [{"corner": "tt", "phase": 4, "eye": 60, "errors": 0}, {"corner": "tt", "phase": 9, "eye": 60, "errors": 1},
             {"corner": "tt", "phase": 2, "eye": 60, "errors": 1}]
    assert phases.worst(found)["phase"] == 2
    assert phases.worst(list(reversed(found)))["phase"] == 2


def test_phases_fail_on_a_missing_or_single_record(tmp_path):
    folder(tmp_path, "rx", "tt_prbs_phase_0.0", post="eye_0v_pct = 70\nerrors_0v = 0\n")
    assert phases.main([str(tmp_path), "--config", str(config(tmp_path))]) == 1
    assert phases.main([str(tmp_path / "none"), "--config", str(config(tmp_path))]) == 1


@pytest.mark.parametrize("worst_at", [1, 4])
def test_phases_take_the_worst_of_five_records(tmp_path, capsys, worst_at):
    eyes, errors = [80, 78, 77, 79, 76], [0, 0, 0, 0, 0]
    eyes[worst_at], errors[worst_at] = 41, 2
    post = "eye_pct = 90\nerrors = 0\n" + "".join(
        f"eye_0v_pct = {eye}\nerrors_0v = {count}\ncentre_mv = 0.1\n" for eye, count in zip(eyes, errors))
    folder(tmp_path, "rx", "tt_prbs_phase_3.0", post=post)
    assert phases.main([str(tmp_path), "--config", str(config(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "| 3 | 41, missed |" in text
    assert "| 3 | 2, missed |" in text


def test_phases_fail_when_the_counts_disagree(tmp_path):
    folder(tmp_path, "rx", "tt_prbs_phase_0.0",
           post="eye_0v_pct = 70\nerrors_0v = 0\neye_0v_pct = 60\neye_0v_pct = 65\nerrors_0v = 0\n")
    assert phases.main([str(tmp_path), "--config", str(config(tmp_path))]) == 1


def startup_run(root, corner, sample, fast, slow, after):
    name = f"{corner}_light_mean_10u" + ("" if sample is None else f"_sample_{sample}")
    folder(root, "startup", name, post=f"t_ns = {fast}\nstartup_fast_ns = {fast}\nstartup_fast_after_ramp_ns = 60\n"
                                       f"t_ns = {slow}\nstartup_slow_ns = {slow}\nstartup_10us_after_ramp_ns = {after}\n")


@pytest.mark.parametrize("slow_first", [False, True])
def test_startup_mean_takes_the_larger_start_up_and_the_worst_sample(tmp_path, capsys, slow_first):
    startup_run(tmp_path, "tt", None, 80, 72, 0)
    startup_run(tmp_path, "tt", 1, *((75, 1200, 3) if slow_first else (1200, 75, 3)))
    startup_run(tmp_path, "tt", 2, 90, 70, 0)
    startup_run(tmp_path, "ff_hot", None, 60, 50, 0)
    assert startup_mean.main([str(tmp_path), "--config", str(config(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "| Row | Limit (ns) | tt nominal | tt worst of 2 | ff_hot nominal | ff_hot worst of 0 |" in text
    assert "| start_up | 1000 | 80 | 1.2e+03, missed | 60 | not run |" in text
    fast = "1.2e+03, missed" if not slow_first else "90"
    assert f"| start_up_fast_ramp | 1000 | 80 | {fast} | 60 | not run |" in text
    assert "| start_up_slow_ramp | 1000 | 0 | 3 | 0 | not run |" in text
    assert ("2 of 12 figures miss" if not slow_first else "1 of 12 figures miss") in text
    assert "mean of 10uA" in text


def test_startup_mean_fails_on_a_missing_figure(tmp_path):
    folder(tmp_path, "startup", "tt_light_mean_10u", post="t_ns = 80\nstartup_fast_ns = 80\n")
    assert startup_mean.main([str(tmp_path), "--config", str(config(tmp_path))]) == 1


def stopped_run(root, bench, name, line):
    """A run that ngspice stopped: run.log only, with the stop in it."""
    path = root / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.log").write_text("powered-down start good\n" + line + "\n")
    return path


def test_startup_mean_lists_a_stopped_run_and_judges_the_rest(tmp_path, capsys):
    startup_run(tmp_path, "tt", None, 80, 72, 0)
    startup_run(tmp_path, "tt", 1, 90, 70, 0)
    stopped_run(tmp_path, "startup", "tt_light_mean_10u_sample_2",
                'doAnalyses: TRAN:  Timestep too small; time = 1.4e-05, timestep = 1.25e-20: trouble with node "x"')
    assert startup_mean.main([str(tmp_path), "--config", str(config(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "| start_up | 1000 | 80 | 90, 1 failed |" in text
    assert "1 of 3 runs failed and gave no figure" in text
    assert "- tt_light_mean_10u_sample_2: ngspice: doAnalyses: TRAN: Timestep too small" in text


def test_startup_mean_fails_on_a_run_without_post_log_or_stop(tmp_path):
    startup_run(tmp_path, "tt", None, 80, 72, 0)
    stopped_run(tmp_path, "startup", "tt_light_mean_10u_sample_1", "tran simulation done")
    assert startup_mean.main([str(tmp_path), "--config", str(config(tmp_path))]) == 1


def burst_runs(root):
    path = folder(root, "burst", "tt_en_high_400n_en_low_0.5n", post="t_ns = 41\n")
    folder(root, "burst", "ss_cold_en_high_400n_en_low_0.5n", post="t_ns = 45\n")
    return path


def pair_run(root, corner, loud_first, gap, errors, eye):
    folder(root, "pair", f"{corner}_gap_{gap}_loud_first_{loud_first}.0",
           post=f"eye_pct = 90\nerrors = 0\nbits = 254\neye_0v_pct = {eye}\nerrors_0v = {errors}\ncentre_mv = 1\n")


@pytest.mark.parametrize("soft_first_is_hard", [False, True])
def test_pairs_table_names_the_hardest_in_either_order(tmp_path, capsys, soft_first_is_hard):
    burst_runs(tmp_path / "gaps")
    pairs = tmp_path / "pairs"
    for corner in ("tt", "ss_cold"):
        for gap in ("0.0", "1n", "20n"):
            pair_run(pairs, corner, 1, gap, 0, 70)
            pair_run(pairs, corner, 0, gap, 0, 75)
    hard = ("0", "1n") if soft_first_is_hard else ("1", "0.0")
    (pairs / "spec" / "pair" / f"ss_cold_gap_{hard[1]}_loud_first_{hard[0]}.0" / "post.log").write_text(
        "eye_0v_pct = 35\nerrors_0v = 2\n")
    arguments = [str(tmp_path / "gaps"), "--pairs", str(pairs), "--config", str(config(tmp_path))]
    assert bursts.main(arguments) == 0
    text = capsys.readouterr().out
    assert "| gap of 0.5 ns | 41 | 45 |" in text
    label = "20 then 200 uA, en low 1 ns" if soft_first_is_hard else "200 then 20 uA, en low 0 ns"
    tt_cell = "0, 75 %" if soft_first_is_hard else "0, 70 %"
    assert f"| {label} | {tt_cell} | 2, 35 %, missed |" in text
    assert f"The hardest is {label} at ss_cold, with 2 wrong bits and an eye of 35 %." in text
    assert "1 of 12 runs miss" in text
    # loud first comes first, gaps in order
    order = re.findall(r"^\| (\d+ then \d+ uA, en low [\d.]+ ns) \|", text, re.M)
    assert order[0] == "200 then 20 uA, en low 0 ns" and order[3] == "20 then 200 uA, en low 0 ns"


@pytest.mark.parametrize("failed_first", [False, True])
def test_pairs_rank_a_run_without_figure_hardest(tmp_path, capsys, failed_first):
    burst_runs(tmp_path / "gaps")
    pairs = tmp_path / "pairs"
    pair_run(pairs, "tt", 1, "0.0", 0, 70)
    pair_run(pairs, "tt", 0, "0.0", 0, 75)
    # one run has many wrong bits, the other's eye script found no eye at all
    failed, counted = (("1", "0.0"), ("0", "0.0")) if failed_first else (("0", "0.0"), ("1", "0.0"))
    pair_run(pairs, "ss_cold", counted[0], counted[1], 120, -700)
    path = folder(pairs, "pair", f"ss_cold_gap_{failed[1]}_loud_first_{failed[0]}.0",
                  post="eye: no sampling delay gives a positive swing\n")
    assert path.is_dir()
    arguments = [str(tmp_path / "gaps"), "--pairs", str(pairs), "--config", str(config(tmp_path))]
    assert bursts.main(arguments) == 0
    text = capsys.readouterr().out
    label = "200 then 20 uA, en low 0 ns" if failed_first else "20 then 200 uA, en low 0 ns"
    assert f"The hardest is {label} at ss_cold, with no figure." in text
    assert f"- {label} at ss_cold: eye: no sampling delay gives a positive swing" in text
    assert "2 of 4 runs miss" in text
    assert "120, -700 %, missed" in text


def test_pairs_of_equal_errors_take_the_smaller_eye_then_the_shorter_gap():
    found = [{"corner": "tt", "loud_first": True, "gap_ns": 20, "errors": 0, "eye": 60},
             {"corner": "tt", "loud_first": False, "gap_ns": 1, "errors": 0, "eye": 60},
             {"corner": "tt", "loud_first": True, "gap_ns": 0, "errors": 0, "eye": 61}]
    assert bursts.hardest(found)["gap_ns"] == 1
    assert bursts.hardest(list(reversed(found)))["gap_ns"] == 1


def test_pairs_fail_on_a_garbled_run(tmp_path):
    burst_runs(tmp_path / "gaps")
    pair_run(tmp_path / "pairs", "tt", 2, "0", 0, 70)
    arguments = [str(tmp_path / "gaps"), "--pairs", str(tmp_path / "pairs"), "--config", str(config(tmp_path))]
    assert bursts.main(arguments) == 1


def deck_defaults(name):
    deck = (ROOT / "benches" / name).read_text()
    return dict(re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", " ".join(re.findall(r"^\.param (.*)$", deck, re.M))))


def test_rx_default_is_the_worst_recorded_phase():
    table = ROOT / "doc" / "phases.md"
    default = int(deck_defaults("rx.sp")["prbs_phase"])
    if not table.is_file():
        # until the sweep has been recorded the pattern starts at its first bit
        assert default == 0
        return
    found = re.search(r"The worst PRBS start is (\d+),", table.read_text())
    assert found and int(found.group(1)) == default


def test_pair_default_is_the_hardest_recorded_pair():
    defaults = deck_defaults("pair.sp")
    found = re.search(r"The hardest is (\d+) then (\d+) uA, en low ([\d.]+) ns", (ROOT / "doc" / "bursts.md").read_text())
    if found is None:
        # until the pairs have been recorded the default is the loud burst then the soft one with no gap
        assert (defaults["loud_first"], defaults["gap"]) == ("1", "0")
        return
    assert (defaults["loud_first"] == "1") == (found.group(1) == str(bursts.LOUD))
    assert bursts.seconds(defaults["gap"]) * 1e9 == pytest.approx(float(found.group(3)))


def test_burst_default_is_the_longest_recorded_burst():
    defaults = deck_defaults("burst.sp")
    found = re.search(r"The longest is [\d.e+]+ ns, after a (gap|pulse) of ([\d.]+) ns",
                      (ROOT / "doc" / "bursts.md").read_text())
    assert found, "doc/bursts.md names no longest burst"
    high, low = bursts.seconds(defaults["en_high"]), bursts.seconds(defaults["en_low"])
    if found.group(1) == "gap":
        assert high >= bursts.GAP_FROM and low * 1e9 == pytest.approx(float(found.group(2)))
    else:
        assert high < bursts.GAP_FROM and high * 1e9 == pytest.approx(float(found.group(2)))
