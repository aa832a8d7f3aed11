import math
import re

import numpy as np
import pytest

from mercer import measure
from mercer.bench import noise as bench
from model import noise

CARRIER = 3.2e9
BOLTZMANN_T = 1.380649e-23 * 300


# IMPULSE SENSITIVITY

def test_pure_sine_isf_has_the_known_rms():
    phases = np.random.default_rng(1).uniform(0, 2 * np.pi, 40)
    coefficients = noise.isf_fit(phases, 0.9 * np.cos(phases - 0.3), harmonics=4)
    assert noise.isf_rms(coefficients) == pytest.approx(0.9 / math.sqrt(2), rel=1e-9)
    assert noise.isf_dc(coefficients) == pytest.approx(0.0, abs=1e-12)


def test_isf_dc_and_rms_of_an_offset_sine():
    phases = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    coefficients = noise.isf_fit(phases, 0.2 + np.sin(phases), harmonics=3)
    assert noise.isf_dc(coefficients) == pytest.approx(0.2)
    assert noise.isf_rms(coefficients) == pytest.approx(math.sqrt(0.04 + 0.5))
    assert noise.isf_value(coefficients, np.array([np.pi / 2]))[0] == pytest.approx(1.2)


def test_isf_fit_refuses_too_few_samples():
    with pytest.raises(ValueError):
        noise.isf_fit(np.linspace(0, 6, 8), np.ones(8), harmonics=4)


def test_upconversion_corner_follows_the_dc_share():
    assert noise.upconversion_corner(1e6, 0.1, 0.5) == pytest.approx(40e3)
    assert noise.upconversion_corner(1e6, -0.1, 0.5) == pytest.approx(40e3)


# OSCILLATOR PHASE NOISE

def test_white_noise_through_a_known_isf_gives_the_textbook_phase_noise():
    charge, density, offset = 1.6e-12, 1e-22, 1e6
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    gamma = np.cos(phases)
    result = noise.white_phase_noise([offset], gamma / charge, np.full(64, density))[0]
    textbook = 0.5 * density / (2 * charge ** 2 * (2 * np.pi * offset) ** 2)  # Gamma_rms^2 i^2 / (2 q^2 dw^2)
    assert noise.dbc([result])[0] == pytest.approx(10 * np.log10(textbook), abs=1e-9)


def test_white_noise_weights_each_phase_by_its_own_density():
    phases = np.linspace(0, 2 * np.pi, 4, endpoint=False)
    slopes = np.array([1.0, 0.0, 1.0, 0.0])
    quiet_peaks = noise.white_phase_noise([1.0], slopes, np.array([0.0, 1.0, 0.0, 1.0]))
    loud_peaks = noise.white_phase_noise([1.0], slopes, np.array([1.0, 0.0, 1.0, 0.0]))
    assert quiet_peaks[0] == 0.0
    assert loud_peaks[0] == pytest.approx(0.5 / (2 * np.pi) ** 2)
    assert len(phases) == 4


def test_slow_noise_keeps_the_sign_of_the_steering():
    phases = (np.arange(200) + 0.5) * 2 * np.pi / 200
    slopes = np.cos(phases - 0.5)
    steering = np.sign(np.sin(phases))
    steered = noise.slow_phase_noise([1.0], slopes, steering[:, None])
    unsigned = noise.slow_phase_noise([1.0], slopes, np.abs(steering)[:, None])
    expected = (2 / np.pi * math.sin(0.5)) ** 2 / (2 * np.pi) ** 2
    assert steered[0] == pytest.approx(expected, rel=1e-3)
    assert unsigned[0] == pytest.approx(0.0, abs=1e-6)


def test_slow_noise_refuses_a_misshaped_amplitude():
    with pytest.raises(ValueError):
        noise.slow_phase_noise([1.0, 2.0], np.ones(4), np.ones((4, 3)))


