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


def test_offset_loop_has_its_own_share(tmp_path):
    loop = "n.xdut.xopen.xocl.xvtoip.nsg13_lv_nmos"
    path = listing(tmp_path, [
        "onoise_total = 5.0e-03",
        f"onoise_total_{loop} = 3.0e-03",
        f"onoise_total_{POST} = 4.0e-03",
    ])
    result, _, _ = noise.shares(*noise.read(path))
    assert result["offset_loop"] == pytest.approx(36)
    assert result["other"] == 0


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


CASES = Path(__file__).resolve().parent / "cases"
FLAT = "n.xdut.xopen.xcore.{}.nsg13_lv_nmos"


def test_flat_core_grouped_by_nets():
    core = noise.core_groups(CASES / "core_flat.spice")
    assert core == {"x0": "tia_main", "x1": "tia_main", "x2": "tia_replica", "x3": "dummy",
                    "x4": "postamp", "x5": "other", "cw0": "postamp"}


def test_flat_core_shares(tmp_path):
    # the pair's gate sits on vt, yet its drain makes it the post-amplifier's
    core = noise.core_groups(CASES / "core_flat.spice")
    path = listing(tmp_path, [
        "onoise_total = 5.0e-03",
        f"onoise_total_{FLAT.format('x0')} = 4.0e-03",
        f"onoise_total_{FLAT.format('x4')} = 3.0e-03",
    ])
    result, largest, _ = noise.shares(*noise.read(path), core=core)
    assert result["tia_main"] == pytest.approx(64)
    assert result["postamp"] == pytest.approx(36)
    assert largest == FLAT.format("x0")


def test_flat_core_device_not_in_netlist_fails(tmp_path):
    core = noise.core_groups(CASES / "core_flat.spice")
    path = listing(tmp_path, ["onoise_total = 4.0e-03", f"onoise_total_{FLAT.format('x9')} = 4.0e-03"])
    with pytest.raises(MeasureError):
        noise.shares(*noise.read(path), core=core)


def test_flat_core_netlist_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.core_groups(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt core a b\nX0 rppd\n.ends\n")
    with pytest.raises(MeasureError):
        noise.core_groups(garbled)
    other = tmp_path / "other.spice"
    other.write_text(".subckt bias a b\nX0 a b rppd\n.ends\n")
    with pytest.raises(MeasureError):
        noise.core_groups(other)


def labelled(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("order", [0, 1])
def test_listings_of_each_mean_print_under_their_labels(tmp_path, monkeypatch, capsys, order):
    listing(tmp_path, ["onoise_total = 5.0e-03", f"onoise_total_{MAIN} = 3.0e-03",
                       f"onoise_total_{POST} = 4.0e-03"], "shares_0.txt")
    listing(tmp_path, ["onoise_total = 5.0e-03", f"onoise_total_{MAIN} = 4.0e-03",
                       f"onoise_total_{POST} = 3.0e-03"], "shares_10.txt")
    names, labels = ["shares_0.txt", "shares_10.txt"], ["0", "10"]
    if order:
        names, labels = names[::-1], labels[::-1]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(names + ["--labels", ",".join(labels)]) == 0
    out = capsys.readouterr().out
    figures = labelled(out)
    assert float(figures["share_tia_main_pct_0"]) == pytest.approx(36, rel=1e-3)
    assert float(figures["share_postamp_pct_0"]) == pytest.approx(64, rel=1e-3)
    assert float(figures["share_tia_main_pct_10"]) == pytest.approx(64, rel=1e-3)
    assert float(figures["share_postamp_pct_10"]) == pytest.approx(36, rel=1e-3)
    assert "share_tia_main_pct" not in figures
    assert f"largest device (0): {POST}" in out and f"largest device (10): {MAIN}" in out


def test_one_listing_keeps_plain_names(tmp_path, monkeypatch, capsys):
    listing(tmp_path, ["onoise_total = 5.0e-03", f"onoise_total_{MAIN} = 3.0e-03",
                       f"onoise_total_{POST} = 4.0e-03"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["noise.txt"]) == 0
    assert float(labelled(capsys.readouterr().out)["share_postamp_pct"]) == pytest.approx(64, rel=1e-3)


def test_labels_that_do_not_match_or_a_missing_listing_fail(tmp_path, monkeypatch, capsys):
    listing(tmp_path, ["onoise_total = 5.0e-03", f"onoise_total_{MAIN} = 5.0e-03"], "shares_0.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["shares_0.txt", "--labels", "0,10"]) == 1
    assert noise.main(["shares_0.txt", "shares_10.txt", "--labels", "0,10"]) == 1
    assert noise.main(["shares_0.txt", "shares_10.txt"]) == 1
    assert capsys.readouterr().out == ""
