"""Run by tests/test_setup.py only (not collected: not test_*.py): one test that skips, which
tests/conftest.py must turn into a failed run because no UNMET.md row names this file."""
import pytest


def test_skips() -> None:
    pytest.skip("a reason that is not in UNMET.md")
