import numpy as np
import pytest

from meas import detect

STEP = 0.1e-9
VDD = 1.2


def record(pulses, length=300e-9, enable=20e-9, base=0.02):
    """Enable rising at `enable`, the detect high over each (start, stop) in pulses."""
    time = np.arange(0, length, STEP)
    node = np.full_like(time, base)
    for start, stop in pulses:
        node[(time >= start) & (time < stop)] = VDD - 0.01
    return time, node, np.where(time >= enable, VDD, 0.0)


def test_counts_rises_after_the_start():
    time, node, _ = record([(5e-9, 8e-9), (50e-9, 60e-9), (100e-9, 101e-9), (200e-9, 230e-9)])
    count, peak = detect.firings(time, node, VDD, 30e-9)
    assert count == 3
    assert peak == pytest.approx(VDD - 0.01)


def test_detect_high_at_the_start_counts_once():
    time, node, _ = record([(25e-9, 40e-9), (100e-9, 110e-9)])
    assert detect.firings(time, node, VDD, 30e-9)[0] == 2
    # a rise just before the start is the same single firing
    assert detect.firings(time, node, VDD, 25.05e-9)[0] == 2


def test_half_supply_is_the_threshold():
    time, node, _ = record([])
    node[(time > 100e-9) & (time < 110e-9)] = 0.55
    node[(time > 150e-9) & (time < 160e-9)] = 0.65
    count, peak = detect.firings(time, node, VDD, 30e-9)
    assert count == 1
    assert peak == pytest.approx(0.65)


def test_quiet_detect_gives_zero_and_its_peak():
    time, node, _ = record([])
    node[time > 200e-9] = 0.31
    assert detect.firings(time, node, VDD, 30e-9) == (0, pytest.approx(0.31))


def test_start_after_the_record_fails():
    time, node, _ = record([])
    with pytest.raises(detect.wrdata.MeasureError):
        detect.firings(time, node, VDD, 400e-9)


def write(folder, name, time, node, enable):
    rows = "\n".join(f" {t:.6e} {v:.6e} {VDD:.6e} {e:.6e}" for t, v, e in zip(time, node, enable))
    (folder / name).write_text(f" time {detect.NODE} v(vdd) v(en)\n" + rows + "\n")


def test_command_counts_from_the_enable_edge_and_delay(tmp_path, monkeypatch, capsys):
    # a firing at 25 ns lies before en + 10 ns, the one at 40 ns after it
    write(tmp_path, "dark.txt", *record([(25e-9, 27e-9), (40e-9, 45e-9)]))
    write(tmp_path, "late.txt", *record([(25e-9, 27e-9)], enable=10e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detect.main(["dark.txt", "late.txt", "--delay", "10e-9"]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in lines] == ["detect_fires", "detect_peak_v"] * 2
    assert [float(value) for _, value in lines][::2] == [1, 1]


def test_falling_enable_has_no_start(tmp_path, monkeypatch):
    time, node, enable = record([(40e-9, 45e-9)])
    write(tmp_path, "dark.txt", time, node, np.full_like(time, VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detect.main(["dark.txt"]) == 1


def test_node_missing_from_the_loop_block_prints_no_figure(tmp_path, monkeypatch, capsys):
    time, node, enable = record([])
    write(tmp_path, "dark.txt", time, np.full_like(time, -1.0), enable)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detect.main(["dark.txt"]) == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no start detect" in captured.err


def test_command_fails_on_missing_and_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detect.main(["dark.txt"]) == 1
    (tmp_path / "dark.txt").write_text(f" time {detect.NODE} v(vdd) v(en)\n 0 0 1.2 0\n 1e-9 0 1.2\n 2e-9 0 1.2 1.2\n")
    assert detect.main(["dark.txt"]) == 1
    (tmp_path / "dark.txt").write_text(" time v(outp) v(vdd) v(en)\n 0 0 1.2 0\n 1e-9 0 1.2 1.2\n 2e-9 0 1.2 1.2\n")
    assert detect.main(["dark.txt"]) == 1
