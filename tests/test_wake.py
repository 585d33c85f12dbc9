import numpy as np
import pytest

from meas import wake, wrdata

TONE = 100e6
ENABLE = 20e-9
STEP = 50e-12


def record(offset_tau=10e-9, gain_tau=1e-12, offset_final=50e-3, amplitude=3e-3, length=720e-9,
           falling=False):
    time = np.arange(0, length, STEP)
    after = np.clip(time - ENABLE, 0, None)
    on = time >= ENABLE
    offset = np.where(on, offset_final * (1 - np.exp(-after / offset_tau)), 0.3)
    gain = np.where(on, amplitude * (1 - np.exp(-after / gain_tau)), 0.0)
    signal = offset + gain * np.sin(2 * np.pi * TONE * time)
    enable = np.where(on, 1.2, 0.0)
    if falling:
        enable = 1.2 - enable
    return time, signal, enable


def test_offset_settling_known_answer():
    # within 10 mV of 50 mV after tau ln 5 = 16.1 ns; one window of 10 ns at most adds to it
    result = wake.wake_time(*record(offset_tau=10e-9), TONE, 200e-9)
    assert 16 <= result["t_ns"] <= 27
    assert result["offset_mv"] == pytest.approx(50, abs=0.1)


def test_gain_settling_known_answer():
    # within 0.5 dB (94.4 %) after tau ln 17.9 = 57.7 ns
    result = wake.wake_time(*record(offset_tau=1e-12, gain_tau=20e-9), TONE, 200e-9)
    assert 57 <= result["t_ns"] <= 69
    assert result["gain_mv"] == pytest.approx(3, rel=0.02)


@pytest.mark.parametrize("offset_tau,gain_tau", [(30e-9, 5e-9), (3e-9, 25e-9)])
def test_later_of_gain_and_offset_is_taken(offset_tau, gain_tau):
    result = wake.wake_time(*record(offset_tau=offset_tau, gain_tau=gain_tau), TONE, 200e-9)
    expected = max(offset_tau * np.log(5), gain_tau * np.log(1 / (1 - 10 ** (-0.5 / 20)))) * 1e9
    assert expected <= result["t_ns"] <= expected + 11


def test_falling_enable_fails():
    with pytest.raises(wrdata.MeasureError):
        wake.wake_time(*record(falling=True), TONE, 200e-9)


def test_run_still_settling_fails():
    with pytest.raises(wrdata.MeasureError):
        wake.wake_time(*record(offset_tau=300e-9), TONE, 200e-9)


def test_short_run_fails():
    with pytest.raises(wrdata.MeasureError):
        wake.wake_time(*record(length=300e-9), TONE, 200e-9)


def test_command_fails_on_missing_and_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["wake.txt"]) == 1
    (tmp_path / "wake.txt").write_text(" time v(outp) v(outn) v(en)\n 0 1 1 0\n 1e-9 1 1\n 2e-9 1 1 0\n")
    assert wake.main(["wake.txt"]) == 1


def burst(first_tau, last_tau, gap=100e-9, length=1200e-9):
    # enable high at 20 ns, low for a gap 400 ns later, high again; each wake settles with its own tau
    time = np.arange(0, length, STEP)
    second = ENABLE + 400e-9 + gap
    enable = np.where((time >= ENABLE) & ((time < ENABLE + 400e-9) | (time >= second)), 1.2, 0.0)
    since_first = np.clip(time - ENABLE, 0, None)
    since_second = np.clip(time - second, 0, None)
    offset = np.where(time < second, 50e-3 * (1 - np.exp(-since_first / first_tau)),
                      50e-3 * (1 - np.exp(-since_second / last_tau)))
    offset = np.where(time < ENABLE, 0.3, offset)
    signal = offset + 3e-3 * np.sin(2 * np.pi * TONE * time)
    return time, signal, enable, second


@pytest.mark.parametrize("first_tau,last_tau", [(5e-9, 20e-9), (20e-9, 5e-9)])
def test_last_edge_is_timed_from_the_last_rise(first_tau, last_tau):
    time, signal, enable, second = burst(first_tau, last_tau)
    result = wake.wake_time(time, signal, enable, TONE, 200e-9, last=True)
    assert result["enable_ns"] == pytest.approx(second * 1e9, abs=0.1)
    expected = last_tau * np.log(5) * 1e9
    assert expected <= result["t_ns"] <= expected + 11
    first = wake.wake_time(time, signal, enable, TONE, 200e-9)
    assert first["enable_ns"] == pytest.approx(ENABLE * 1e9, abs=0.1)


def test_command_takes_the_last_edge(tmp_path, monkeypatch, capsys):
    time, signal, enable, second = burst(3e-9, 20e-9)
    rows = np.column_stack([time, signal, np.zeros_like(time), enable])
    (tmp_path / "burst.txt").write_text(
        " time v(outp) v(outn) v(en)\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["burst.txt", "--last"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 20 * np.log(5) <= float(printed["t_ns"]) <= 20 * np.log(5) + 11


def test_budget_margin_is_budget_less_wake_up(tmp_path, monkeypatch, capsys):
    time, signal, enable = record(offset_tau=10e-9)
    rows = np.column_stack([time, signal, np.zeros_like(time), enable])
    (tmp_path / "wake.txt").write_text(
        " time v(outp) v(outn) v(en)\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["wake.txt", "--budget", "80e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["budget_margin_ns"]) == pytest.approx(80 - float(printed["t_ns"]))
    assert 53 <= float(printed["budget_margin_ns"]) <= 64
    assert wake.main(["wake.txt"]) == 0
    assert "budget_margin_ns" not in capsys.readouterr().out
