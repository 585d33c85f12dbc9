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

    merged = {"spec": [], "bench": [], "corner": []}
    if "include" in data:
        # includes are relative to the project's root, where every make target runs
        included = load(data["include"], seen)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def row(config, name):
    found = [entry for entry in config["spec"] if entry.get("name") == name]
    if len(found) != 1:
        raise ConfigError(f"{len(found)} rows named {name}")
    return found[0]
