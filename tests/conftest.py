# ----------------------------------------------------------------------
# conftest.py  Shared fixtures of the dais tests
# ----------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY_ROOT = Path(__file__).resolve().parent.parent
CASES           = REPOSITORY_ROOT / "tests" / "cases"


@pytest.fixture
def repository_root():
    return REPOSITORY_ROOT


@pytest.fixture
def pdk_root():
    # A missing kit fails the test, never skips it.
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        pytest.fail("PDK_ROOT is not set; export it as the Makefile and .ci/run do")
    root = Path(value)
    if not (root / "ihp-sg13g2" / "libs.tech").is_dir():
        pytest.fail(f"PDK_ROOT {root} holds no ihp-sg13g2 kit")
    return root


@pytest.fixture
def run_module():
    def run(module, *arguments, timeout=300):
        return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                              cwd=REPOSITORY_ROOT, text=True, timeout=timeout,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    return run
