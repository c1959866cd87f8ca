import importlib.util
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

RULE_NAMES = [rule[0] for rule in rules.WIDE_RULES]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)
        self.box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2, cell)

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def latchup_pair(drawing):
    # N+ strip whose far corners sit 5 um from a tie strip
    drawing.tie(-200, -100, -199, -90)
    drawing.nplus(-198, -99, -194, -97)


def test_clean_layout_passes(tmp_path):
    drawing = Drawing()

    # worst N+ point 15 um from the tie, with a p+ decoy in NWell nearby
    drawing.tie(-1, -10, 0, 10)
    drawing.nplus(13, -1, 15, 1)
    drawing.box(NWELL, 16, -3, 22, 3)
    drawing.box(ACTIV, 17, -1, 18, 1)
    drawing.box(PSD, 16.8, -1.2, 18.2, 1.2)

    # N+ in NWell far away is an ntap, not judged
    drawing.box(NWELL, 100, 100, 110, 110)
    drawing.nplus(102, 102, 108, 108)

    # wide lines with spaces just above each rule
    drawing.box(METAL1, 0, 0, 0.5, 2)
    drawing.box(METAL1, 0.73, 0, 0.93, 2)
    drawing.box(METAL3, 0, 0, 0.5, 2)
    drawing.box(METAL3, 0.75, 0, 0.95, 2)
    drawing.box(METAL2, 0, 0, 12, 12)
    drawing.box(METAL2, 12.7, 0, 13.2, 12)
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 12, 0, 14, 60)

    figures = rules.measure(drawing.write(tmp_path / "clean.gds"))
    assert figures["lub_distance_um"] == pytest.approx(15.0, abs=0.02)
    assert all(figures[f"{name}_errors"] == 0 for name in RULE_NAMES)
    assert figures["wide_space_errors"] == 0
    assert figures["wide_space_min_um"] == pytest.approx(0.23, abs=0.001)


def test_far_nplus_breaks_lub(tmp_path):
    drawing = Drawing()
    tap = drawing.layout.create_cell("tap")
    drawing.tie(-1, -10, 0, 10, cell=tap)
    drawing.top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(-30, 0))))
    drawing.tie(-31, -60, -30, -40)
    drawing.nplus(-7, -1, -5, 1)

    figures = rules.measure(drawing.write(tmp_path / "far.gds"))
    assert figures["lub_distance_um"] == pytest.approx(25.0, abs=0.02)
    assert figures["lub_distance_um"] > 20


def test_worst_point_deep_inside_nplus(tmp_path):
    # no vertex or edge of the N+ square is further than 7 um from the tie ring,
    # but its centre is 22 um away
    drawing = Drawing()
    drawing.tie(-23, -23, 23, -22)
    drawing.tie(-23, 22, 23, 23)
    drawing.tie(-23, -22, -22, 22)
    drawing.tie(22, -22, 23, 22)
    drawing.nplus(-15, -15, 15, 15)

    figures = rules.measure(drawing.write(tmp_path / "ring.gds"))
    assert figures["lub_distance_um"] == pytest.approx(22.0, abs=0.02)


def test_marker_layers(tmp_path):
    drawing = Drawing()
    drawing.tie(-1, -10, 0, 10)
    drawing.nplus(13, -1, 15, 1)

    # a p+ decoy under PWell:block is no tie, and active under nSD:block is no N+
    drawing.box((46, 21), 16, -3, 22, 3)
    drawing.box(ACTIV, 17, -1, 18, 1)
    drawing.box(PSD, 16.8, -1.2, 18.2, 1.2)
    drawing.box(ACTIV, 200, 0, 202, 2)
    drawing.box((7, 21), 199, -1, 203, 3)

    # an inductor turn is not a wide TopMetal2 line
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 10, 0, 12, 60)
    drawing.box((27, 0), -1, -1, 7, 61)

    figures = rules.measure(drawing.write(tmp_path / "markers.gds"))
    assert figures["lub_distance_um"] == pytest.approx(15.0, abs=0.02)
    assert figures["tm2_br_errors"] == 0


def violations(drawing, run_m1, run_m3, run_m2, run_tm2):
    latchup_pair(drawing)
    drawing.box(METAL1, 0, 0, 0.5, 2)
    drawing.box(METAL1, 0.7, 0, 0.9, run_m1)
    drawing.box(METAL3, 0, 0, 0.5, 2)
    drawing.box(METAL3, 0.73, 0, 0.93, run_m3)
    drawing.box(METAL2, 0, 0, 12, 12)
    drawing.box(METAL2, 12.5, 0, 13, run_m2)
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 10, 0, 12, run_tm2)


