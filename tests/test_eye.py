import numpy as np
import pytest

from meas import eye, prbs, wrdata
from meas.prbs import prbs7

PERIOD = 200e-12
START = 10e-9


def stepwise(bits, isi=0.2, amplitude=30e-3, offset=5e-3, latency=0.0, sign=1):
    """Each bit holds amplitude * (b[k] + isi * b[k-1]) for its whole period."""
    time = np.arange(0, START + (len(bits) + 6) * PERIOD, 2e-12)
    index = np.floor((time - START - latency) / PERIOD).astype(int)
    padded = np.concatenate([[0], bits])
    current = np.where((index >= 0) & (index < len(bits)), padded[np.clip(index, -1, len(bits) - 1) + 1], 0)
    previous = np.where((index >= 1) & (index <= len(bits)), padded[np.clip(index - 1, -1, len(bits) - 1) + 1], 0)
    return time, sign * amplitude * (current + isi * previous) + offset


def test_prbs7_is_balanced_and_periodic():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_known_opening_with_isi():
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, isi=0.2)
    result = eye.evaluate(time, signal, bits, START, PERIOD)
    # inner height 0.8 A over a swing of A
    assert result["eye_pct"] == pytest.approx(80, abs=1)
    assert result["errors"] == 0
    assert result["swing_mv"] == pytest.approx(30, rel=0.02)


def test_latency_is_found():
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, isi=0.0, latency=1.3 * PERIOD)
    result = eye.evaluate(time, signal, bits, START, PERIOD)
    assert result["eye_pct"] == pytest.approx(100, abs=1)
    assert 1.3 * PERIOD * 1e12 <= result["delay_ps"] <= 2.3 * PERIOD * 1e12


def test_best_delay_is_taken_in_either_order():
    bits = np.array(prbs7(254))
    time, clean = stepwise(bits, isi=0.0)
    _, smeared = stepwise(bits, isi=0.4)
    # first half of each bit clean and second half smeared, then the reverse
    phase = ((time - START) % PERIOD) < PERIOD / 2
    for early, late in ((clean, smeared), (smeared, clean)):
        signal = np.where(phase, early, late)
        result = eye.evaluate(time, signal, bits, START, PERIOD, max_delay_bits=1)
        assert result["eye_pct"] == pytest.approx(100, abs=1)


def test_swapped_sign_closes_the_eye():
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, sign=-1)
    result = eye.evaluate(time, signal, bits, START, PERIOD)
    assert result["eye_pct"] < 0
    assert result["errors"] > 0.2 * result["bits"]


def test_closed_eye_counts_errors():
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, isi=0.0)
    # an unrelated sequence larger than the signal closes the eye at every delay
    _, interferer = stepwise(np.roll(bits, 40), isi=0.0, offset=0.0)
    result = eye.evaluate(time, signal + 1.2 * interferer, bits, START, PERIOD)
    assert result["eye_pct"] < 0
    assert result["errors"] > 0


def test_short_record_fails():
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits)
    keep = time < START + 100 * PERIOD
    with pytest.raises(wrdata.MeasureError):
        eye.evaluate(time[keep], signal[keep], bits, START, PERIOD)


def write_record(folder, name, time, signal, first_bit=START, judged_bits=240, light_delay=1e-9, dark=0.0):
    rows = "\n".join(f" {t:.6e} {0.8 + s / 2:.6e} {0.8 - s / 2:.6e}" for t, s in zip(time, signal))
    (folder / f"{name}.txt").write_text(" time v(outp) v(outn)\n" + rows + "\n")
    # judging starts 100 ns after the light, at bit 8
    light = first_bit + 8 * PERIOD - 100e-9
    (folder / f"{name}.timing").write_text(
        f"first_bit = {first_bit}\nenable = {light - light_delay}\nlight = {light}\ndark = {dark}\n"
        f"judged_bits = {judged_bits}\n")


@pytest.mark.parametrize("offset,expected", [(-15e-3, 100), (-10e-3, 200 / 3), (-20e-3, 200 / 3), (20e-3, -400 / 3)])
def test_zero_threshold_known_answer_either_side(offset, expected):
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, isi=0.0, offset=offset)
    result = eye.evaluate(time, signal, bits, START, PERIOD)
    assert result["eye_0v_pct"] == pytest.approx(expected, abs=1)
    assert result["eye_pct"] == pytest.approx(100, abs=1)
    assert result["errors"] == 0
    assert result["centre_mv"] == pytest.approx(offset * 1e3 + 15, abs=0.2)
    if expected > 0:
        assert result["errors_0v"] == 0
    else:
        # every zero sits above 0 V
        assert result["errors_0v"] == int(np.sum(bits[8:] == 0))


