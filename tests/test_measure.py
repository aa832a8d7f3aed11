import numpy as np
import pytest

from mercer import measure


def square(frequency, duty=0.5, delay=0.0, stop=20e-9, points=20001, high=1.8):
    time = np.linspace(0, stop, points)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def test_crossings_interpolate_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 0.0])
    assert measure.crossings(time, value, 0.5) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([1.75])


def test_frequency_of_a_known_sine():
    time = np.linspace(0, 10e-9, 10001)
    value = np.sin(2 * np.pi * 1.6e9 * time)
    assert measure.frequency(time, value, 0.0) == pytest.approx(1.6e9, rel=1e-4)
    assert measure.frequency(time, value, 0.0, start=5e-9) == pytest.approx(1.6e9, rel=1e-4)


def test_duty_tells_high_from_low():
    time, value = square(1e9, duty=0.3)
    assert measure.duty(time, value, 0.9) == pytest.approx(0.3, abs=0.005)
    assert measure.duty(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=0.005)


def test_phase_of_delayed_edges():
    period = 1 / 1.6e9
    time, first = square(1.6e9)
    _, second = square(1.6e9, delay=period / 4)
    _, third = square(1.6e9, delay=3 * period / 4)
    reference = measure.crossings(time, first, 0.9)
    assert measure.phase_deg(reference, measure.crossings(time, second, 0.9), period) == pytest.approx(90, abs=0.5)
    assert measure.phase_deg(reference, measure.crossings(time, third, 0.9), period) == pytest.approx(270, abs=0.5)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0], [0.0, float("nan")]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0]),
    ([], []),
])
def test_garbled_waveforms_raise(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_too_few_edges_raise():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.sin(2 * np.pi * 1e9 * time), 0.0)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, 2)
    good = tmp_path / "good.txt"
    good.write_text("0 1\n1 2\n2 3\n")
    assert measure.read_columns(good, 2).shape == (3, 2)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(good, 4)


def test_edge_times_must_rise():
    assert list(measure.edge_times([1.0, 2.0], "edges")) == [1.0, 2.0]
    for garbled in ([2.0, 1.0], [1.0, 1.0], [[1.0, 2.0]], [1.0, float("nan")]):
        with pytest.raises(measure.MeasureError):
            measure.edge_times(garbled, "edges")


# VECTORS BY NAME

def write_vectors(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def test_vectors_are_read_by_name_in_any_order(tmp_path):
    path = tmp_path / "run.txt"
    write_vectors(path, ["time", "v(a)", "i(v1)"], [[0, 1.0, -2.0], [1e-9, 1.5, -3.0], [2e-9, 0.5, -4.0]])
    found = measure.read_vectors(path, ["i(v1)", "v(a)"])
    assert list(found["time"]) == [0, 1e-9, 2e-9]
    assert list(found["v(a)"]) == [1.0, 1.5, 0.5]
    assert list(found["i(v1)"]) == [-2.0, -3.0, -4.0]


def test_vectors_reject_a_missing_name_or_a_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    write_vectors(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 1.5]])
    with pytest.raises(measure.MeasureError):
        measure.read_vectors(path, ["v(b)"])
    path.write_text("time v(a)\n0 1 2\n1e-9 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_vectors(path, ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.read_vectors(tmp_path / "absent.txt", ["v(a)"])
    write_vectors(path, ["time", "v(a)"], [[0, 1.0]])
    with pytest.raises(measure.MeasureError):
        measure.read_vectors(path, ["v(a)"])
