import numpy as np
import pytest

from meas import loop, olloop, wrdata

FREQUENCY = np.logspace(2, 10, 1600)
STATES = ["fast", "middle", "slow"]
MEANS = ["0", "10", "100"]


def probe_runs(gain):
    """Probe currents and v(y) of a unilateral loop: a gate on y (1 pF), the amplifier's output behind 10 mohm on x."""
    s = 2j * np.pi * FREQUENCY
    matrix = np.zeros((len(FREQUENCY), 3, 3), dtype=complex)
    matrix[:, 0, 0] = 100.0
    matrix[:, 0, 1] = gain * 100.0
    matrix[:, 0, 2] = -1
    matrix[:, 1, 1] = s * 1e-12
    matrix[:, 1, 2] = 1
    matrix[:, 2, 0] = -1
    matrix[:, 2, 1] = 1
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        drive = np.tile(np.array([0, current, voltage], dtype=complex), (len(FREQUENCY), 1))
        solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
        runs.append((solution[:, 2], solution[:, 1]))
    return runs


def write_case(folder, case, gain):
    for suffix, (current, voltage) in zip(("v", "i"), probe_runs(gain)):
        rows = [f" {f:.10e} 0 {i.real:.12e} {i.imag:.12e} {v.real:.12e} {v.imag:.12e}"
                for f, i, v in zip(FREQUENCY, current, voltage)]
        (folder / f"olloop_{case}_{suffix}.txt").write_text(
            " frequency frequency probe_current probe_current probe_voltage probe_voltage\n" + "\n".join(rows) + "\n")


def two_pole(gain=100, second=1e7):
    # gain 100, second pole at 100 x the first: 52.5 degrees at about 7.9 MHz
    return gain / ((1 + 1j * FREQUENCY / 1e5) * (1 + 1j * FREQUENCY / second))


def three_pole(gain):
    return gain / (1 + 1j * FREQUENCY / 1e6) ** 3


def write_all(folder, worst=None):
    # fast, middle and slow cross near 7.9, 2 and 0.5 MHz; the worst case gets a delay of 80 degrees there
    for state, gain in zip(STATES, (100, 20, 5)):
        for mean in MEANS:
            case = f"{state}_{mean}"
            response = two_pole(gain)
            if case == worst:
                crossover = olloop.margins(FREQUENCY, response)[0][1]
                response = response * np.exp(-2j * np.pi * FREQUENCY * (80 / 360) / crossover)
            write_case(folder, case, response)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_records_give_back_the_loop_gain():
    gain = two_pole()
    (current_1, voltage_1), (current_2, voltage_2) = probe_runs(gain)
    below = FREQUENCY < 1e9
    assert np.allclose(loop.tian(current_1, voltage_1, current_2, voltage_2)[below], gain[below], rtol=1e-3)


@pytest.mark.parametrize("gain,expected", [(3, 180 - 3 * np.degrees(np.arctan(np.sqrt(3 ** (2 / 3) - 1)))),
                                           (20, 180 - 3 * np.degrees(np.arctan(np.sqrt(20 ** (2 / 3) - 1))))])
def test_three_pole_margin_known_answer_positive_and_negative(gain, expected):
    found = olloop.margins(FREQUENCY, three_pole(gain))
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
    magnitude = np.where(FREQUENCY < 1e6, 3.0, np.where(FREQUENCY < 1e7, 0.5, 0.0)) + \
        np.where((FREQUENCY > 2e7) & (FREQUENCY < 5e7), 2.5, 0.0) + 1e-3
    lags = (-60.0, -150.0) if order else (-150.0, -60.0)
    phase = np.where(FREQUENCY < 1.5e7, lags[0], lags[1])
    found = olloop.margins(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    assert sorted(round(margin) for margin, _ in found) == [30, 120]
    assert min(found)[0] == pytest.approx(30, abs=0.5)


def test_case_known_answer(tmp_path):
    write_case(tmp_path, "fast_10", two_pole())
    result = olloop.measure(tmp_path, "fast_10")
    assert result["margin"] == pytest.approx(52.5, abs=0.5)
    assert result["crossover"] == pytest.approx(7.86e6, rel=0.03)
    assert result["dc_gain_db"] == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("worst", ["fast_0", "slow_100"])
def test_command_prints_every_case_and_the_worst_wherever_it_is(tmp_path, monkeypatch, capsys, worst):
    write_all(tmp_path, worst)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert olloop.main(STATES) == 0
    out = capsys.readouterr().out
    figures = printed(out)
    assert len([name for name in figures if name.startswith("pm_deg_")]) == 9
    assert float(figures["ugf_mhz_fast_10"]) == pytest.approx(7.86, rel=0.03)
    assert float(figures["pm_deg_fast_10"]) == pytest.approx(52.5, abs=0.5)
    margins = {name: float(value) for name, value in figures.items() if name.startswith("pm_deg_")}
    assert min(margins, key=margins.get) == f"pm_deg_{worst}"
    assert float(figures["pm_deg"]) == margins[f"pm_deg_{worst}"]
    assert float(figures["pm_deg"]) < 45
    assert f"worst case: {worst}" in out


def test_states_not_held_print_no_margin(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    # middle and slow alike at 10 uA: the held level did not reach the timer
    write_case(tmp_path, "slow_10", two_pole(20))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert olloop.main(STATES) == 1
    assert "pm_deg" not in printed(capsys.readouterr().out)


def test_states_in_reverse_order_fail(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert olloop.main(list(reversed(STATES))) == 1
    assert "pm_deg" not in printed(capsys.readouterr().out)


def test_missing_or_garbled_case_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_all(tmp_path)
    (tmp_path / "olloop_middle_100_i.txt").unlink()
    assert olloop.main(STATES) == 1
    figures = printed(capsys.readouterr().out)
    assert "pm_deg" not in figures
    assert "pm_deg_middle_100" not in figures and "pm_deg_fast_100" in figures

    write_all(tmp_path)
    text = (tmp_path / "olloop_slow_0_v.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "olloop_slow_0_v.txt").write_text("\n".join(text) + "\n")
    assert olloop.main(STATES) == 1
    assert "pm_deg" not in printed(capsys.readouterr().out)


def test_runs_on_different_frequencies_fail(tmp_path):
    write_case(tmp_path, "fast_0", two_pole())
    text = (tmp_path / "olloop_fast_0_i.txt").read_text().splitlines()
    (tmp_path / "olloop_fast_0_i.txt").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(wrdata.MeasureError):
        olloop.measure(tmp_path, "fast_0")