def test_tuning_noise_is_kvco_over_f_squared():
    assert noise.tuning_phase_noise([1e6], [1e-16], 50e6)[0] == pytest.approx(1e-16 * 50 ** 2)


# LOOP-SIDE SOURCES

def test_pump_noise_refers_to_the_reference_phase():
    assert noise.pump_phase_noise([1e-22], 300e-6)[0] == pytest.approx(1e-22 * (2 * np.pi / 300e-6) ** 2)


def test_white_pump_noise_is_weighted_by_the_on_time():
    source = np.geomspace(1e3, 1e11, 200)
    gated = noise.gated([1e5, 1e6, 3e7], source, np.full(200, 4e-22), 0.045, 1e8)
    assert gated == pytest.approx(np.full(3, 0.045 * 4e-22), rel=0.02)


def test_slow_pump_noise_is_weighted_by_the_on_time_squared():
    source = np.geomspace(1e3, 1e11, 400)
    slow = 4e-22 / (1 + (source / 1e6) ** 2)
    gated = noise.gated([1e4, 1e5], source, slow, 0.045, 1e8)
    assert gated == pytest.approx(0.045 ** 2 * 4e-22 / (1 + (np.array([1e4, 1e5]) / 1e6) ** 2), rel=0.02)


def test_gated_refuses_a_duty_outside_the_period():
    with pytest.raises(ValueError):
        noise.gated([1e6], [1e3, 1e9], [1.0, 1.0], 1.5, 1e8)


# EDGES

def test_edge_variance_of_a_known_node():
    # 1e-22 A^2/Hz into 20 fF slewing 2e10 V/s over 1.8 V: window 45 ps, charge variance 2.25e-33 C^2
    variance = noise.edge_variance(1e-22, 20e-15, -2e10, 1.8)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(0.5e-22 * 45e-12) / (20e-15 * 2e10), rel=1e-9)


def test_edge_flicker_holds_over_the_transition():
    assert noise.edge_flicker([1e-20], 20e-15, 2e10, 1.8)[0] == pytest.approx(1e-20 * (45e-12 / 4e-4) ** 2)


def test_sampled_density_spreads_the_variance_to_half_the_rate():
    density = noise.sampled_density(1e-26, 1e8, np.array([1e4, 4e7]))
    assert density == pytest.approx(np.full(2, 2e-34))
    with pytest.raises(ValueError):
        noise.sampled_density(1e-26, 1e8, np.array([6e7]))


def test_timing_to_phase():
    assert noise.timing_phase_noise([1e-30], CARRIER)[0] == pytest.approx(1e-30 * (2 * np.pi * CARRIER) ** 2)


# SHAPING AND INTEGRATION

def test_flat_source_through_a_first_order_loop_integrates_to_the_hand_value():
    frequency = noise.offsets()
    corner, level = 3e6, 1e-12
    transfer = 1 / (1 + 1j * frequency / corner)
    density = noise.shaped(np.full_like(frequency, level), transfer)
    result = noise.integrated_jitter(frequency, {"flat": density}, CARRIER)
    power = level * corner * (math.atan(40e6 / corner) - math.atan(10e3 / corner))
    assert result["flat"] == pytest.approx(math.sqrt(power) / (2 * np.pi * CARRIER), rel=1e-3)
    assert result["total"] == result["flat"]


def test_flat_source_through_the_model_closed_loop_matches_its_own_integral():
    from model import loop

    frequency = noise.offsets(per_decade=400)
    closed = loop.closed_loop(frequency, 300e-6, 55e6, 32, 30e3, 10e-12, 0.7e-12)
    density = noise.shaped(np.full_like(frequency, 1e-16), closed / 32)
    result = noise.integrated_jitter(frequency, {"reference": density}, CARRIER)
    fine = np.geomspace(10e3, 40e6, 200000)
    hand = np.trapezoid(1e-16 * np.abs(loop.closed_loop(fine, 300e-6, 55e6, 32, 30e3, 10e-12, 0.7e-12) / 32) ** 2, fine)
    assert result["reference"] == pytest.approx(math.sqrt(hand) / (2 * np.pi * CARRIER), rel=1e-3)


