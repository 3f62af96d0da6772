"""Shared fixtures: the project root, and a marker for the one small transistor deck."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def root() -> Path:
    return ROOT
