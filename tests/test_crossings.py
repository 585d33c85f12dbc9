import pytest

from docgen import crossings
from meas import wrdata

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "transimpedance"
figure = "ac.tz_dbohm"
min = 60
unit = "dBohm"

[[spec]]
name = "output_cm"
figure = "ac.vcm_v"
min = 0.7
max = 0.9
unit = "V"

[[spec]]
name = "output_cm_mismatch"
figure = "ac.vcm_v"
min = 0.7
max = 0.9
samples = 30

[[spec]]
name = "model_agreement"
figure = "model.bw_err_pct"
max = 10
"""

CROSSINGS = """
include = "{base}"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""


def files(tmp_path, lines):
    base = tmp_path / "base.toml"
    base.write_text(CONFIG)
    sweep = tmp_path / "crossings.toml"
    sweep.write_text(CROSSINGS.format(base=base))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(values), str(sweep)


@pytest.mark.parametrize("values,expected", [([61.0, 60.2], 60.2), ([60.2, 61.0], 60.2)])
def test_worst_of_a_lower_bound_either_order(values, expected):
    assert crossings.worst(values, 60, None) == expected


@pytest.mark.parametrize("values,expected", [([0.72, 0.89], 0.89), ([0.89, 0.72], 0.89), ([0.69, 0.88], 0.69)])
def test_worst_of_a_window_either_order(values, expected):
    assert crossings.worst(values, 0.7, 0.9) == expected


def test_known_answer_table(tmp_path, capsys):
    values, sweep = files(tmp_path, ["transimpedance,ss_bcs,59.5,dBohm,schematic",
                                     "transimpedance,ff_wcs,63.1,dBohm,schematic",
                                     "output_cm,ss_bcs,0.725,V,schematic",
                                     "output_cm,ff_wcs,0.905,V,schematic"])
    assert crossings.main([values, "--config", sweep]) == 0
    text = capsys.readouterr().out
    assert "| transimpedance | at least 60 dBohm | 59.5, missed | 63.1, met |" in text
    assert "| output_cm | 0.7 to 0.9 V | 0.725, met | 0.905, missed |" in text
    assert "- transimpedance at ss_bcs: 59.5 dBohm" in text
    assert "- output_cm at ff_wcs: 0.905 V" in text
    assert "output_cm_mismatch" not in text.split("| Row |")[1]
    assert "without a testbench yet (model_agreement) are left out" in text
    assert "| ss_bcs | ss | 1.08 V | 85 C | bcs/bcs/bcs |" in text


def test_row_without_figure_is_missed(tmp_path, capsys):
    values, sweep = files(tmp_path, ["transimpedance,ss_bcs,61,dBohm,schematic",
                                     "transimpedance,ff_wcs,62,dBohm,schematic",
                                     "output_cm,ss_bcs,0.8,V,schematic"])
    assert crossings.main([values, "--config", sweep]) == 0
    text = capsys.readouterr().out
    assert "| output_cm | 0.7 to 0.9 V | 0.8, met | no figure |" in text
    assert "- output_cm at ff_wcs: no figure" in text


@pytest.mark.parametrize("line", ["transimpedance,ss_bcs,high,dBohm,schematic",
                                  "transimpedance,ss_bcs,61,dBohm",
                                  "transimpedance,,61,dBohm,schematic"])
def test_garbled_values_fail(tmp_path, line):
    values, sweep = files(tmp_path, [line])
    assert crossings.main([values, "--config", sweep]) == 1


def test_missing_values_or_header_fail(tmp_path):
    values, sweep = files(tmp_path, [])
    assert crossings.main([str(tmp_path / "none.csv"), "--config", sweep]) == 1
    (tmp_path / "values.csv").write_text("row,value\n")
    with pytest.raises(wrdata.MeasureError):
        crossings.read_values(values)
