# Extracted bank in the whole-circuit configuration

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def bank_is_drawn_leaf(config):
    """True when comparator_bank is a listed cell with a layout of its own."""
    cells = config.get("library", {}).get("cells", [])
    layouts = [cell.get("layout") for cell in config.get("cell", []) if cell.get("name") == "comparator_bank"]
    return "comparator_bank" in cells and any(layouts)


def test_whole_circuit_simulates_the_drawn_bank():
    assert bank_is_drawn_leaf(load("signoff/ortdss.toml"))


def test_bank_without_layout_is_refused():
    assert not bank_is_drawn_leaf({"library": {"cells": ["comparator_bank"]}})
    assert not bank_is_drawn_leaf({"library": {"cells": ["ladder"]}, "cell": [{"name": "comparator_bank", "layout": "x.gds"}]})
    assert not bank_is_drawn_leaf({"library": {"cells": ["comparator_bank"]}, "cell": [{"name": "comparator_bank", "layout": ""}]})