def test_sources_add_in_variance():
    frequency = noise.offsets()
    result = noise.integrated_jitter(frequency, {"a": np.full_like(frequency, 4e-12),
                                                 "b": np.full_like(frequency, 1e-12)}, CARRIER)
    assert result["a"] == pytest.approx(2 * result["b"])
    assert result["total"] == pytest.approx(math.sqrt(5) * result["b"])


@pytest.mark.parametrize("frequency", [np.geomspace(20e3, 40e6, 50), np.geomspace(10e3, 20e6, 50)])
def test_integration_needs_the_whole_band(frequency):
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency, {"a": np.ones_like(frequency)}, CARRIER)


@pytest.mark.parametrize("density", [None, "nan", "negative", "short"])
def test_integration_refuses_garbled_densities(density):
    frequency = noise.offsets()
    values = {"nan": np.full_like(frequency, np.nan), "negative": -np.ones_like(frequency),
              "short": np.ones(10), None: None}[density]
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency, {} if values is None else {"a": values}, CARRIER)


def test_dbc_is_half_the_one_sided_density():
    assert noise.dbc([2e-12])[0] == pytest.approx(-120.0)


# KICK MEASUREMENT

def _crossings(shifts, kicks, period=312.5e-12, ratio=0.7, drift=2e-4, count=260):
    """Crossing times of a drifting oscillator with a lasting shift and a settling tail after each kick."""
    index = np.arange(count)
    times = index * period / 2 * (1 + drift * index / count)
    rising = index % 2 == 0
    for shift, kick in zip(shifts, kicks):
        after = times > kick + 10e-12
        since = np.cumsum(after) - 1
        settle = 0.4 * shift * ratio ** np.maximum(since, 0) * np.where(rising, 1, 0.6)
        times = times + np.where(after, shift + settle, 0)
    return times, rising


@pytest.mark.parametrize("order", [1, -1])
def test_kick_shifts_recover_known_shifts(order):
    period = 312.5e-12
    kicks = 10 * period + np.arange(6) * 4.3 * period
    shifts = np.array([0.8e-12, -1.1e-12, 0.3e-12, -0.2e-12, 1.2e-12, -0.9e-12])[::order]
    times, rising = _crossings(shifts, kicks)
    found, ratio, residual = bench.kick_shifts(times, rising, kicks, 10e-12)
    assert found == pytest.approx(shifts, abs=2e-15)
    assert ratio == pytest.approx(0.7, abs=0.011)


def test_kick_shifts_refuse_kicks_too_close():
    period = 312.5e-12
    kicks = np.array([10 * period, 10.5 * period])
    times, rising = _crossings([1e-12, 1e-12], kicks)
    with pytest.raises(measure.MeasureError):
        bench.kick_shifts(times, rising, kicks, 10e-12)


def test_kick_shifts_refuse_garbled_crossings():
    times, rising = _crossings([1e-12], [5e-9])
    times[40] = np.nan
    with pytest.raises(measure.MeasureError):
        bench.kick_shifts(times, rising, [5e-9], 10e-12)


def test_kick_phases_and_gap():
    rises = np.arange(10) * 1e-9
    phases = bench.kick_phases(rises, 1e-9, [2.25e-9, 5.5e-9])
    assert phases == pytest.approx([np.pi / 2, np.pi])
    assert bench.largest_gap([0.0, np.pi]) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        bench.kick_phases(rises, 1e-9, [-1e-9])


def test_kick_times_fill_one_cycle():
    period = 312.5e-12
    kicks = bench.kick_times(period)
    phases = 2 * np.pi * ((kicks - kicks[0]) / period % 1)
    assert bench.largest_gap(phases) < bench.MAX_GAP
    assert np.min(np.diff(kicks)) > (bench.KICK_SPACING - 1) * period


