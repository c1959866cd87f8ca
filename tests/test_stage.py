import os

import numpy as np
import pytest

import spectrum
import stage
import waveform

LSB = 1 / 1024


@pytest.mark.parametrize("vin, code", [
    (0.0, 0), (0.03, 0), (0.032, 1), (-0.032, -1), (0.5, 7), (-0.5, -7), (0.40, 6), (0.41, 7),
])
def test_ideal_code(vin, code):
    assert stage.ideal_code(vin) == code


def test_code_counts_ones_and_refuses_undecided():
    high, low = 1.2, 0.0
    assert stage.code_from_flash([high] * 9 + [low] * 5, [low] * 9 + [high] * 5, 0.6) == 2
    # a bubble still counts as its ones
    assert stage.code_from_flash([low, high] + [low] * 12, [high, low] + [high] * 12, 0.6) == -6
    assert stage.code_from_flash([low] * 14, [high] * 13 + [low], 0.6) is None
    assert stage.code_from_flash([high] * 14, [high] + [low] * 13, 0.6) is None


def test_reconstruction_uses_the_measured_reference():
    vref = 0.498
    samples = [(vin, stage.ideal_code(vin), 8 * vin - stage.ideal_code(vin) * vref, vref)
               for vin in np.linspace(-0.5, 0.5, 32)]
    assert np.max(np.abs(stage.reconstruct(samples))) < 1e-12


def test_reconstruction_error_sign():
    vin, vref = 0.1, 0.5
    code = stage.ideal_code(vin)
    errors = stage.reconstruct([(vin, code, 8 * vin - code * vref + 8e-3, vref)])
    assert errors[0] == pytest.approx(1e-3)


def test_wrong_code_near_a_threshold_is_an_error_not_a_refusal():
    vin, vref = 0.0335, 0.5
    errors = stage.reconstruct([(vin, 0, 8 * vin, vref)])
    assert errors[0] == pytest.approx(0.0)


@pytest.mark.parametrize("case", ["stage_ramp.dat", "stage_ramp_reordered.dat"])
def test_planted_errors_in_either_order(run_folder, case):
    figures = stage.measure(run_folder(case, "stage.dat"))
    # the ends' residue of 514 mV is not clipped, or they would read 1.75 LSB
    assert figures["error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-6)


def test_power_up_trace_is_written(run_folder):
    folder = run_folder("stage_ramp.dat", "stage.dat")
    stage.measure(folder)
    lines = open(os.path.join(folder, "cm_trace.csv")).read().splitlines()
    assert lines[0] == "cycle,hold_s,cm_v,code"
    assert len(lines) == 1 + 3 + 32
    # the first settling cycle was generated with its comparators undecided
    assert lines[1].endswith(",undecided")


def test_wrong_decision_far_from_thresholds_refuses(run_folder):
    with pytest.raises(waveform.MeasurementError, match="expected"):
        stage.measure(run_folder("stage_wrong_code.dat", "stage.dat"))


def swap_comparator_outputs(lines):
    names = lines[1].split()
    for j in range(1, 15):
        high, low = names.index(f"q{j}"), names.index(f"qb{j}")
        names[high], names[low] = f"qb{j}", f"q{j}"
    return lines[:1] + [" ".join(names)] + lines[2:]


def test_swapped_comparator_outputs_disagree_with_the_encoder(edited_case):
    folder = edited_case("stage_ramp.dat", "stage.dat", swap_comparator_outputs)
    with pytest.raises(waveform.MeasurementError, match="encoder gives"):
        stage.measure(folder)


def test_undecided_comparator_in_a_measured_cycle_refuses(run_folder):
    with pytest.raises(waveform.MeasurementError, match="undecided"):
        stage.measure(run_folder("stage_undecided.dat", "stage.dat"))


def test_too_many_settling_cycles_fail(run_folder):
    with pytest.raises(waveform.MeasurementError, match="cycles at zero"):
        stage.measure(run_folder("stage_long_settle.dat", "stage.dat"))


def test_missing_column_fails(edited_case):
    rename = lambda lines: lines[:1] + [lines[1].replace(" idd ", " ibb ")] + lines[2:]
    folder = edited_case("stage_ramp.dat", "stage.dat", rename)
    with pytest.raises(waveform.MeasurementError, match="no column idd"):
        stage.measure(folder)


def test_short_run_fails(edited_case):
    folder = edited_case("stage_ramp.dat", "stage.dat", lambda lines: lines[:200])
    with pytest.raises(waveform.MeasurementError, match="measured cycles"):
        stage.measure(folder)


def sine_folder(run_folder, text="sine_cycles 3\nsamples 28\nstart 4e-07\n"):
    folder = run_folder("stage_sine.dat", "stage.dat")
    with open(os.path.join(folder, "sine.txt"), "w") as handle:
        handle.write(text)
    return folder


def test_sine_gives_the_planted_third_harmonic(run_folder):
    # the planted gain error of -2 % takes 0.18 dB off both figures
    expected = 50.0 + 20 * np.log10(0.98)
    figures = stage.measure(sine_folder(run_folder))
    assert figures["sfdr_db"] == pytest.approx(expected, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.05)
    assert "error_lsb" not in figures and "step_lsb" not in figures
    assert figures["clipped_samples"] == 0
    assert figures["cm_error_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("text, match", [
    ("sine_cycles 3\nsamples 30\nstart 4e-07\n", "the sine spans 30"),
    ("sine_cycles 3\nsamples 28\nstart 3e-07\n", "29 measured cycles, the sine spans 28"),
    ("sine_cycles 3\nsamples 28\nstart 5e-07\n", "before the sine, not zero"),
    ("sine_cycles 3\nsamples 28\nstart 0\n", "no cycle at zero input"),
    ("sine_cycles 3.5\nsamples 28\nstart 4e-07\n", "not a whole number"),
    ("sine_cycles 5\nsamples 28\nstart 4e-07\n", "not a coherent sine|more power than the signal"),
    ("sine_cycles 3\nstart 4e-07\n", "no samples"),
    ("sine_cycles 3\nsamples 28\n", "no start"),
    ("sine_cycles three\nsamples 28\nstart 4e-07\n", "not a number"),
])
def test_sine_stimulus_that_does_not_match_refuses(run_folder, text, match):
    with pytest.raises(waveform.MeasurementError, match=match):
        stage.measure(sine_folder(run_folder, text))


