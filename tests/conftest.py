import os
import sys
from pathlib import Path

import pytest

# the layout generator, the benches and the studies, each imported by its module name
sys.path[:0] = [str(Path(__file__).resolve().parents[1] / name) for name in ("", "benches", "study")]


@pytest.fixture(scope="session")
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit can't be found")
    return Path(root) / "ihp-sg13g2"
