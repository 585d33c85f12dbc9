import numpy as np
import pytest

from meas import settle, wrdata

STEP = 1e-9


def record(ramp=100e-9, vdd=1.2, bias_tau=50e-9, level_tau=50e-9, length=3e-6, delay=0.0):
    time = np.arange(0, length, STEP)
    supply = np.clip(time / ramp, 0, 1) * vdd
    after = np.clip(time - ramp - delay, 0, None)
    vbp = vdd - 0.45 * (1 - np.exp(-after / bias_tau))
    common = 0.8 - 0.4 * np.exp(-after / level_tau)
    differential = 0.02 * np.exp(-after / level_tau)
    return time, supply, vbp, common + differential / 2, common - differential / 2


def test_known_answer_from_supply_minimum():
    # bias within 1 % after tau ln 100 = 230 ns; level within 10 mV after tau ln 40 = 184 ns;
    # the supply reaches 1.08 V at 90 ns of a 100 ns ramp to 1.2 V
    result = settle.start_time(*record(), vmin=1.08, final_span=200e-9)
    assert result["t_ns"] == pytest.approx(10 + 230, abs=3)
    assert result["supply_ns"] == pytest.approx(90, abs=1)
    assert result["after_ramp_ns"] == pytest.approx(1 + 230, abs=3)


@pytest.mark.parametrize("bias_tau,level_tau,expected", [(50e-9, 150e-9, 10 + 150 * np.log(40)),
                                                         (150e-9, 50e-9, 10 + 150 * np.log(100))])
def test_latest_signal_sets_the_time(bias_tau, level_tau, expected):
    result = settle.start_time(*record(bias_tau=bias_tau, level_tau=level_tau), vmin=1.08, final_span=200e-9)
    assert result["t_ns"] == pytest.approx(expected, abs=3)


def test_supply_that_never_reaches_minimum_fails():
    time, supply, vbp, outp, outn = record(vdd=1.0)
    with pytest.raises(wrdata.MeasureError):
        settle.start_time(time, supply, vbp, outp, outn, vmin=1.08, final_span=200e-9)


def test_missing_bias_fails():
    time, supply, vbp, outp, outn = record()
    with pytest.raises(wrdata.MeasureError):
        settle.start_time(time, supply, supply, outp, outn, vmin=1.08, final_span=200e-9)


def test_command_fails_on_missing_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["startup_fast.txt"]) == 1


def test_command_names_each_ramp(tmp_path, monkeypatch, capsys):
    # a slower bias in the second record must show up under its own name only
    for name, bias_tau in [("startup_fast.txt", 50e-9), ("startup_slow.txt", 150e-9)]:
        time, supply, vbp, outp, outn = record(bias_tau=bias_tau)
        rows = np.column_stack([time, supply, vbp, outp, outn])
        header = " time v(vdd) v(xdut.xopen.vbp) v(outp) v(outn)\n"
        (tmp_path / name).write_text(header + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["startup_fast.txt", "startup_slow.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["startup_fast_ns"]) == pytest.approx(10 + 230, abs=3)
    assert float(printed["startup_slow_ns"]) == pytest.approx(10 + 150 * np.log(100), abs=3)


def test_slow_ramp_counts_the_rest_of_the_ramp():
    # a 10 us ramp to 1.32 V passes 1.08 V at 8.18 us; a common mode of 2/3 of the supply
    # comes within 10 mV of final once the supply is within 15 mV, at 9.886 us
    time = np.arange(0, 14e-6, 2e-9)
    supply = np.clip(time / 10e-6, 0, 1) * 1.32
    vbp = supply - 0.45 * np.clip(supply / 1.0, 0, 1)
    common = 2 / 3 * supply
    result = settle.start_time(time, supply, vbp, common, common, vmin=1.08, final_span=200e-9)
    assert result["supply_ns"] == pytest.approx(8182, abs=3)
    assert result["t_ns"] == pytest.approx(9886 - 8182, abs=5)
    assert result["after_ramp_ns"] == 0


def test_record_apart_prints_no_row_figure(tmp_path, monkeypatch, capsys):
    for name, bias_tau in [("startup_fast.txt", 50e-9), ("startup_10us.txt", 150e-9)]:
        time, supply, vbp, outp, outn = record(bias_tau=bias_tau)
        rows = np.column_stack([time, supply, vbp, outp, outn])
        header = " time v(vdd) v(xdut.xopen.vbp) v(outp) v(outn)\n"
        (tmp_path / name).write_text(header + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["startup_fast.txt", "--apart", "startup_10us.txt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["t_ns", "startup_fast_ns", "startup_fast_after_ramp_ns",
                                                        "startup_10us_ns", "startup_10us_after_ramp_ns"]
    printed = dict(line.split(" = ") for line in lines)
    assert float(printed["t_ns"]) == pytest.approx(10 + 230, abs=3)
    assert float(printed["startup_10us_ns"]) == pytest.approx(10 + 150 * np.log(100), abs=3)


def test_command_fails_on_missing_record_apart(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--apart", "startup_10us.txt"]) == 1


def test_command_needs_a_record():
    with pytest.raises(SystemExit):
        settle.main([])
