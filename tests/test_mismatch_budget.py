"""The rows of scripts/mismatch_budget.py: which groups draw mismatch in 'all', one group, and 'all but A+B'."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "mismatch_budget.py"
_spec = importlib.util.spec_from_file_location("mismatch_budget", SCRIPT)
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

PRESENT = ["EF1 quads", "EF1 tail and switch", "preamp tails", "rest"]


def test_all_one_group_and_all_but():
    assert mb.kept("all", PRESENT) == set(PRESENT)
    assert mb.kept("preamp tails", PRESENT) == {"preamp tails"}
    assert mb.kept("all but EF1 tail and switch", PRESENT) == {"EF1 quads", "preamp tails", "rest"}
    assert mb.kept("all but preamp tails+EF1 quads", PRESENT) == {"EF1 tail and switch", "rest"}


def test_unknown_groups_fail():
    with pytest.raises(ValueError, match="EF2"):
        mb.kept("EF2 quads", PRESENT)
    with pytest.raises(ValueError, match="EF1 tail"):
        mb.kept("all but EF1 tail", PRESENT)      # a name must be whole
    with pytest.raises(ValueError):
        mb.kept("all but ", PRESENT)


def test_groups_cover_every_device_of_the_cells():
    found = mb.devices(SCRIPT.parents[1] / "cells")
    tails = [name for file, name, group in found if group == "EF1 tail and switch"]
    assert sorted(tails) == ["XMSW", "XMT", "XMT2"]
    assert {group for *_, group in found} <= {g for g, *_ in mb.GROUPS} | {"rest"}
