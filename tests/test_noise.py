import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import pytest

from meas import noise
from meas.wrdata import MeasureError


def listing(tmp_path, lines, name="noise.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


MAIN = "n.xdut.xopen.xcore.xmain.xrf.nr1"
POST = "n.xdut.xopen.xcore.xpost.xmp1.nsg13_lv_nmos"


def test_known_answer_three_four_five(tmp_path):
    # 3 and 4 add to 5 in power: shares of 36 and 64 percent, sources not counted again
    path = listing(tmp_path, [
        "onoise_total = 5.0e-03",
        f"onoise_total_{MAIN} = 3.0e-03",
        f"onoise_total_{MAIN}_body thermal noise = 2.9e-03",
        f"onoise_total_{POST} = 4.0e-03",
        f"onoise_total_{POST}_idid = 3.9e-03",
        "in_ua = 0.6",
    ])
    result, largest, largest_pct = noise.shares(*noise.read(path))
    assert result["tia_main"] == pytest.approx(36)
    assert result["postamp"] == pytest.approx(64)
    assert result["tia_replica"] == 0
    assert largest == POST
    assert largest_pct == pytest.approx(64)


def test_largest_in_either_order(tmp_path):
    path = listing(tmp_path, [
        "onoise_total = 5.0e-03",
        f"onoise_total_{POST} = 3.0e-03",
        f"onoise_total_{MAIN} = 4.0e-03",
    ])
    result, largest, _ = noise.shares(*noise.read(path))
    assert largest == MAIN
    assert result["tia_main"] == pytest.approx(64)


def test_parts_that_miss_the_total_fail(tmp_path):
    path = listing(tmp_path, [
        "onoise_total = 1.0e-02",
        f"onoise_total_{MAIN} = 3.0e-03",
        f"onoise_total_{POST} = 4.0e-03",
    ])
    with pytest.raises(MeasureError):
        noise.shares(*noise.read(path))


def test_garbled_value_fails(tmp_path):
    path = listing(tmp_path, ["onoise_total = 5.0e-03", f"onoise_total_{MAIN} = 3.0e-0x3"])
    with pytest.raises(MeasureError):
        noise.read(path)


def test_missing_total_fails(tmp_path):
    path = listing(tmp_path, [f"onoise_total_{MAIN} = 3.0e-03"])
    with pytest.raises(MeasureError):
        noise.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read(tmp_path / "absent.txt")
    assert noise.main([str(tmp_path / "absent.txt")]) == 1
