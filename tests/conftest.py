# ------------------------------------------------------------------------
# conftest.py  shared fixtures of the sg13dp tests
# ------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))


@pytest.fixture(scope="session")
def xor2_gds(tmp_path_factory):
    from sg13dp.layout import write_cell
    path = tmp_path_factory.mktemp("gds") / "sg13dp_xor2_1.gds"
    write_cell("sg13dp_xor2_1", str(path))
    return str(path)