def _tank(frequencies, stop=6e-9, step=1e-12, switch=3e-9):
    """ta and tb of a tank at frequencies[0] up to switch and at frequencies[-1] after it, phase continuous."""
    moments = np.arange(0.0, stop, step)
    rate = np.where(moments < switch, frequencies[0], frequencies[-1])
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * step)])
    tank = 1.2 * np.sin(phase)
    return {"time": moments, "v(ta)": 0.97 + tank / 2, "v(tb)": 0.97 - tank / 2}


@pytest.mark.parametrize("frequency", [3.2e9, 1.6e9])
def test_tank_period_reads_the_deck_period(frequency):
    assert bench.tank_period(_tank([frequency])) == pytest.approx(1 / frequency, rel=1e-4)


@pytest.mark.parametrize("frequencies", [(3.0e9, 3.2e9), (3.2e9, 3.0e9)])
def test_tank_period_reads_only_from_its_start(frequencies):
    assert bench.tank_period(_tank(frequencies), start=3.05e-9) == pytest.approx(1 / frequencies[1], rel=1e-4)


def test_tank_period_refuses_a_missing_or_garbled_run():
    table = _tank([3.2e9])
    with pytest.raises(measure.MeasureError):
        bench.tank_period({"time": table["time"], "v(ta)": table["v(ta)"]})
    with pytest.raises(measure.MeasureError):
        bench.tank_period(_tank([3.2e9], stop=3.5e-9))
    table["v(tb)"][4000] = np.nan
    with pytest.raises(measure.MeasureError):
        bench.tank_period(table)


def test_kicks_spaced_by_a_period_off_by_a_few_tenths_of_a_percent_leave_a_gap():
    # A deck at 3.1872 GHz kicked at the spacing of a 3.200 GHz curve leaves a gap of 0.164 cycle.
    period = 1 / 3.1872e9
    rises = np.arange(200) * period
    curve = bench.kick_phases(rises, period, bench.kick_times(1 / 3.2e9))
    own = bench.kick_phases(rises, period, bench.kick_times(period))
    assert bench.largest_gap(curve) > bench.MAX_GAP
    assert bench.largest_gap(own) < bench.MAX_GAP


def _isf_table(decks, offset=0.0):
    """A stand-in isf.txt holding every net that the last deck saves, the tail gate offset from ib_vco."""
    saved = re.search(r"(?m)^save (.*)$", decks[-1])[1].split()
    table = {"time": np.linspace(0, 40e-9, 5), **{name: np.full(5, 0.9) for name in saved}}
    table["v(xvco.gate)"] = table["v(ibvco)"] + offset
    return table


def test_isf_run_spaces_the_kicks_by_the_deck_period_and_starts_the_gate(monkeypatch, tmp_path):
    decks = []
    start = bench.DeckStart(0.3141e-9, 0.93, -0.0337, 0.0)
    monkeypatch.setattr(bench, "deck_start", lambda band, vctrl, place: start)
    monkeypatch.setattr(bench, "_run", lambda body, name, place, **options: decks.append(body) or "")
    monkeypatch.setattr(bench, "read_table", lambda path: _isf_table(decks))
    _, kicks, _ = bench.isf_run(27, 0.85, tmp_path)
    assert kicks == pytest.approx(bench.kick_times(0.3141e-9))
    assert bench.kick_source(kicks) in decks[-1]
    assert "alterparam gateop=0.93\n" in decks[-1] and "alterparam gateshift=-0.0337\n" in decks[-1]