def test_judged_bits_start_after_the_later_of_enable_and_light():
    assert list(eye.judged(11e-9, 10e-9, 11e-9, PERIOD, 3)) == [500, 501, 502]
    assert eye.judged(67e-9, 10e-9, 70e-9, PERIOD, 254)[0] == 515
    assert eye.judged(67e-9, 80e-9, 70e-9, PERIOD, 254)[0] == 565


@pytest.mark.parametrize("ones_fall,zeros_fall", [(0.06, 0.03), (0.03, 0.06)])
def test_droop_is_the_worse_run_in_either_order(ones_fall, zeros_fall):
    bits = np.array(prbs.long_runs(700, at=300, apart=60))
    time = np.arange(0, START + 706 * PERIOD, 5e-12)
    index = np.clip(np.floor((time - START) / PERIOD).astype(int), 0, len(bits) - 1)
    signal = np.where(bits[index] == 1, 15e-3, -15e-3)
    # the runs merge with the prbs bits of the same value on either side
    runs = [(first, length) for first, length, _ in prbs.runs(list(bits)) if length >= 72]
    assert len(runs) == 2
    for (first, length), fall in zip(runs, (ones_fall, zeros_fall)):
        inside = (index >= first) & (index < first + length)
        # linear fall towards 0 V from the run's fifth bit, reaching the given fraction at its last bit
        progress = np.clip((time - START - (first + 4) * PERIOD) / ((length - 5) * PERIOD), 0, 1)
        signal = np.where(inside, signal * (1 - fall * progress), signal)
    result = eye.evaluate(time, signal, bits, START, PERIOD, indices=np.arange(250, 600), long_runs=True)
    assert result["droop_pct"] == pytest.approx(6, abs=0.3)
    assert result["errors_0v"] == 0


def test_droop_needs_a_long_run():
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, isi=0.0, offset=-15e-3)
    with pytest.raises(wrdata.MeasureError):
        eye.evaluate(time, signal, bits, START, PERIOD, long_runs=True)


def test_long_runs_pattern_keeps_the_prbs_around_its_runs():
    bits = prbs.long_runs(820)
    plain = prbs7(820)
    assert bits[560:632] == [1] * 72 and bits[692:764] == [0] * 72
    assert bits[:560] == plain[:560] and bits[632:692] == plain[632:692] and bits[764:] == plain[764:]
    # each run merges with the prbs bits of its own value beside it
    found = [(first, level) for first, length, level in prbs.runs(bits) if length >= 72]
    assert found == [(557, 1), (691, 0)]


def test_include_places_bit_zero_at_its_parameter():
    text = prbs.include("prbs7", 20, PERIOD, 40e-12)
    assert text.rstrip().endswith(") td={prbs_first}")
    points = [tuple(map(float, line[1:].split())) for line in text.splitlines() if line.startswith("+ ") and ")" not in line]
    # bits 0 to 5 are zeros and bit 6 is the first one
    assert points[:3] == [(0.0, 0.0), pytest.approx((6 * PERIOD, 0.0)), pytest.approx((6 * PERIOD + 40e-12, 1.0))]


def test_command_fails_on_missing_and_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main(["rx.txt"]) == 1
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, isi=0.2)
    write_record(tmp_path, "rx", time, signal)
    assert eye.main(["rx.txt"]) == 0
    timing = (tmp_path / "rx.timing").read_text()
    (tmp_path / "rx.timing").write_text(timing.replace("light", "lihgt"))
    assert eye.main(["rx.txt"]) == 1
    (tmp_path / "rx.timing").write_text(timing.replace("judged_bits = 240", "judged_bits = 2x40"))
    assert eye.main(["rx.txt"]) == 1
    (tmp_path / "rx.timing").write_text(timing.replace("dark = 0.0\n", ""))
    assert eye.main(["rx.txt"]) == 1
    (tmp_path / "rx.timing").unlink()
    assert eye.main(["rx.txt"]) == 1
    write_record(tmp_path, "rx", time, signal)
    (tmp_path / "rx.txt").write_text(" time v(outp) v(outn)\n 0 0.8 x\n 1e-9 0.8 0.8\n 2e-9 0.8 0.8\n")
    assert eye.main(["rx.txt"]) == 1


