import numpy as np
import pytest

from kuslo import wave


def sine(frequency, amplitude=0.5, offset=0.0, cycles=40, points=50, phase=0.0):
    t = np.arange(cycles * points + 1) / (frequency * points)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# table reading
def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) i(v1)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    table = wave.read_table(path, expect=["v(a)"])
    assert list(table) == ["time", "v(a)", "i(v1)"]
    assert table["v(a)"].tolist() == [1, 3, 5]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(wave.WaveformError, match="no waveform"):
        wave.read_table(tmp_path / "absent.txt")


def test_table_truncated_row_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-12 3\n 2e-12\n")
    with pytest.raises(wave.WaveformError, match="columns"):
        wave.read_table(path)


def test_table_garbled_value_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-12 x3\n 2e-12 4\n")
    with pytest.raises(wave.WaveformError, match="not a number"):
        wave.read_table(path)


def test_table_empty_file_fails(tmp_path):
    with pytest.raises(wave.WaveformError, match="fewer than two"):
        wave.read_table(write(tmp_path, ""))


def test_table_missing_vector_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-12 3\n 2e-12 4\n")
    with pytest.raises(wave.WaveformError, match="no vector v\\(b\\)"):
        wave.read_table(path, expect=["v(b)"])


def test_table_nan_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-12 nan\n 2e-12 4\n")
    with pytest.raises(wave.WaveformError, match="finite"):
        wave.read_table(path)


def test_table_time_going_back_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 2e-12 3\n 1e-12 4\n")
    with pytest.raises(wave.WaveformError, match="does not increase"):
        wave.read_table(path)


# edges and frequency
def test_frequency_of_known_sine():
    t, v = sine(4.0e9)
    assert wave.frequency(t, v, 0.0) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_ignores_samples_before_start():
    slow_t, slow_v = sine(2.0e9, cycles=10)
    fast_t, fast_v = sine(4.0e9, cycles=40)
    t = np.concatenate((slow_t, slow_t[-1] + fast_t[1:]))
    v = np.concatenate((slow_v, fast_v[1:]))
    assert wave.frequency(t, v, 0.0, start=slow_t[-1] + 1e-12) == pytest.approx(4.0e9, rel=1e-3)


def test_frequency_of_dead_waveform_fails():
    t = np.linspace(0, 10e-9, 2001)
    with pytest.raises(wave.WaveformError, match="crossings"):
        wave.frequency(t, 1e-3 * np.ones_like(t), 0.0)


def test_rising_and_falling_edges_differ():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert wave.crossings(t, v, 0.5, rising=True).tolist() == [0.5]
    assert wave.crossings(t, v, 0.5, rising=False).tolist() == [2.5]


def test_amplitude_of_known_sine():
    t, v = sine(4.0e9, amplitude=0.5, offset=1.8)
    assert wave.amplitude(t, v) == pytest.approx(0.5, rel=5e-3)


def test_average_of_square_wave():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0, 2.0 + 1e-9, 3.0, 3.0 + 1e-9, 4.0])
    v = np.array([2.0, 2.0, 0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
    assert wave.average(t, v, 0.0, 4.0) == pytest.approx(1.0, rel=1e-6)
    assert wave.average(t, v, 0.0, 1.0) == pytest.approx(2.0, rel=1e-6)


def test_average_outside_run_fails():
    with pytest.raises(wave.WaveformError, match="outside"):
        wave.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


# phase errors
def test_late_feedback_is_positive():
    ref = np.arange(5) * 8e-9
    errors = wave.phase_errors(ref, ref + 30e-12, 8e-9)
    assert errors == pytest.approx(np.full(5, 30e-12))


def test_early_feedback_is_negative():
    ref = np.arange(5) * 8e-9
    errors = wave.phase_errors(ref, ref - 1e-9, 8e-9)
    assert errors == pytest.approx(np.full(5, -1e-9))


def test_missing_feedback_edge_fails():
    ref = np.arange(5) * 8e-9
    fb = np.delete(ref + 10e-12, 3)
    with pytest.raises(wave.WaveformError, match="0 feedback edges"):
        wave.phase_errors(ref, fb, 8e-9)


def test_doubled_feedback_edge_fails():
    ref = np.arange(3) * 8e-9
    fb = np.sort(np.concatenate((ref, [8e-9 + 1e-9])))
    with pytest.raises(wave.WaveformError, match="2 feedback edges"):
        wave.phase_errors(ref, fb, 8e-9)


@pytest.mark.parametrize("values, expected", [([3.0, -5.0, 1.0], -5.0), ([-3.0, 5.0, 1.0], 5.0), ([1.0, 2.0], 2.0), ([2.0, 1.0], 2.0)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert wave.worst(values) == expected


def test_cut_short_waveform_fails():
    table = {"time": np.linspace(0, 0.5e-6, 11)}
    with pytest.raises(wave.WaveformError, match="before the stop time"):
        wave.require_span(table, 1.2e-6)
    wave.require_span({"time": np.linspace(0, 1.2e-6, 11)}, 1.2e-6)
