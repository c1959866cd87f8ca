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
        # the stage deck says beside its record whether the encoder ran
        if name == "stage.dat":
            (tmp_path / "encoder.txt").write_text("encoder 1\n")
        return str(tmp_path)

    return place


@pytest.fixture
def edited_case(run_folder):
    """A run folder holding a case whose lines have passed through edit."""

    def place(case, name, edit):
        folder = run_folder(case, name)
        path = os.path.join(folder, name)
        with open(path) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join(edit(lines)) + "\n")
        return folder

    return place