def test_each_wide_rule_counted(tmp_path):
    drawing = Drawing()
    violations(drawing, run_m1=2, run_m3=2, run_m2=12, run_tm2=60)

    figures = rules.measure(drawing.write(tmp_path / "wide.gds"))
    expected = {"m1_e": 1, "m3_e": 1, "m2_f": 1, "tm2_br": 1}
    for name in RULE_NAMES:
        assert figures[f"{name}_errors"] == expected.get(name, 0), name
    assert figures["wide_space_errors"] == 4
    assert figures["wide_space_min_um"] == pytest.approx(0.2, abs=0.001)
    assert figures["lub_distance_um"] == pytest.approx(5.0, abs=0.02)


def test_short_runs_pass(tmp_path):
    drawing = Drawing()
    violations(drawing, run_m1=0.8, run_m3=0.8, run_m2=8, run_tm2=40)

    figures = rules.measure(drawing.write(tmp_path / "short.gds"))
    assert figures["wide_space_errors"] == 0
    assert all(figures[f"{name}_errors"] == 0 for name in RULE_NAMES)


METALS = [("m1", METAL1), ("m2", METAL2), ("m3", METAL3), ("m4", METAL4), ("m5", METAL5)]


@pytest.mark.parametrize("name, layer", METALS)
def test_space_beside_medium_line(tmp_path, name, layer):
    # 0.35 um is wide on Metal1 only, and 0.23 um is short of the 0.24 um
    # that Metal2 to Metal5 need beside a 0.5 um line
    drawing = Drawing()
    latchup_pair(drawing)
    drawing.box(layer, 0, 0, 0.35, 2)
    drawing.box(layer, 0.55, 0, 0.75, 2)
    drawing.box(layer, 0, 10, 0.5, 12)
    drawing.box(layer, 0.73, 10, 0.93, 12)

    figures = rules.measure(drawing.write(tmp_path / "medium.gds"))
    assert figures[f"{name}_e_errors"] == 1
    assert figures["wide_space_errors"] == 1
    nearest = 0.2 if name == "m1" else 0.23
    assert figures["wide_space_min_um"] == pytest.approx(nearest, abs=0.001)


@pytest.mark.parametrize("name, layer", METALS)
def test_space_beside_very_wide_line(tmp_path, name, layer):
    drawing = Drawing()
    latchup_pair(drawing)
    drawing.box(layer, 0, 0, 12, 12)
    drawing.box(layer, 12.5, 0, 13, 12)

    figures = rules.measure(drawing.write(tmp_path / "very_wide.gds"))
    assert figures[f"{name}_f_errors"] == 1
    assert figures["wide_space_errors"] == 1


def test_facing_wide_lines_counted(tmp_path):
    drawing = Drawing()
    latchup_pair(drawing)
    drawing.box(METAL4, 0, 0, 0.5, 2)
    drawing.box(METAL4, 0.7, 0, 1.2, 2)

    figures = rules.measure(drawing.write(tmp_path / "facing.gds"))
    assert figures["m4_e_errors"] == 1
    assert figures["wide_space_errors"] == 1


@pytest.mark.parametrize("case", [
    "missing", "garbage", "empty", "no_cells", "no_tie", "no_nplus", "wrong_top", "two_tops",
])
def test_unmeasurable_layout_fails(tmp_path, capsys, case):
    path = tmp_path / f"{case}.gds"
    top = None
    drawing = Drawing()
    if case == "no_cells":
        db.Layout().write(str(path))
    elif case == "garbage":
        path.write_bytes(b"not a layout\n" * 8)
    elif case == "two_tops":
        latchup_pair(drawing)
        spare = drawing.layout.create_cell("spare")
        drawing.box(METAL1, 0, 0, 1, 1, cell=spare)
        drawing.write(path)
    elif case != "missing":
        if case in ("no_tie", "wrong_top"):
            drawing.nplus(0, 0, 1, 1)
        if case in ("no_nplus", "wrong_top"):
            drawing.tie(5, 0, 6, 1)
        if case == "wrong_top":
            top = "absent"
        drawing.write(path)

    assert rules.main(["rules.py", str(path)] + ([top] if top else [])) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("subcircuit, passes", [("core", True), ("ota", False)])
def test_netlist_names_the_top_cell(tmp_path, capsys, subcircuit, passes):
    drawing = Drawing()
    latchup_pair(drawing)
    path = drawing.write(tmp_path / "core.gds")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n.subckt {subcircuit} inp inn\n.ends\n")

    code = rules.main(["rules.py", path, "core", "--netlist", str(netlist)])
    assert (code == 0) == passes
    assert ("lub_distance_um" in capsys.readouterr().out) == passes


def test_command_line(tmp_path):
    drawing = Drawing()
    violations(drawing, run_m1=2, run_m3=2, run_m2=12, run_tm2=60)
    path = drawing.write(tmp_path / "wide.gds")

    done = subprocess.run([sys.executable, SCRIPT, path, "core"], capture_output=True, text=True)
    assert done.returncode == 0
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["lub_distance_um"]) == pytest.approx(5.0, abs=0.02)
    assert int(lines["wide_space_errors"]) == 4

    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.gds")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "lub_distance_um" not in done.stdout
