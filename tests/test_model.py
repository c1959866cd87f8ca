import math
import os
import subprocess
import sys

import numpy as np
import pytest

import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_records  # noqa: E402

NOMINAL = os.path.join(ROOT, "tb", "nominal.params")


def test_probes_into_an_extracted_core_name_its_flat_nets():
    text = "XCORE a b core\nXCORE1 c d core\nlet x = v(xcore.xota.tail) - v(xcore1.xota.foldn)\n"
    flat = model.flat_probes(text, ["core"])
    assert "v(xcore.xota_tail)" in flat
    assert "v(xcore1.xota_foldn)" in flat


def test_probes_stay_hierarchical_on_the_schematic():
    text = "XCORE a b core\nlet x = v(xcore.xota.tail)\n"
    assert model.flat_probes(text, []) == text


def test_deck_parameters_are_replaced_and_a_missing_one_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* core, extracted by Magic\n")
    text = model.deck_text("stage.sp", "header.spice", str(netlist), {"cycles": 22, "shift": 0.015625})
    assert ".param fclk=10e6 cycles=22 settle=10" in text
    assert "shift=0.015625" in text
    assert "sine_cycles=7" in text
    assert text.splitlines()[1:3] == [".include header.spice", f".include {netlist}"]
    with pytest.raises(model.ModelError):
        model.deck_text("stage.sp", "header.spice", str(netlist), {"nothing": 1})


def test_held_periods_reach_both_decks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n")
    for deck in ("stage.sp", "linearity.sp"):
        text = model.deck_text(deck, "header.spice", str(netlist), {"hold": model.HOLD_PERIODS, "settle": 6})
        assert f" hold={model.HOLD_PERIODS}" in text
        assert "let start = (hold + k)*period" in text
        assert "let stop = (hold + cycles + 0.1)*period" in text


def test_thresholds_take_the_tap_pairs_of_each_comparator():
    taps = {k: 0.35 + 0.5 * k / 32 for k in range(3, 30, 2)}
    log = "v(vrefp) = 8.5e-01\nv(vrefn) = 3.5e-01\n" + "".join(f"v(t{k}) = {v:.9e}\n" for k, v in taps.items())
    levels, vref = model.thresholds(log)
    assert vref == pytest.approx(0.5)
    assert levels == pytest.approx([(2 * j - 15) * 0.03125 for j in range(1, 15)])


def test_missing_tap_is_refused():
    with pytest.raises(model.ModelError, match="v\\(t3\\)"):
        model.thresholds("v(vrefp) = 0.85\nv(vrefn) = 0.35\n")


def synthetic_amplify(tau, final=0.5, start=50e-9, hold=98e-9):
    time = np.concatenate([np.linspace(0, start, 20), np.linspace(start + 0.2e-9, hold + 1e-9, 400)])
    out = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return {"time": time, "outp": 0.6 + out / 2, "outn": 0.6 - out / 2}, [(48e-9, start, hold)]


def test_settling_time_constant_of_a_single_pole():
    table, marks = synthetic_amplify(4.5e-9)
    assert model.settling_time_constant(table, marks) == pytest.approx(4.5e-9, rel=1e-3)


def test_a_residue_that_does_not_settle_is_refused():
    table, marks = synthetic_amplify(4.5e-9)
    table["outp"] = np.full_like(table["time"], 0.6)
    table["outn"] = np.full_like(table["time"], 0.6)
    with pytest.raises(model.ModelError):
        model.settling_time_constant(table, marks)


def compiled(tmp_path, bench):
    program = str(tmp_path / f"{bench}.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", program, os.path.join(ROOT, "model", "stage_model.sv"),
                    os.path.join(ROOT, "model", f"{bench}.sv")], check=True)
    return program


