"""Rows, benches and corners of a signoff configuration, with its includes."""

import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


def load(path, seen=None):
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        raise ConfigError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None

    merged = {"spec": [], "bench": [], "corner": [], "cell": []}
    if "include" in data:
        # includes are relative to the project's root, where every make target runs
        included = load(data["include"], seen)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    merged["library"] = {**(included.get("library", {}) if "include" in data else {}), **data.get("library", {})}
    return merged


def drawn(config):
    """Cells simulated from their layout's extraction."""
    library = config.get("library", {})
    names = []
    for name in library.get("cells", []):
        entry = next((cell for cell in config.get("cell", []) if cell.get("name") == name), {})
        if entry.get("layout", library.get("layout")):
            names.append(name)
    return names


def netlist_words(config):
    cells = drawn(config)
    if not cells:
        return "the schematic netlists with estimated wire loads"
    return (f"the extraction of the drawn {' and '.join(cells)}, with the other blocks, the coils and the top "
            "level as schematics with estimated wire loads")


def row(config, name):
    found = [entry for entry in config["spec"] if entry.get("name") == name]
    if len(found) != 1:
        raise ConfigError(f"{len(found)} rows named {name}")
    return found[0]
