"""Paths that make writes, for tests that need them"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def require(paths):
    """Return the paths, failing the test when one has not been built"""
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run make first")
    return paths


def extracted(*cells):
    """Netlists that make extracts from the cells' layouts"""
    return require([ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells])
