import numpy as np
import pytest

from meas import loop, olloop, wrdata

FREQUENCY = np.logspace(2, 10, 1600)


def records(folder, name, gain):
    """Probe records of a unilateral loop: a gate on y (1 pF) and the amplifier's output behind 10 mohm on x."""
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        rows = []
        for f, a in zip(FREQUENCY, gain):
            s = 2j * np.pi * f
            conductance = 100.0
            matrix = np.array([[conductance, a * conductance, -1],
                               [0, s * 1e-12, 1],
                               [-1, 1, 0]], dtype=complex)
            vx, vy, ip = np.linalg.solve(matrix, np.array([0, current, voltage], dtype=complex))
            rows.append(f" {f:.10e} 0 {ip.real:.12e} {ip.imag:.12e} {vy.real:.12e} {vy.imag:.12e}")
        runs.append(rows)
    for suffix, rows in zip(("v", "i"), runs):
        (folder / f"{name}_{suffix}.txt").write_text(" frequency frequency probe_current probe_current "
                                                     "probe_voltage probe_voltage\n" + "\n".join(rows) + "\n")
    return [f"{name}_v.txt", f"{name}_i.txt"]


def two_pole(frequency):
    # A = 100, p2 = 100 p1: 52.5 degrees at about 7.9 MHz
    return 100 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e7))


def three_pole(frequency, gain):
    return gain / (1 + 1j * frequency / 1e6) ** 3


def test_records_give_back_the_loop_gain():
    gain = two_pole(FREQUENCY)
    below = FREQUENCY < 1e9
    assert np.allclose(loop.tian(*_solve(gain))[below], gain[below], rtol=1e-3)


def _solve(gain):
    out = []
    for voltage, current in ((1, 0), (0, 1)):
        ips, vys = [], []
        for f, a in zip(FREQUENCY, gain):
            s = 2j * np.pi * f
            matrix = np.array([[100.0, a * 100.0, -1], [0, s * 1e-12, 1], [-1, 1, 0]], dtype=complex)
            _, vy, ip = np.linalg.solve(matrix, np.array([0, current, voltage], dtype=complex))
            ips.append(ip)
            vys.append(vy)
        out += [np.array(ips), np.array(vys)]
    return out


@pytest.mark.parametrize("gain,expected", [(3, 180 - 3 * np.degrees(np.arctan(np.sqrt(3 ** (2 / 3) - 1)))),
                                           (20, 180 - 3 * np.degrees(np.arctan(np.sqrt(20 ** (2 / 3) - 1))))])
def test_three_pole_margin_known_answer_positive_and_negative(gain, expected):
    found = olloop.margins(FREQUENCY, three_pole(FREQUENCY, gain))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(expected, abs=0.3)
    assert expected < 0 if gain == 20 else expected > 40


def test_a_lead_past_180_degrees_is_a_negative_margin():
    ratio = (FREQUENCY / 3e6) ** 2
    gain = 2 / (1 + ratio) * np.exp(1j * np.radians(160 * ratio / (1 + ratio) * 2))
    # at 3 MHz the magnitude is one and the phase +160 degrees, 20 degrees past -180
    margin, crossover = olloop.margins(FREQUENCY, gain)[0]
    assert margin == pytest.approx(-20, abs=0.5)
    assert crossover == pytest.approx(3e6, rel=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_crossovers_in_either_order(order):
    # magnitude crosses one twice: the worse margin is at whichever crossover has the larger phase lag
    magnitude = np.where(FREQUENCY < 1e6, 3.0, np.where(FREQUENCY < 1e7, 0.5, 0.0)) + \
        np.where((FREQUENCY > 2e7) & (FREQUENCY < 5e7), 2.5, 0.0) + 1e-3
    lags = (-60.0, -150.0) if order else (-150.0, -60.0)
    phase = np.where(FREQUENCY < 1.5e7, lags[0], lags[1])
    found = olloop.margins(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    assert sorted(round(margin) for margin, _ in found) == [30, 120]
    assert min(found)[0] == pytest.approx(30, abs=0.5)


def test_command_prints_each_state_in_order(tmp_path, monkeypatch, capsys):
    small = records(tmp_path, "small", two_pole(FREQUENCY))
    large = records(tmp_path, "large", three_pole(FREQUENCY, 20))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert olloop.main(small + large) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in lines] == ["pm_deg", "ugf_mhz", "dc_gain_db"] * 2
    assert float(lines[0][1]) == pytest.approx(52.5, abs=0.5)
    assert float(lines[1][1]) == pytest.approx(7.86, rel=0.03)
    assert float(lines[2][1]) == pytest.approx(40, abs=0.1)
    assert float(lines[3][1]) < -20


def test_command_fails_on_missing_garbled_or_unpaired_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    small = records(tmp_path, "small", two_pole(FREQUENCY))
    assert olloop.main(small[:1]) == 1
    assert olloop.main(small + ["large_v.txt", "large_i.txt"]) == 1
    text = (tmp_path / "small_i.txt").read_text().splitlines()
    (tmp_path / "small_i.txt").write_text("\n".join(text[:5] + [text[5].replace("e", "x", 1)] + text[6:]) + "\n")
    assert olloop.main(small) == 1
    # a failed state prints nothing for the other
    assert capsys.readouterr().out == ""