def test_command_prints_mid_eye_once_and_zero_figures_per_record(tmp_path, monkeypatch, capsys):
    bits = np.array(prbs7(254))
    time, early = stepwise(bits, isi=0.2, offset=-18e-3)
    _, late = stepwise(bits, isi=0.0, offset=-10e-3)
    write_record(tmp_path, "rx", time, early)
    write_record(tmp_path, "rx_late", time, late)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main(["rx.txt", "rx_late.txt"]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    names = [name for name, _ in lines]
    assert names == (["eye_pct", "errors", "delay_ps", "swing_mv", "bits"] + ["eye_0v_pct", "errors_0v", "centre_mv"] * 2
                     + ["errors_0v_worst", "eye_0v_worst_pct", "worst_light_ns", "worst_dark_ua"])
    values = [float(value) for _, value in lines]
    assert values[0] == pytest.approx(80, abs=1)
    assert values[1] == 0
    # early: zeros up to -12 mV, ones down to 12 mV; late: zeros at -10 mV
    assert values[5] == pytest.approx(80, abs=1)
    assert values[8] == pytest.approx(200 / 3, abs=1)


def test_one_record_prints_no_worst(tmp_path, monkeypatch, capsys):
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, isi=0.2)
    write_record(tmp_path, "pair", time, signal)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main(["pair.txt"]) == 0
    assert "worst" not in capsys.readouterr().out


@pytest.mark.parametrize("bad_first", [False, True])
def test_worst_record_in_either_order(tmp_path, monkeypatch, capsys, bad_first):
    bits = np.array(prbs7(254))
    time, good = stepwise(bits, isi=0.0, offset=-15e-3)
    # zeros at +2 mV are wrong at 0 V; a smaller eye without errors ranks below them
    _, wrong = stepwise(bits, isi=0.0, offset=2e-3)
    _, narrow = stepwise(bits, isi=0.0, offset=-10e-3)
    records = [("rx", good, 1e-9, 0.0), ("rx_late", narrow, 60e-9, 1e-6), ("rx_dark", wrong, 300e-9, -1e-6)]
    if bad_first:
        records = [records[0], records[2], records[1]]
    for name, signal, delay, dark in records:
        write_record(tmp_path, name, time, signal, light_delay=delay, dark=dark)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main([f"{name}.txt" for name, *_ in records]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    assert printed["errors_0v_worst"] == [int(np.sum(bits[8:] == 0))]
    assert printed["eye_0v_worst_pct"][0] < 0
    assert printed["worst_light_ns"] == [pytest.approx(300)]
    assert printed["worst_dark_ua"] == [pytest.approx(-1)]
    assert len(printed["eye_0v_pct"]) == 3


@pytest.mark.parametrize("wider_first", [False, True])
def test_worst_of_equal_errors_is_the_smaller_eye(tmp_path, monkeypatch, capsys, wider_first):
    bits = np.array(prbs7(254))
    time, wide = stepwise(bits, isi=0.0, offset=-15e-3)
    _, narrow = stepwise(bits, isi=0.0, offset=-10e-3)
    records = [("a", wide, 60e-9), ("b", narrow, 300e-9)]
    if not wider_first:
        records.reverse()
    for name, signal, delay in records:
        write_record(tmp_path, name, time, signal, light_delay=delay)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main(["a.txt", "b.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["eye_0v_worst_pct"]) == pytest.approx(200 / 3, abs=1)
    assert float(printed["worst_light_ns"]) == pytest.approx(300)


def test_suffix_goes_on_every_name(tmp_path, monkeypatch, capsys):
    bits = np.array(prbs7(254))
    time, signal = stepwise(bits, isi=0.2)
    write_record(tmp_path, "pair_held", time, signal)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main(["pair_held.txt", "--suffix", "_held"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["eye_pct_held", "errors_held", "delay_ps_held", "swing_mv_held", "bits_held",
                     "eye_0v_pct_held", "errors_0v_held", "centre_mv_held"]
