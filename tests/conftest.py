# ==============================================================================
# conftest.py  Shared fixtures of the layout tests
# ==============================================================================

import os
import subprocess

import pytest


@pytest.fixture(scope="session")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set; it must name a Python with the klayout module")
    done = subprocess.run([exe, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{exe} cannot import klayout: {done.stderr.strip()}")
    return exe
