import re
from pathlib import Path

import pytest

from docgen import bursts
from meas import wrdata

ROOT = Path(__file__).resolve().parent.parent


def run(root, corner, high, low, t_ns=None, ipd_ua=None, extra=""):
    folder = root / "spec" / "burst" / f"{corner}_en_high_{high}_en_low_{low}"
    folder.mkdir(parents=True)
    deck = "powered-down start good\nidd_late            =  -2.4e-06 from=  8.3e-07 to=  1.03e-06\n"
    if ipd_ua is not None:
        deck += f"ipd_ua = {ipd_ua}\n"
    (folder / "run.log").write_text(deck)
    (folder / "post.log").write_text((f"t_ns = {t_ns}\noffset_mv = 14.8\n" if t_ns is not None else "") + extra)


def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_hot"\n\n[[spec]]\nname = "wake_after_burst"\nfigure = "burst.t_ns"\nmax = 100\n\n'
                    '[[spec]]\nname = "powered_down_current"\nfigure = "supply.ipd_ua"\nmax = 20\n')
    return path


@pytest.mark.parametrize("slow_corner", ["tt", "ss_hot"])
def test_known_answer_and_longest_in_either_order(tmp_path, monkeypatch, capsys, slow_corner):
    gaps, pulses = tmp_path / "gaps", tmp_path / "pulses"
    for corner in ("tt", "ss_hot"):
        run(gaps, corner, "400n", "5n", t_ns=140.0 if corner == slow_corner else 30.0)
        run(gaps, corner, "400n", "1000n", t_ns=40.0)
        run(pulses, corner, "10n", "1u", t_ns=35.0, ipd_ua=2.5 if corner == "tt" else 25.0)
    assert bursts.main([str(gaps), str(pulses), "--config", str(config(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "| gap of 5 ns | " + ("140, missed | 30 |" if slow_corner == "tt" else "30 | 140, missed |") in text
    assert "| gap of 1000 ns | 40 | 40 |" in text
    assert "| pulse of 10 ns | 2.5 | 25, missed |" in text
    assert f"The longest is 140 ns, after a gap of 5 ns at {slow_corner}." in text
    assert "1 of 6 runs miss the 100 ns" in text


@pytest.mark.parametrize("first,second", [(("400n", "20n"), ("10n", "1u")), (("10n", "1u"), ("400n", "20n"))])
def test_equal_wake_ups_take_the_shortest_run(tmp_path, capsys, first, second):
    run(tmp_path / "a", "tt", *first, t_ns=47.0, ipd_ua=2.0)
    run(tmp_path / "b", "tt", *second, t_ns=47.0, ipd_ua=2.0)
    assert bursts.main([str(tmp_path / "a"), str(tmp_path / "b"), "--config", str(config(tmp_path))]) == 0
    assert "after a gap of 20 ns at tt. 2 runs reach it" in capsys.readouterr().out


def test_durations_carry_their_unit():
    assert bursts.seconds("5n") == pytest.approx(5e-9)
    assert bursts.seconds("1u") == pytest.approx(1e-6)
    with pytest.raises(wrdata.MeasureError):
        bursts.seconds("5x")


@pytest.mark.parametrize("t_ns,ipd_ua,extra", [(None, 2.0, ""), (30.0, None, ""), (30.0, 2.0, "t_ns = nan?\n")])
def test_missing_or_garbled_figure_fails(tmp_path, t_ns, ipd_ua, extra):
    run(tmp_path / "pulses", "tt", "10n", "1u", t_ns=t_ns, ipd_ua=ipd_ua, extra=extra)
    assert bursts.main([str(tmp_path / "pulses"), "--config", str(config(tmp_path))]) == 1


def test_missing_runs_fail(tmp_path):
    assert bursts.main([str(tmp_path / "gaps"), "--config", str(config(tmp_path))]) == 1


def test_testbench_default_is_the_longest_recorded_case():
    deck = (ROOT / "benches" / "burst.sp").read_text()
    defaults = dict(re.findall(r"(en_high|en_low)=(\S+)", re.search(r"^\.param .*$", deck, re.M).group(0)))
    found = re.search(r"The longest is \S+ ns, after a (gap|pulse) of (\S+) ns",
                      (ROOT / "doc" / "bursts.md").read_text())
    kind, duration = found.group(1), float(found.group(2)) * 1e-9
    high, low = bursts.seconds(defaults["en_high"]), bursts.seconds(defaults["en_low"])
    assert (high >= bursts.GAP_FROM) == (kind == "gap")
    assert (low if kind == "gap" else high) == pytest.approx(duration)