@pytest.mark.parametrize("offset", [0.6e-3, -0.6e-3])
def test_isf_run_refuses_a_gate_off_ib_either_way(monkeypatch, tmp_path, offset):
    decks = []
    monkeypatch.setattr(bench, "deck_start", lambda band, vctrl, place: bench.DeckStart(0.3141e-9, 0.93, -0.03, 0.0))
    monkeypatch.setattr(bench, "_run", lambda body, name, place, **options: decks.append(body) or "")
    monkeypatch.setattr(bench, "read_table", lambda path: _isf_table(decks, offset))
    with pytest.raises(bench.NoiseError):
        bench.isf_run(27, 0.85, tmp_path)
    monkeypatch.setattr(bench, "deck_start", lambda band, vctrl, place: bench.DeckStart(0.3141e-9, 0.93, -0.03, offset))
    monkeypatch.setattr(bench, "read_table", lambda path: _isf_table(decks))
    with pytest.raises(bench.NoiseError):
        bench.isf_run(27, 0.85, tmp_path)


def _start_run(tmp_path, decks, log="gate_op = 0.93\ngate_shift = -0.0337\n", offset=0.02e-3):
    def run(body, name, place, **options):
        decks.append(body)
        table = _tank([3.1e9])
        ib = np.full_like(table["time"], 0.93)
        np.savetxt(tmp_path / "period.txt",
                   np.column_stack([table["time"], table["v(ta)"], table["v(tb)"], ib + offset, ib]),
                   header="time v(ta) v(tb) v(xvco.gate) v(ibvco)", comments=" ")
        return log
    return run


def test_deck_start_reads_period_and_gate_from_unkicked_runs(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(bench, "_run", _start_run(tmp_path, decks))
    start = bench.deck_start(27, 0.85, tmp_path)
    assert start.period == pytest.approx(1 / 3.1e9, rel=1e-4)
    assert (start.gate_op, start.gate_shift) == (0.93, -0.0337)
    assert start.gate_offset == pytest.approx(0.02e-3, rel=1e-6)
    assert "ikick" not in decks[0] and "{kicks}" not in decks[0]
    stops = [float(stop) for stop in re.findall(r"(?m)^tran \S+ (\S+)", decks[0])]
    assert stops == pytest.approx([bench.KICK_START + 1e-9] * 3)
    assert decks[0].index("alterparam gateshift = $&gate_shift") > decks[0].index("let gate_shift")


def test_deck_start_refuses_a_log_without_the_gate(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "_run", _start_run(tmp_path, [], log="gate_op = 0.93\n"))
    with pytest.raises(bench.NoiseError):
        bench.deck_start(27, 0.85, tmp_path)


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3, 0.8e-3])
def test_gate_offset_is_the_mean_from_its_start(offset):
    moments = np.linspace(0, 10e-9, 1001)
    ib = np.full_like(moments, 0.94)
    gate = ib + np.where(moments < 4e-9, 0.05, offset) + 2e-3 * np.sin(2 * np.pi * 6.4e9 * moments)
    table = {"time": moments, "v(xvco.gate)": gate, "v(ibvco)": ib}
    assert bench.gate_offset(table, 4e-9) == pytest.approx(offset, abs=2e-5)


def test_gate_offset_refuses_missing_or_garbled_vectors():
    moments = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        bench.gate_offset({"time": moments, "v(ibvco)": moments}, 0.0)
    gate = np.full_like(moments, 0.9)
    gate[60] = np.nan
    with pytest.raises(measure.MeasureError):
        bench.gate_offset({"time": moments, "v(xvco.gate)": gate, "v(ibvco)": moments}, 4e-9)
    with pytest.raises(measure.MeasureError):
        bench.gate_offset({"time": moments, "v(xvco.gate)": moments, "v(ibvco)": moments}, 20e-9)


