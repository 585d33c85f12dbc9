from pathlib import Path

import pytest

from docgen import crossings, datasheet
from meas import wrdata

CASES = Path(__file__).parent / "cases"

BANDWIDTH = {"name": "bandwidth", "figure": "ac.bw_ghz", "min": 3.0, "unit": "GHz"}
LOOP = {"name": "tia_stability", "figure": "loop.pm_deg", "min": 45, "unit": "deg"}
IDLE = {"name": "powered_down_current", "figure": "supply.ipd_ua", "max": 20, "unit": "uA"}
EYE = {"name": "eye_stretch", "figure": "model.eye_pct", "min": 70, "unit": "%", "stretch": True}


def values():
    return crossings.read_values(CASES / "datasheet_values.csv")


@pytest.mark.parametrize("order", [list(range(9)), list(range(8, -1, -1)), [4, 0, 8, 2, 6, 1, 7, 3, 5]])
def test_least_typical_greatest_in_any_order(order):
    entries = values()
    entries = [entries[index] for index in order]
    assert datasheet.summary(BANDWIDTH, entries) == (3.29568, 3.80161, 4.13117, True)
    # with two values at tt, typical is the one nearer the limit
    assert datasheet.summary(LOOP, entries) == (72.0928, 73.5353, 73.6812, True)
    assert datasheet.summary(IDLE, entries) == (2.39762, 2.42582, 3.23509, True)


def test_missed_limit():
    assert datasheet.summary({**BANDWIDTH, "min": 3.5}, values())[3] is False


def test_known_answer_line():
    line = datasheet.spec_line(BANDWIDTH, values(), "extracted core")
    assert line == "| bandwidth | at least 3 | 3.3 | 3.8 | 4.13 | GHz | extracted core | met |"
    window = {"name": "output_cm_mismatch", "figure": "psrr.vcm_v", "min": 0.7, "max": 0.9, "unit": "V",
              "samples": 30}
    entries = [{"row": "output_cm_mismatch", "corner": "tt", "value": 0.79, "unit": "V", "netlist": "schematic"}]
    assert datasheet.spec_line(window, entries, "extracted core") == \
        "| output_cm_mismatch, 30 samples | 0.7 to 0.9 | 0.79 | 0.79 | 0.79 | V | extracted core | met |"
    assert datasheet.spec_line(IDLE, values(), "extracted core", condition="settled") == \
        "| powered_down_current, settled | at most 20 | 2.4 | 2.43 | 3.24 | uA | extracted core | met |"


def test_row_absent_from_the_run_is_not_measured():
    line = datasheet.spec_line(EYE, values(), "model", "there is no [[bench]] named model yet")
    assert line == ("| eye_stretch (stretch) | at least 70 | not measured | not measured | not measured | % | model "
                    "| not measured: there is no [[bench]] named model yet |")


def test_unit_that_disagrees_fails():
    with pytest.raises(wrdata.MeasureError):
        datasheet.summary({**BANDWIDTH, "unit": "MHz"}, values())


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(wrdata.MeasureError):
        crossings.read_values(tmp_path / "values.csv")
    with pytest.raises(wrdata.MeasureError):
        crossings.read_values(CASES / "datasheet_garbled.csv")
    assert datasheet.main([str(tmp_path), "--core", str(tmp_path), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_printed_values():
    assert datasheet.printed(CASES / "datasheet_run.log", ["offset_mv", "in_ua_pk"]) == \
        {"offset_mv": -2.106, "in_ua_pk": 0.0480942}
    with pytest.raises(wrdata.MeasureError):
        datasheet.printed(CASES / "datasheet_run.log", ["offset_ua"])
    with pytest.raises(wrdata.MeasureError):
        datasheet.printed(CASES / "datasheet_run.log", ["ipo_ua"])


def test_model_curve_absent_or_lost(tmp_path):
    assert datasheet.curves(tmp_path, "model", "model_ac.txt", ["tt"]) == (None, "model run not found")
    run = tmp_path / "noise" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("print all > noise_shares.txt\n")
    found, reason = datasheet.curves(tmp_path, "noise", "noise_density.txt", ["tt"])
    assert found is None and "does not write noise_density.txt" in reason
    (run / "run.sp").write_text("wrdata noise_density.txt in_density\n")
    with pytest.raises(wrdata.MeasureError):
        datasheet.curves(tmp_path, "noise", "noise_density.txt", ["tt"])


def test_component_sizes():
    rows = datasheet.component_groups(Path(__file__).parent.parent / "cells", datasheet.DEVICES[:1])
    label, cell, names, model, parameters = rows[0]
    assert (cell, model, names) == ("tia", "sg13_lv_nmos", ["xm1a", "xm1b"])
    assert parameters == pytest.approx({"w": 48e-6, "l": 0.15e-6, "ng": 24})
    assert datasheet.spice_number("6n") == pytest.approx(6e-9)
    assert datasheet.spice_number("10meg") == pytest.approx(1e7)
    with pytest.raises(wrdata.MeasureError):
        datasheet.spice_number("4x")



def test_run_named_by_commit_and_verdict(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"}')
    label = datasheet.run_label(tmp_path, "CI run at commit 3aeff0f")
    assert label == "CI run at commit 3aeff0f, verdict OPEN"
    assert datasheet.footer_label(tmp_path, "CI run at commit 3aeff0f") == "CI run at commit 3aeff0f (OPEN)"
    for name in (None, "", "CI run", "CI run at commit 3aeff0f in /tmp/ciwork/build"):
        with pytest.raises(wrdata.MeasureError):
            datasheet.run_label(tmp_path, name)
    (tmp_path / "report.json").write_text('{"name": "durmast_tia"}')
    with pytest.raises(wrdata.MeasureError):
        datasheet.run_label(tmp_path, "CI run at commit 3aeff0f")


def test_machine_paths():
    assert datasheet.machine_paths("from the run in `/tmp/ciwork/main/build/signoff/durmast_tia`, OPEN") == \
        ["/tmp/ciwork/main/build/signoff/durmast_tia"]
    assert datasheet.machine_paths("(/work/main/doc) and /opt/pdk") == ["/work/main/doc", "/opt/pdk"]
    assert datasheet.machine_paths("1/(2 pi R C), 260 ohm/sq, `doc/eye_tt.png`, .ci/run at commit 3aeff0f") == []


def test_committed_datasheet_names_no_machine_path():
    text = (Path(__file__).parent.parent / "doc" / "datasheet.md").read_text()
    assert datasheet.machine_paths(text) == []