def test_model_residue_follows_its_equation(tmp_path):
    params = tmp_path / "model.params"
    with open(NOMINAL) as handle:
        text = handle.read()
    text = text.replace("gain 8", "gain 7.98").replace("cubic 0", "cubic -0.5").replace("offset 0", "offset 0.001")
    params.write_text(text)
    levels = tmp_path / "levels.txt"
    inputs = [-0.453125, -0.1, 0.0, 0.2, 0.484375]
    levels.write_text("".join(f"{v}\n" for v in inputs))
    out = tmp_path / "agreement.txt"
    subprocess.run(["vvp", "-n", compiled(tmp_path, "agreement_tb"), f"+params={params}", f"+levels={levels}",
                    f"+out={out}"], check=True, capture_output=True)
    data = np.loadtxt(out, ndmin=2)
    settled = 1 - math.exp(-48e-9 / 4e-9)
    for vin, (read_vin, code, residue) in zip(inputs, data):
        expected_code = sum(vin > (2 * j - 15) * 0.03125 for j in range(1, 15)) - 7
        error = vin - expected_code * 0.5 / 8
        assert read_vin == pytest.approx(vin)
        assert code == expected_code
        assert residue == pytest.approx(settled * (7.98 * (error - 0.5 * error ** 3) + 0.001), abs=1e-9)


def test_unit_weights_move_the_residue_only_where_their_unit_is_switched(tmp_path):
    params = tmp_path / "model.params"
    params.write_text(open(NOMINAL).read().replace("weight5 0", "weight5 0.01").replace("tau 4e-9", "tau 1e-12"))
    levels = tmp_path / "levels.txt"
    # codes -6, 0, +5 and +6: unit 5 is dn, mid, up and up
    inputs = [-0.37, 0.01, 0.32, 0.38]
    levels.write_text("".join(f"{v}\n" for v in inputs))
    out = tmp_path / "agreement.txt"
    subprocess.run(["vvp", "-n", compiled(tmp_path, "agreement_tb"), f"+params={params}", f"+levels={levels}",
                    f"+out={out}"], check=True, capture_output=True)
    data = np.loadtxt(out, ndmin=2)
    for (vin, code, residue), select in zip(data, [-1, 0, 1, 1]):
        expected = 8 * (vin - code * 0.5 / 8 - select * 0.01 * 0.5 / 8)
        assert residue == pytest.approx(expected, abs=1e-9)


def test_model_refuses_a_parameter_file_out_of_order(tmp_path):
    params = tmp_path / "model.params"
    lines = open(NOMINAL).read().splitlines()
    lines[0], lines[1] = lines[1], lines[0]
    params.write_text("\n".join(lines) + "\n")
    levels = tmp_path / "levels.txt"
    levels.write_text("0.1\n")
    result = subprocess.run(["vvp", "-n", compiled(tmp_path, "agreement_tb"), f"+params={params}",
                             f"+levels={levels}", f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert "expected threshold1" in result.stdout + result.stderr


def test_ideal_pipeline_reads_as_ten_bits(tmp_path):
    params = tmp_path / "model.params"
    params.write_text(open(NOMINAL).read())
    out = tmp_path / "pipeline.txt"
    subprocess.run(["vvp", "-n", compiled(tmp_path, "pipeline_tb"), f"+params={params}", f"+out={out}",
                    "+points=4096", "+cycles=401", "+amplitude=0.48", "+seed=1"], check=True, capture_output=True)
    data = np.loadtxt(out, ndmin=2)
    figures = model.spectrum.figures(data[:, 3], 401)
    # an ideal 10-bit quantizer gives 6.02 x 10 + 1.76 dB at full scale, less 0.36 dB at 0.48 V
    assert figures["sndr_db"] == pytest.approx(61.6, abs=0.5)
    assert data[:, 4].min() >= 0 and data[:, 4].max() <= 1023
    assert np.all(np.abs(data[:, 3] - data[:, 0]) <= 0.5 / 1024 + 1e-9)


def test_ramp_linearity_of_an_ideal_converter():
    words = np.repeat(np.arange(1024), 64)
    dnl, inl, missing = model_records.ramp_linearity(words, words.size)
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-9
    assert missing == 0


def test_ramp_linearity_finds_a_missing_code():
    words = np.repeat(np.arange(1024), 64)
    words[words == 500] = 501
    dnl, _, missing = model_records.ramp_linearity(words, words.size)
    assert missing == 1
    assert dnl.min() == pytest.approx(-1.0, abs=0.01)
