# ============================================================================
# config.py    Dumps corners and cell settings of a signoff configuration
# ============================================================================
"""Prints the corners and the per-cell settings of a signoff configuration
as a Tcl dictionary, so that the Tcl characteriser reads exactly what the
sign-off run reads."""

import sys
import tomllib
from pathlib import Path

CORNER_KEYS = ("process", "hbt", "res", "cap", "vdd", "temp")
CELL_KEYS = ("ports", "legal", "levels", "bias", "fixture")


def load(path, root):
    """The configuration with its includes merged; corners merged by name."""
    text = (root / path).read_text()
    data = tomllib.loads(text)
    merged = {"corner": [], "cell": [], "library": {}}
    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        add(merged, load(include, root))
    add(merged, data)
    return merged


def add(merged, data):
    for corner in data.get("corner", []):
        known = [c for c in merged["corner"] if c["name"] == corner["name"]]
        if known:
            known[0].update(corner)
        else:
            merged["corner"].append(dict(corner))
    merged["cell"] += data.get("cell", [])
    merged["library"].update(data.get("library", {}))


def tcl(value):
    if isinstance(value, dict):
        return "{" + " ".join(f"{tcl(k)} {tcl(v)}" for k, v in value.items()) + "}"
    if isinstance(value, list):
        return "{" + " ".join(tcl(item) for item in value) + "}"
    text = str(value)
    if text and all(c.isalnum() or c in "._-+" for c in text):
        return text
    depth = 0
    for character in text:
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth < 0:
            break
    if depth != 0 or text.endswith("\\"):
        sys.exit(f"a value has unbalanced braces: {text!r}")
    return "{" + text + "}"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: config.py signoff/NAME.toml")
    root = Path.cwd()
    data = load(sys.argv[1], root)

    corners = {}
    for corner in data["corner"]:
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            sys.exit(f"corner {corner.get('name')}: no {', '.join(missing)}")
        corners[corner["name"]] = {key: corner[key] for key in CORNER_KEYS}
    if not corners:
        sys.exit("the configuration has no corner")

    cells = {}
    library = data["library"]
    for cell in data["cell"]:
        settings = {key: library[key] for key in CELL_KEYS if key in library}
        settings.update({key: cell[key] for key in CELL_KEYS if key in cell})
        cells[cell["name"]] = settings

    print(tcl({"corners": corners, "cells": cells}))


if __name__ == "__main__":
    main()