def test_short_sine_record_refuses(edited_case):
    folder = edited_case("stage_sine.dat", "stage.dat", lambda lines: lines[:200])
    with open(os.path.join(folder, "sine.txt"), "w") as handle:
        handle.write("sine_cycles 3\nsamples 28\nstart 4e-07\n")
    with pytest.raises(waveform.MeasurementError, match="measured cycles"):
        stage.measure(folder)


def test_offset_is_the_last_zero_cycle_and_peak_the_largest_residue(run_folder):
    figures = stage.measure(run_folder("stage_ramp.dat", "stage.dat"))
    # the case holds the OTA's input pins 1.5 mV apart
    assert figures["ota_offset_mv"] == pytest.approx(1.5, rel=1e-6)
    # the case plants 0.25 LSB in the last cycle at zero input, and the residue of the ramp
    # through an ideal stage with a 0.498 V reference, plus the planted errors, peaks there
    assert figures["offset_mv"] == pytest.approx(0.25 * LSB * 1e3, rel=1e-3)
    planted = {5: 0.3, 20: -0.4}
    residues = [8 * vin - stage.ideal_code(vin) * 0.498 + 8 * planted.get(k, 0.0) * LSB
                for k, vin in enumerate(-0.5 + np.arange(32) / 31)]
    assert figures["residue_peak_mv"] == pytest.approx(max(abs(r) for r in residues) * 1e3, rel=1e-3)


def test_undecided_zero_cycle_refuses(run_folder):
    with pytest.raises(waveform.MeasurementError, match="undecided"):
        stage.measure(run_folder("stage_undecided_zero.dat", "stage.dat"))


def test_guard_widens_only_in_a_mismatch_sample():
    assert stage.decision_guard({"SIGNOFF_SEED": ""}) == stage.DECISION_GUARD
    assert stage.decision_guard({}) == stage.DECISION_GUARD
    assert stage.decision_guard({"SIGNOFF_SEED": "2"}) == stage.MISMATCH_DECISION_GUARD


def test_mismatch_sample_takes_a_code_off_by_a_comparator_offset(run_folder, monkeypatch):
    # the case's wrong code, one too high with its residue to match, comes at -177.4 mV, 21.2 mV from
    # the nearest threshold: the nominal guard refuses it, a sample's guard takes it, and the ideal
    # back end reconstructs that cycle exactly
    folder = run_folder("stage_wrong_code.dat", "stage.dat")
    with pytest.raises(waveform.MeasurementError, match="expected"):
        stage.measure(folder)
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert stage.measure(folder)["error_lsb"] < 1e-3


def test_mismatch_sample_still_refuses_a_wrong_tap():
    # a comparator on the next tap errs over the whole 62.5 mV to that tap, so also at the midpoint
    # between two thresholds, 31.25 mV from both
    vref = 0.5
    vin = stage.thresholds()[10] + 31.25e-3
    code = stage.ideal_code(vin) - 1
    with pytest.raises(waveform.MeasurementError, match="expected"):
        stage.reconstruct([(vin, code, 8 * vin - code * vref, vref)], stage.MISMATCH_DECISION_GUARD)