def _kicked_sine(gamma_a, frequency=3.2e9, peak=1.2, charge=30e-15, step=0.5e-12, drift=None):
    """A tank waveform that moves its phase by Gamma_a(x) q / q_max at each kick into ta, with no settling,
    and drift(time) added to its phase."""
    period = 1 / frequency
    kicks = bench.kick_times(period)
    q_max = bench.tank_charge(frequency, peak, 2e-9)
    moments = np.arange(bench.ISF_SAVE_FROM, kicks[-1] + bench.ISF_TAIL * period, step)
    phase = 2 * np.pi * frequency * moments + (drift(moments) if drift else 0.0)
    for kick in kicks:
        before = moments <= kick
        x = (phase[before][-1] + 2 * np.pi * frequency * (kick - moments[before][-1])) % (2 * np.pi)
        phase = phase + np.where(moments > kick, gamma_a(x) * charge / q_max, 0.0)
    tank = peak * np.sin(phase)
    return {"time": moments, "v(ta)": 0.9 + tank / 2, "v(tb)": 0.9 - tank / 2}, kicks


@pytest.mark.parametrize("scale", [1.0, 0.5])
def test_sensitivity_of_a_sine_isf(scale):
    table, kicks = _kicked_sine(lambda x: scale / 2 * np.cos(x))
    isf = bench.sensitivity(table, kicks, 2e-9)
    assert isf.gamma_rms == pytest.approx(scale / math.sqrt(2), rel=0.02)
    assert isf.common_dc == pytest.approx(0.0, abs=0.01)
    assert isf.gamma_a(np.array([0.0]))[0] == pytest.approx(scale / 2, rel=0.03)
    assert isf.gamma_b(np.array([0.0]))[0] == pytest.approx(-scale / 2, rel=0.03)
    assert isf.frequency == pytest.approx(3.2e9, rel=1e-4)


def test_sensitivity_splits_common_mode_from_differential():
    table, kicks = _kicked_sine(lambda x: 0.1 + 0.5 * np.cos(x) + 0.2 * np.cos(2 * x))
    isf = bench.sensitivity(table, kicks, 2e-9)
    assert isf.common_dc == pytest.approx(0.2, abs=0.01)
    assert isf.gamma_rms == pytest.approx(1 / math.sqrt(2), rel=0.02)


def test_sensitivity_sign_follows_the_kick():
    table, kicks = _kicked_sine(lambda x: -0.5 * np.cos(x))
    isf = bench.sensitivity(table, kicks, 2e-9)
    assert isf.gamma_a(np.array([0.0]))[0] == pytest.approx(-0.5, rel=0.03)


# FREE-RUNNING LEVEL

def _free(level_at_1mhz, offsets=None):
    offsets = noise.offsets() if offsets is None else offsets
    density = 2 * 10 ** (level_at_1mhz / 10) * (1e6 / offsets) ** 2
    return offsets, {bench.OSCILLATOR: 0.75 * density, bench.BIAS: 0.25 * density}


def test_free_running_level_at_1_mhz_between_grid_points():
    offsets, free = _free(-108.3)
    assert not np.any(np.isclose(offsets, 1e6, rtol=1e-6))
    assert bench.free_running_dbc(offsets, free) == pytest.approx(-108.3, abs=1e-6)


def test_free_running_level_adds_both_sources():
    offsets, free = _free(-108.3)
    doubled = {bench.OSCILLATOR: 2 * free[bench.OSCILLATOR], bench.BIAS: free[bench.BIAS]}
    alone = {bench.OSCILLATOR: free[bench.OSCILLATOR], bench.BIAS: np.full_like(offsets, 1e-300)}
    assert bench.free_running_dbc(offsets, doubled) == pytest.approx(-108.3 + 10 * np.log10(1.75), abs=1e-6)
    assert bench.free_running_dbc(offsets, alone) == pytest.approx(-108.3 + 10 * np.log10(0.75), abs=1e-6)


