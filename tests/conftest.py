import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))


@pytest.fixture
def run_folder(tmp_path):
    """A run folder holding one case under the name that a bench writes."""

    def place(case, name):
        shutil.copy(os.path.join(CASES, case), tmp_path / name)
        return str(tmp_path)

    return place