def test_code_from_encoder_reads_bits_least_first_and_refuses_unknown():
    assert stage.code_from_encoder([1.2, 0.0, 0.0, 1.2], 1.2) == 2
    assert stage.code_from_encoder([0.0, 0.0, 0.0, 0.0], 1.2) == -7
    assert stage.code_from_encoder([1.2, 0.6, 0.0, 0.0], 1.2) is None


def test_encoder_that_disagrees_with_the_comparators_refuses(run_folder):
    with pytest.raises(waveform.MeasurementError, match="encoder gives"):
        stage.measure(run_folder("stage_encoder_slip.dat", "stage.dat"))


def test_unknown_encoder_output_refuses(run_folder):
    with pytest.raises(waveform.MeasurementError, match="encoder's output is unknown"):
        stage.measure(run_folder("stage_encoder_unknown.dat", "stage.dat"))


def drop_codes(lines):
    names = lines[1].split()
    keep = [i for i, name in enumerate(names) if not name.startswith("code")]
    return lines[:1] + [" ".join(line.split()[i] for i in keep) for line in lines[1:]]


def test_a_run_without_the_encoder_takes_the_count(edited_case):
    folder = edited_case("stage_encoder_slip.dat", "stage.dat", drop_codes)
    cycles, settle, _, _ = stage.read_cycles(folder, encoder=False)
    assert all(c["code"] == stage.ideal_code(c["vin"]) for c in cycles[settle:])
    with pytest.raises(waveform.MeasurementError):
        stage.read_cycles(folder)


def test_stage_record_without_the_encoder_counts_the_comparators(edited_case):
    folder = edited_case("stage_ramp_reordered.dat", "stage.dat", drop_codes)
    with pytest.raises(waveform.MeasurementError):
        stage.measure(folder)
    with open(os.path.join(folder, "encoder.txt"), "w") as handle:
        handle.write("encoder 0\n")
    figures = stage.measure(folder)
    assert figures["encoder_cycles"] == 0
    assert stage.measure(folder)["error_lsb"] > 0


@pytest.mark.parametrize("text", [None, "", "encoder\n", "encoder 2\n", "coder 1\n"])
def test_missing_or_unreadable_encoder_note_refuses(run_folder, text):
    folder = run_folder("stage_ramp_reordered.dat", "stage.dat")
    path = os.path.join(folder, "encoder.txt")
    if text is None:
        os.remove(path)
    else:
        with open(path, "w") as handle:
            handle.write(text)
    with pytest.raises(waveform.MeasurementError, match="encoder.txt"):
        stage.measure(folder)


def test_encoder_cycles_count_the_measured_cycles(run_folder):
    assert stage.measure(run_folder("stage_ramp_reordered.dat", "stage.dat"))["encoder_cycles"] == 32


def sine_case(run_folder, case):
    folder = run_folder(case, "stage.dat")
    with open(os.path.join(folder, "sine.txt"), "w") as handle:
        handle.write("sine_cycles 3\nsamples 28\nstart 4e-07\n")
    return folder


def test_stimulus_check_reads_the_source_not_the_pins(run_folder):
    folder = sine_case(run_folder, "stage_sine_pins.dat")
    cycles, settle, _, _ = stage.read_cycles(folder)
    pins = [c["vin"] for c in cycles[settle:]]
    assert spectrum.figures(pins, 3)["sndr_db"] < stage.LEAST_INPUT_SNDR_DB
    # the ideal stage passes on the pins' second harmonic at -40 dBc
    assert stage.measure(folder)["sndr_db"] == pytest.approx(40.0, abs=0.01)


def test_non_coherent_source_refuses(run_folder):
    with pytest.raises(waveform.MeasurementError, match="not a coherent sine"):
        stage.measure(sine_case(run_folder, "stage_sine_incoherent.dat"))


@pytest.mark.parametrize("vres, held", [(0.3, 0.3), (0.5, 0.5), (0.62, 0.5), (-0.71, -0.5)])
def test_back_end_clips_the_residue(vres, held):
    vin, code, vref = 0.2, 3, 0.498
    errors, clipped = stage.reconstruct_clipped([(vin, code, vres, vref)])
    assert vin + errors[0] == pytest.approx((code * vref + held) / 8)
    assert clipped == (held != vres)


def test_clipped_reconstruction_takes_any_code():
    # one code up at 0.2 V, whose residue of -0.398 V the back end still takes
    vin, vref = 0.2, 0.498
    code = stage.ideal_code(vin) + 1
    errors, clipped = stage.reconstruct_clipped([(vin, code, 8 * vin - code * vref, vref)])
    assert errors[0] == pytest.approx(0.0, abs=1e-15)
    assert clipped == 0


