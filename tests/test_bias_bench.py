import numpy as np
import pytest

from mercer import measure
from mercer.bench import bias


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 10001)
    current = 20e-6 * (1 - np.exp(-time / 100e-9))
    assert bias.settle_time(time, current, 0.0, 20e-6) == pytest.approx(100e-9 * np.log(20), rel=1e-3)


def test_settle_time_counts_from_start():
    time = np.linspace(0, 2e-6, 20001)
    current = np.where(time < 1e-6, 0.0, 20e-6 * (1 - np.exp(-(time - 1e-6) / 50e-9)))
    assert bias.settle_time(time, current, 1e-6, 20e-6) == pytest.approx(50e-9 * np.log(20), rel=2e-3)


def test_current_that_never_settles_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        bias.settle_time(time, 1e-6 * time / 1e-6, 0.0, 20e-6)


def test_zero_final_current_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        bias.settle_time(time, np.zeros_like(time), 0.0, 0.0)


def synthetic_run(vdd=1.8, leak=3e-9, lags=(100e-9, 200e-9, 100e-9, 100e-9)):
    """en and vdd ramp up, en drops at 3 us and returns at 4 us, and currents follow with known lags."""
    time = np.linspace(0, bias.STOP, 55001)
    supply = np.clip(time / bias.RAMP, 0, 1) * vdd
    enable = supply.copy()
    enable[(time > bias.EN_LOW) & (time < bias.EN_HIGH)] = 0.0
    finals = np.array([20e-6, 19e-6, 21e-6, 22e-6])
    current = np.zeros((len(time), 4))
    for index, (final, lag) in enumerate(zip(finals, lags)):
        first = np.where(time < bias.RAMP, 0.0, final * (1 - np.exp(-(time - bias.RAMP) / lag)))
        second = final * (1 - np.exp(-np.clip(time - bias.EN_HIGH, 0, None) / lag))
        current[:, index] = np.where(time < bias.EN_LOW, first, np.where(time < bias.EN_HIGH, leak, second))
    vectors = {"time": time, "v(en)": enable, "v(vdd)": supply}
    for index, output in enumerate(bias.OUTPUTS):
        vectors[f"i(vm_{output})"] = current[:, index]
    return vectors


def test_transient_figures_known_lags():
    found = bias.transient_figures(synthetic_run(), 1.8)
    assert found["startup_us"] == pytest.approx(1.0 + 0.2 * np.log(20), rel=2e-3)
    assert found["enable_us"] == pytest.approx(0.2 * np.log(20), rel=3e-2)
    assert found["off_current_na"] == pytest.approx(3.0, rel=1e-6)


def test_transient_without_toggle_raises():
    vectors = synthetic_run()
    vectors["v(en)"] = np.clip(vectors["time"] / bias.RAMP, 0, 1) * 1.8
    with pytest.raises(measure.MeasureError):
        bias.transient_figures(vectors, 1.8)


@pytest.mark.parametrize("lags", [(300e-9, 100e-9, 100e-9, 50e-9), (50e-9, 100e-9, 100e-9, 300e-9)])
def test_transient_figures_take_the_slowest_output(lags):
    found = bias.transient_figures(synthetic_run(lags=lags), 1.8)
    assert found["startup_us"] == pytest.approx(1.0 + 0.3 * np.log(20), rel=1e-2)
    assert found["enable_us"] == pytest.approx(0.3 * np.log(20), rel=3e-2)


def test_buffer_output_feeds_six_converter_diodes():
    lines = bias.diode_loads("")
    diodes = [line for line in lines if line.startswith("xload_buf")]
    assert len(diodes) == bias.CONVERTERS == 6
    assert all(line.split()[1:3] == ["ib_buf_d", "ib_buf_d"] and "w=5 l=0.25" in line for line in diodes)
    assert sum(line.startswith("xdecouple_buf") for line in lines) == 6
    for output in ("ib_vco", "ib_cp", "ib_cml"):
        assert sum(line.startswith(f"xload_{output} ") for line in lines) == 1
