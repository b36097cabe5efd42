# ------------------------------------------------------------------------
# conftest.py  shared fixtures of the sg13dp tests
# ------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))


@pytest.fixture(scope="session")
def xor2_gds(tmp_path_factory):
    import rowcells
    return rowcells.write_gds(tmp_path_factory, "sg13dp_xor2_1")


def run_signoff(*args):
    """signoff on the project's root, its output captured."""
    return subprocess.run(["signoff", *args], cwd=ROOT, capture_output=True, text=True, timeout=600)