def test_sine_overrun_is_clipped_and_costs_sndr(run_folder):
    folder = sine_case(run_folder, "stage_sine_overrun.dat")
    figures = stage.measure(folder)
    assert figures["clipped_samples"] == 2

    # the slip inside the range reconstructs exactly, the two overruns lose what lies beyond 0.5 V
    cycles, settle, _, _ = stage.read_cycles(folder)
    measured = cycles[settle:]
    vin = np.array([c["vin"] for c in measured])
    slipped = [c for c in measured if c["code"] != stage.ideal_code(c["vin"])]
    assert len(slipped) == 3
    lost = np.array([(abs(c["vres"]) - 0.5) * np.sign(c["vres"]) / 8 if abs(c["vres"]) > 0.5 else 0.0
                     for c in measured])
    assert np.count_nonzero(lost) == 2
    assert figures["sndr_db"] == pytest.approx(spectrum.figures(vin - lost, 3)["sndr_db"], abs=1e-3)


def drop_source_column(lines):
    names = lines[1].split()
    keep = [i for i, name in enumerate(names) if name != "srcp"]
    return lines[:1] + [" ".join(line.split()[i] for i in keep) for line in lines[1:]]


def garble_line(lines):
    fields = lines[100].split()
    fields[3] = "nan?"
    return lines[:100] + [" ".join(fields)] + lines[101:]


@pytest.mark.parametrize("edit, match", [(drop_source_column, "no column srcp"), (garble_line, "not a number")])
def test_garbled_sine_record_refuses(edited_case, edit, match):
    folder = edited_case("stage_sine_overrun.dat", "stage.dat", edit)
    with open(os.path.join(folder, "sine.txt"), "w") as handle:
        handle.write("sine_cycles 3\nsamples 28\nstart 4e-07\n")
    with pytest.raises(waveform.MeasurementError, match=match):
        stage.measure(folder)


RAMP = -0.5 + np.arange(32) / 31


def planted_steps(steps):
    """Step figure of the ramp with a step (LSB) at each threshold of steps, less the fitted slope."""
    errors = sum(step * (RAMP > stage.thresholds()[j - 1]) for j, step in steps.items())
    slope = np.polyfit(RAMP, errors, 1)[0]
    return max(abs(step - slope / 31) for step in steps.values())


def test_a_line_has_no_steps(run_folder):
    figures = stage.measure(run_folder("stage_line.dat", "stage.dat"))
    assert figures["step_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fit_deviation_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(-0.3, abs=1e-5)


def test_one_lsb_step_reads_one_lsb(run_folder):
    # the best-fit line takes up 0.045 LSB of the step across the 32 mV between the two levels
    figures = stage.measure(run_folder("stage_step.dat", "stage.dat"))
    assert figures["step_lsb"] == pytest.approx(planted_steps({9: 1.0}), rel=1e-4)
    assert figures["step_lsb"] == pytest.approx(1.0, abs=0.05)
    assert figures["step_lsb"] > 0.5
    assert figures["fit_deviation_lsb"] > 0.5


@pytest.mark.parametrize("case, steps", [
    ("stage_steps_unequal.dat", {4: 0.3, 11: -0.7}),
    ("stage_steps_unequal_reordered.dat", {4: -0.7, 11: 0.3}),
])
def test_unequal_steps_read_the_larger(run_folder, case, steps):
    figures = stage.measure(run_folder(case, "stage.dat"))
    assert figures["step_lsb"] == pytest.approx(planted_steps(steps), rel=1e-4)
    assert figures["step_lsb"] == pytest.approx(0.7, abs=0.05)


def test_garbled_staircase_record_refuses(edited_case):
    folder = edited_case("stage_step.dat", "stage.dat", garble_line)
    with pytest.raises(waveform.MeasurementError, match="not a number"):
        stage.measure(folder)


def test_repeated_levels_take_their_mean_error():
    vin = np.concatenate([RAMP, RAMP[::-1]])
    step = LSB * (vin > stage.thresholds()[6])
    spread = np.where(np.arange(64) < 32, 0.2, -0.2) * LSB
    once = stage.transition_figures(RAMP, LSB * (RAMP > stage.thresholds()[6]))
    twice = stage.transition_figures(vin + 1e-5 * np.sign(spread), step + spread)
    assert twice == pytest.approx(once)


@pytest.mark.parametrize("vin, match", [
    (np.linspace(-0.3, 0.5, 32), "no staircase level below threshold 1"),
    (np.linspace(-0.5, 0.4, 32), "no staircase level above threshold 14"),
    (np.concatenate([np.linspace(-0.5, -0.05, 16), np.linspace(0.05, 0.5, 16)]), "between thresholds 7 and 8"),
])
def test_threshold_without_a_level_on_each_side_gives_no_figure(vin, match):
    with pytest.raises(waveform.MeasurementError, match=match):
        stage.transition_figures(vin, np.zeros(vin.size))
