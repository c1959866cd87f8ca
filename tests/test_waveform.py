import numpy as np
import pytest

import waveform


def write(path, text):
    path.write_text(text)
    return str(path)


def test_reads_named_columns_in_any_order(tmp_path):
    path = write(tmp_path / "a.dat", "time b a\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = waveform.read_table(path, ["time", "a", "b"])
    assert table["a"].tolist() == [2, 4, 6]
    assert table["b"].tolist() == [1, 3, 5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.MeasurementError, match="missing"):
        waveform.read_table(str(tmp_path / "none.dat"), ["time"])


@pytest.mark.parametrize("text, reason", [
    ("time a\n0 1\n1e-9 x\n2e-9 3\n", "not a number"),
    ("time a\n0 1\n1e-9\n2e-9 3\n", "fields"),
    ("time a\n0 1\n1e-9 nan\n2e-9 3\n", "not finite"),
    ("time b\n0 1\n1e-9 2\n2e-9 3\n", "no column a"),
    ("time a\n0 1\n", "fewer than two rows"),
    ("time a\n2e-9 1\n1e-9 2\n3e-9 3\n", "not monotonic"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    path = write(tmp_path / "a.dat", text)
    with pytest.raises(waveform.MeasurementError, match=reason):
        waveform.read_table(path, ["time", "a"])


def test_crossings_find_the_asked_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waveform.crossings(time, signal, 0.25, rising=True).tolist() == [0.25]
    assert waveform.crossings(time, signal, 0.25, rising=False).tolist() == [2.75]


def test_value_outside_the_record_fails():
    with pytest.raises(waveform.MeasurementError):
        waveform.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_run_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(waveform.MeasurementError):
        waveform.run_dir()


def test_cycles_leave_out_part_pulses_of_the_power_up():
    # two p1e falls before the first p2 rise, as the clock generator gives on a supply ramp,
    # then one whole cycle after 100 ns
    time = np.arange(0, 200e-9, 0.1e-9)
    p1e = np.where((time < 20e-9) | ((time > 40e-9) & (time < 60e-9)) | ((time > 100e-9) & (time < 120e-9)), 1.2, 0.0)
    p2 = np.where((time > 70e-9) & (time < 90e-9) | (time > 130e-9) & (time < 180e-9), 1.2, 0.0)
    with pytest.raises(waveform.MeasurementError, match="two samples before amplify"):
        waveform.cycles(time, p1e, p2)
    marks = waveform.cycles(time, p1e, p2, after=100e-9)
    assert len(marks) == 1
    assert marks[0][0] == pytest.approx(120e-9, abs=0.2e-9)
    assert marks[0][1] == pytest.approx(130e-9, abs=0.2e-9)