def test_free_running_level_refuses_missing_or_garbled_input():
    offsets, free = _free(-108.3)
    with pytest.raises(bench.NoiseError):
        bench.free_running_dbc(offsets, {bench.OSCILLATOR: free[bench.OSCILLATOR]})
    garbled = dict(free)
    garbled[bench.BIAS] = free[bench.BIAS].copy()
    garbled[bench.BIAS][5] = np.nan
    with pytest.raises(bench.NoiseError):
        bench.free_running_dbc(offsets, garbled)
    with pytest.raises(bench.NoiseError):
        bench.free_running_dbc(offsets[:100], {name: density[:100] for name, density in free.items()})
    with pytest.raises(bench.NoiseError):
        bench.free_running_dbc(offsets, {name: density[:-1] for name, density in free.items()})


def _settling_drift(moments):
    """A 20 MHz frequency offset that dies away in 5 ns, as a slow node of the deck settling."""
    return 2 * np.pi * 20e6 * 5e-9 * (1 - np.exp(-(moments - bench.ISF_SAVE_FROM) / 5e-9))


def test_sensitivity_follows_a_settling_drift_at_the_bench_degree():
    table, kicks = _kicked_sine(lambda x: 0.5 * np.cos(x), drift=_settling_drift)
    isf = bench.sensitivity(table, kicks, 2e-9)
    assert isf.gamma_rms == pytest.approx(1 / math.sqrt(2), rel=0.03)


def test_sensitivity_refuses_a_drift_fit_that_has_not_converged():
    table, kicks = _kicked_sine(lambda x: 0.5 * np.cos(x), drift=_settling_drift)
    with pytest.raises(measure.MeasureError, match="not converged"):
        bench.sensitivity(table, kicks, 2e-9, degree=2)


# SLOW DRIVE SIGNS

def test_slow_sign_of_pair_tail_and_bias_devices():
    assert bench.slow_sign(("vdd", "ta"), 0.3, -0.2, 0.1) == 1
    assert bench.slow_sign(("ta", "xvco.tail"), 0.3, -0.2, 0.1) == -1
    assert bench.slow_sign(("tb", "xvco.tail"), 0.3, -0.2, 0.1) == 1
    assert bench.slow_sign(("xvco.tail", "0"), 0.3, -0.2, -0.1) == 1
    assert bench.slow_sign(("xbias.vp", "vdd"), 0.3, -0.2, -0.1) == -1
    assert bench.slow_sign(None, 0.3, -0.2, 0.1) == 1


def test_device_terminals_take_drain_and_source():
    text = "xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ibvco 0 vco\nxcoil ta tb 0 coil"
    terminals = bench.device_terminals(text, ["xvco", "xcoil"])
    assert terminals["xvco.xmn1"] == ("ta", "xvco.tail")
    assert terminals["xvco.xmtail"] == ("xvco.tail", "xvco.tsource")
    assert terminals["xcoil.r1"] == ("xcoil.mid", "tb")


# NOISE TABLES AND CELLS

def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 oops\n")
    with pytest.raises(measure.MeasureError):
        bench.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" frequency onoise_spectrum\n 1e3\n")
    with pytest.raises(measure.MeasureError):
        bench.read_table(short)


def test_device_densities_split_flicker_from_the_total():
    table = {"frequency": np.array([1e3, 1e6]),
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8": np.array([3e-11, 1e-11]),
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([2e-11, 1e-13]),
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id": np.array([1e-11, 1e-11]),
             "onoise_r1": np.array([4e-12, 4e-12]),
             "onoise_r1_thermal": np.array([4e-12, 4e-12]),
             "onoise_spectrum": np.array([3.1e-11, 1.1e-11])}
    devices = bench.device_densities(table)
    assert set(devices) == {"m.xa.xm1.msky130_fd_pr__nfet_01v8", "r1"}
    total, flicker = devices["m.xa.xm1.msky130_fd_pr__nfet_01v8"]
    assert total == pytest.approx([9e-22, 1e-22])
    assert flicker == pytest.approx([4e-22, 1e-26])
    assert devices["r1"][1] == pytest.approx([0.0, 0.0])


