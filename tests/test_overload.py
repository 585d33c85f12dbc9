import numpy as np
import pytest

from meas import overload, wrdata
from meas.prbs import prbs7

PERIOD = 200e-12
TIMING = {"first_bit": 11e-9, "enable": 10e-9, "light": 11e-9, "overload_start": 161e-9, "overload_end": 261e-9}


def receiver(shift=60e-3, tau=20e-9, length=461e-9, flipped=(), before_offset=0.0):
    """Ones at +15 mV and zeros at -15 mV, 0.5 V during the overload, then a centre shift decaying with tau."""
    time = np.arange(0, length, 5e-12)
    index = np.floor((time - TIMING["first_bit"]) / PERIOD).astype(int)
    bits = np.array(prbs7(int(length / PERIOD) + 2))
    level = np.where(bits[np.clip(index, 0, None)] == 1, 15e-3, -15e-3)
    for start, stop in flipped:
        inside = (time >= TIMING["overload_end"] + start) & (time < TIMING["overload_end"] + stop)
        level[inside] = -level[inside]
    since = time - TIMING["overload_end"]
    level = level + np.where(since >= 0, shift * np.exp(-np.clip(since, 0, None) / tau), before_offset)
    level[(time >= TIMING["overload_start"]) & (since < 0)] = 0.5
    return time, level


def test_centre_known_answer():
    # within 10 mV of the centre after tau ln 6 = 35.8 ns; zeros are right again after tau ln 4 = 27.7 ns
    result = overload.recovery(*receiver(), TIMING)
    assert 35.5 <= result["t_ns"] <= 38
    assert result["t_ns"] == result["centre_ns"]
    assert 27 <= result["bits_ns"] <= 29
    assert result["errors_0v"] > 50
    assert result["swing_mv"] == pytest.approx(30, rel=0.01)
    assert result["centre_mv"] == pytest.approx(0, abs=0.1)


def test_shift_of_either_sign():
    up = overload.recovery(*receiver(shift=60e-3), TIMING)
    down = overload.recovery(*receiver(shift=-60e-3), TIMING)
    assert down["t_ns"] == pytest.approx(up["t_ns"], abs=0.3)
    assert down["excursion_mv"] == pytest.approx(up["excursion_mv"], rel=0.05)


@pytest.mark.parametrize("flip_at,tau", [(60e-9, 10e-9), (5e-9, 25e-9)])
def test_later_of_centre_and_bits_is_taken(flip_at, tau):
    # a few bits inverted at flip_at, against a centre that settles after tau ln 6
    result = overload.recovery(*receiver(tau=tau, flipped=[(flip_at, flip_at + 1e-9)]), TIMING)
    expected = max(flip_at * 1e9 + 1, tau * np.log(6) * 1e9)
    assert expected - 1.5 <= result["t_ns"] <= expected + 2


def test_timed_from_the_end_of_the_overload():
    timing = dict(TIMING, overload_end=231e-9)
    time, signal = receiver()
    # the same waveform read with the end 30 ns earlier takes 30 ns longer
    later = overload.recovery(time, signal, timing)
    assert later["t_ns"] == pytest.approx(overload.recovery(time, signal, TIMING)["t_ns"] + 30, abs=0.5)


def test_record_ending_during_the_recovery_fails():
    with pytest.raises(wrdata.MeasureError):
        overload.recovery(*receiver(tau=40e-9, length=261e-9 + 110e-9), TIMING)


def test_unsettled_receiver_fails():
    with pytest.raises(wrdata.MeasureError):
        overload.recovery(*receiver(before_offset=20e-3), TIMING)


def write(folder, time, signal, timing=TIMING):
    rows = "\n".join(f" {t:.6e} {0.8 + s / 2:.6e} {0.8 - s / 2:.6e}" for t, s in zip(time[::4], signal[::4]))
    (folder / "overload.txt").write_text(" time v(outp) v(outn)\n" + rows + "\n")
    (folder / "overload.timing").write_text("".join(f"{name} = {value}\n" for name, value in timing.items()))


def test_command_prints_its_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, *receiver())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overload.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == list(overload.NAMES)


def test_command_fails_on_missing_and_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overload.main([]) == 1
    write(tmp_path, *receiver())
    timing = (tmp_path / "overload.timing").read_text()
    (tmp_path / "overload.timing").write_text(timing.replace("overload_end", "overload_edn"))
    assert overload.main([]) == 1
    (tmp_path / "overload.timing").write_text(timing.replace("2.61e-07", "2.6le-07"))
    assert overload.main([]) == 1
    (tmp_path / "overload.timing").write_text(timing)
    (tmp_path / "overload.txt").write_text(" time v(outp) v(outn)\n 0 0.8 x\n 1e-9 0.8 0.8\n 2e-9 0.8 0.8\n")
    assert overload.main([]) == 1
