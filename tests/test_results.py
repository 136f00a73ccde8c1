"""Short tests of the README's results generator (doc/results.py)."""
import os

import pytest

from project import load

results = load("doc/results.py")

TABLE = "| Row | Limit | Worst |\n|---|---|---|\n| trim | at most 1.5 | 0.02 |\n"


def test_splice_replaces_between_markers():
    readme = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    out = results.splice(readme, TABLE, "the run")
    assert "old" not in out and "| trim | at most 1.5 | 0.02 |" in out
    assert out.startswith("head\n") and out.endswith("tail\n") and "Run: the run" in out
    # splicing twice gives the same file
    assert results.splice(out, TABLE, "the run") == out


def test_splice_fails_without_markers_or_table():
    with pytest.raises(ValueError):
        results.splice("no markers\n", TABLE, "r")
    with pytest.raises(ValueError):
        results.splice(f"{results.BEGIN}\n{results.END}\n", "no table\n", "r")
