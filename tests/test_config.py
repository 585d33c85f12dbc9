import pytest

from docgen import config


def test_include_adds_rows_in_order(tmp_path):
    (tmp_path / "base.toml").write_text('[[spec]]\nname = "a"\nmax = 1\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "base.toml"}"\n\n[[spec]]\nname = "b"\nmin = 2\n')
    loaded = config.load(tmp_path / "top.toml")
    assert [row["name"] for row in loaded["spec"]] == ["a", "b"]
    assert config.row(loaded, "b")["min"] == 2


def test_missing_garbled_or_repeated_fails(tmp_path):
    with pytest.raises(config.ConfigError):
        config.load(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(config.ConfigError):
        config.load(tmp_path / "bad.toml")
    (tmp_path / "twice.toml").write_text('[[spec]]\nname = "a"\n\n[[spec]]\nname = "a"\n')
    with pytest.raises(config.ConfigError):
        config.row(config.load(tmp_path / "twice.toml"), "a")
    with pytest.raises(config.ConfigError):
        config.row(config.load(tmp_path / "twice.toml"), "c")


def test_drawn_cells_from_the_included_library(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[library]\ncells = ["core", "bias"]\nschematic = "cells/{cell}.spice"\n\n'
                    '[[cell]]\nname = "core"\nlayout = "build/layout/core.gds"\n')
    sweep = tmp_path / "sweep.toml"
    sweep.write_text(f'include = "{base}"\n')
    loaded = config.load(sweep)
    assert config.drawn(loaded) == ["core"]
    assert "extraction of the drawn core" in config.netlist_words(loaded)


def test_no_layout_means_schematic(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[library]\ncells = ["core", "bias"]\nschematic = "cells/{cell}.spice"\n')
    assert config.drawn(config.load(base)) == []
    assert config.netlist_words(config.load(base)).startswith("the schematic")