def test_device_densities_refuse_a_table_without_devices():
    with pytest.raises(measure.MeasureError):
        bench.device_densities({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_cell_nodes_of_the_retiming_flop():
    ports, internal = bench.cell_nodes("retime_ff")
    assert ports == ["vdd", "vss", "clk", "d", "q"]
    assert {"a", "b", "x", "s1", "s3", "s4"} <= set(internal)
    assert not set(ports) & set(internal)


def test_instance_map_names_internal_nodes_by_instance():
    cell, mapping = bench.instance_map("xr vdd 0 clk data fb retime_ff $ note", "xr")
    assert cell == "retime_ff"
    assert mapping["d"] == "data" and mapping["vss"] == "0" and mapping["x"] == "xr.x"
    with pytest.raises(bench.NoiseError):
        bench.instance_map("xr vdd 0 clk fb retime_ff", "xr")
    with pytest.raises(bench.NoiseError):
        bench.instance_map("xr vdd 0 clk data fb retime_ff", "xq")


def test_trace_path_walks_back_to_the_causing_edge():
    moments = np.linspace(0, 4e-9, 4001)
    clock = 1.8 * (np.sin(2 * np.pi * 1e9 * moments) > 0)
    clock = np.convolve(clock, np.ones(21) / 21, mode="same")
    output = np.interp(moments - 60e-12, moments, 1.8 - clock)
    _, mapping = bench.instance_map("xr vdd 0 clk d q retime_ff", "xr")
    table = {"time": moments, "v(clk)": clock, "v(q)": output, "v(d)": np.zeros_like(moments)}
    table.update({f"v({net})": np.full_like(moments, 0.5) for node, net in mapping.items() if net.startswith("xr.")})
    path = [("xr", ("clk",)), ("xr", ("q",))]
    stages = bench.trace_path(table, "xr vdd 0 clk d q retime_ff", path, 2.2e-9, 1e-9, 1.8)
    assert stages[1].slew > 0 and stages[0].slew < 0
    assert stages[1].time - stages[0].time == pytest.approx(60e-12, abs=2e-12)
    assert stages[1].bias["vdd"] == 1.8 and stages[1].bias["x"] == 0.5


def test_phase_noise_curves_add_the_sources():
    offsets = noise.offsets(per_decade=10)
    sources = {"a": np.full_like(offsets, 2e-12), "b": np.full_like(offsets, 2e-12)}
    result = bench.Estimate(offsets, sources, {}, None, {})
    frequency, curves = bench.phase_noise(result)
    assert frequency is offsets
    assert curves["a"] == pytest.approx(np.full_like(offsets, -120.0))
    assert curves["total"] == pytest.approx(np.full_like(offsets, -120.0 + 10 * np.log10(2)))


# REPORT

def test_report_prints_each_source_and_the_free_running_level_as_estimates(capsys):
    offsets, free = _free(-110.0)
    jitter = {name: 0.1e-12 for name in bench.SOURCES}
    jitter["total"] = math.sqrt(len(bench.SOURCES)) * 0.1e-12
    isf = bench.Sensitivity(3.2e9, 1.2, 1.6e-12, np.linspace(0, 6, 24), np.zeros(24), np.zeros(9), 0.7, 1e-14,
                            0.0, 1 / 3.2e9)
    details = {"devices": {"xvco.xmtail": 0.08e-12, "total": 0.1e-12}, "parts": {"oscillator: tank": 0.1e-12},
               "free": free}
    bench.report(bench.Estimate(offsets, {}, jitter, isf, details), 12.0)
    out = capsys.readouterr().out
    for name in bench.SOURCES:
        assert f"# estimate, {name}: 0.100 ps rms" in out
    assert "# estimate, free-running oscillator at 1 MHz: -110.0 dBc/Hz, from .noise and the impulse sensitivity" in out
    assert "free_running_dbc_hz = -110\n" in out and "jitter_ps = 0.244949\n" in out
