import dataclasses
import re

import numpy as np
import pytest

from mercer import ROOT, sim
from mercer.bench import character, deck
from mercer.measure import MeasureError
from model import loop

VDD = 1.8


# BAND CHOICE AND LOCK POINT

def _bands(code):
    return 3.46e9 - code * 8e6


@pytest.mark.parametrize("target", [3.2e9, 3.204e9, 3.1e9, 3.5e9, 3.46e9 - 63 * 8e6 + 1e6])
def test_band_choice_is_nearest_within_seven_trials(target):
    calls = []
    code, known = character.choose_band(lambda code: calls.append(code) or _bands(code), target)
    best = min(range(64), key=lambda candidate: abs(_bands(candidate) - target))
    assert abs(_bands(code) - target) == pytest.approx(abs(_bands(best) - target))
    assert len(calls) <= 7 and len(calls) == len(set(calls))
    assert known == {call: _bands(call) for call in calls}


def test_band_choice_prefers_the_slower_band_when_nearer():
    code, _ = character.choose_band(_bands, _bands(20) - 5e6)
    assert code == 21
    code, _ = character.choose_band(_bands, _bands(20) - 3e6)
    assert code == 20


def test_band_choice_runs_the_msb_first_and_code_0_only_when_every_bit_cleared():
    calls = []
    character.choose_band(lambda code: calls.append(code) or _bands(code), _bands(20) - 1e6)
    assert calls[:2] == [32, 16] and 0 not in calls
    calls = []
    code, _ = character.choose_band(lambda code: calls.append(code) or _bands(code), 3.47e9)
    assert calls == [32, 16, 8, 4, 2, 1, 0] and code == 0


def test_lock_point_and_gain():
    vctrl = np.arange(0, 1.85, 0.1)
    frequency = 3.15e9 + 55e6 * vctrl
    point, gain = character.lock_point(vctrl, frequency, 3.2e9)
    assert point == pytest.approx(50 / 55, rel=1e-6)
    assert gain == pytest.approx(55e6)
    point, gain = character.lock_point(vctrl, 3.25e9 - 55e6 * vctrl, 3.2e9)
    assert gain == pytest.approx(-55e6)


def test_lock_point_missing_the_target_raises():
    vctrl = np.arange(0, 1.85, 0.1)
    with pytest.raises(MeasureError):
        character.lock_point(vctrl, 3.3e9 + 55e6 * vctrl, 3.2e9)
    with pytest.raises(MeasureError):
        character.lock_point(vctrl[::-1], 3.15e9 + 55e6 * vctrl, 3.2e9)


# ONE RUN OF THE LOADED DECK

def _run(frequency=3.2e9, delay=186e-12, vctrl=0.93, span=6e-9, step=1e-12, clock_divide=2, currents=None):
    time = np.arange(0.0, span, step)
    tank = 0.6 * np.sin(2 * np.pi * frequency * time)
    phase = (time - delay) * frequency / clock_divide % 1.0
    clock = np.where((time >= delay) & (phase < 0.5), VDD, 0.0)
    vectors = {"time": time, "v(ta)": 0.97 + tank, "v(tb)": 0.97 - tank, "v(clk)": clock,
               "v(vctrl)": np.full_like(time, vctrl), "v(xvco.tail)": np.where(time < 3e-9, 0.4, 0.55)}
    currents = currents or {}
    for block, source in character.SUPPLIES.items():
        vectors[f"i({source})"] = np.full_like(time, -currents.get(block, 1e-3))
    return vectors


def test_point_reads_frequency_delay_vctrl_and_powers():
    currents = {block: (index + 1) * 1e-3 for index, block in enumerate(character.SUPPLIES)}
    found = character.measure_point(_run(currents=currents), VDD, 8)
    assert found["frequency"] == pytest.approx(3.2e9, rel=1e-5)
    assert found["clock_delay"] == pytest.approx(186e-12, abs=2e-12)
    assert found["vctrl"] == pytest.approx(0.93)
    assert found["amplitude"] == pytest.approx(1.2, rel=1e-3)
    assert found["tail"] == pytest.approx(0.55)
    for block, current in currents.items():
        assert found["powers"][block] == pytest.approx(current * VDD, rel=1e-6)


def test_point_delay_tells_a_late_clock_from_an_early_one():
    late = character.measure_point(_run(delay=240e-12), VDD, 8)["clock_delay"]
    early = character.measure_point(_run(delay=60e-12), VDD, 8)["clock_delay"]
    assert late == pytest.approx(240e-12, abs=2e-12) and early == pytest.approx(60e-12, abs=2e-12)


def test_point_needs_a_running_divider():
    with pytest.raises(MeasureError, match="divider"):
        character.measure_point(_run(clock_divide=4), VDD, 8)
    vectors = _run()
    vectors["v(clk)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="divider"):
        character.measure_point(vectors, VDD, 8)


def test_point_rejects_a_quiet_or_garbled_tank():
    vectors = _run()
    vectors["v(ta)"] = vectors["v(tb)"] + 0.01
    with pytest.raises(MeasureError):
        character.measure_point(vectors, VDD, 8)
    vectors = _run()
    vectors["v(ta)"][500] = np.nan
    with pytest.raises(MeasureError):
        character.measure_point(vectors, VDD, 8)


def test_mean_over_and_the_line_through_two_points():
    time = np.linspace(0, 1e-9, 101)
    assert character.mean_over(time, 2 * time / 1e-9, 0.0, 1e-9) == pytest.approx(1.0)
    assert character.mean_over(time, 2 * time / 1e-9, 0.5e-9, 1e-9) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        character.mean_over(time, time, 0.3e-9, 0.3e-9)
    assert character.through((0.85, 3.19e9), (0.95, 3.21e9), 0.9) == pytest.approx(3.2e9)
    assert character.through((0.95, 3.21e9), (0.85, 3.19e9), 0.99) == pytest.approx(3.218e9)
    with pytest.raises(MeasureError):
        character.through((0.9, 3.19e9), (0.9, 3.21e9), 0.9)


# DECKS

def test_loaded_deck_sets_each_point():
    text = character.loaded_deck([(37, 0.5), (2, 1.3)])
    assert text.count("wrdata point") == 2 and text.count(" op\n") + text.count("\nop\n") == 1
    assert "alterparam code5=1" in text and "alterparam code0=1" in text and "alterparam vstart=1.3" in text
    assert "{control}" not in text and re.search(r"tran 3\.1e-12 6\.1e-09 4\.5e-09 3\.1e-12", text)
    assert text.count("alterparam tail = $&tail_mean") == 3
    with pytest.raises(ValueError):
        character.loaded_deck([(64, 0.9)])


def test_loaded_deck_starts_from_a_given_tail_without_a_warm_up():
    text = character.loaded_deck([(37, 0.5)], begin=(0.973, 0.556))
    assert "alterparam common=0.973" in text and "alterparam tail=0.556" in text
    assert "\nop\n" not in text and text.count("\ntran ") == 1


def _instances(text):
    lines = [line.split("$")[0].split() for line in text.split("\n")]
    return {words[0]: words[1:] for words in lines if words and words[0][0] in "xrc" and words[0][0:2] != "cw"}


def test_loaded_deck_is_wired_as_the_top_level():
    top = (ROOT / "cells/pll.sp").read_text()
    top = top[top.index("\n", top.index(".subckt pll")):top.index(".ends pll")]
    loaded = deck.body(character.LOADED)
    supplies = set(re.findall(r"^v\w+ (vdd\w*) 0 \{vdd\}", loaded, re.M))

    def rename(words):
        return ["vdd" if word in supplies else "vss" if word == "0" else word for word in words]

    expected, found = _instances(top), {name: rename(words) for name, words in _instances(loaded).items()}
    left_out = {"xpfd", "xcp", "xlock", "xwindow", "xcount"}
    changed = {"xbias": {2}, "xdiv2": {3}, "xretime": {3}}
    for name, words in expected.items():
        if name in left_out:
            continue
        assert name in found, f"{name} is missing from the loaded deck"
        assert len(found[name]) == len(words) and found[name][-1] == words[-1], name
        differing = {index for index, (want, have) in enumerate(zip(words, found[name])) if want != have}
        assert differing <= changed.get(name, set()), f"{name}: ports {sorted(differing)} differ"


def test_impedance_control_sweeps_each_rsel_code():
    text = character._impedance_control([0, 5], 27, 0.93)
    assert text.count("ac dec") == 2 and "wrdata impedance5.txt" in text
    assert "alterparam rbit2=1" in text and "alterparam rbit0=1" in text and "alterparam vlock=0.93" in text
    assert "alterparam code4=1" in text and "alterparam code2=0" in text
    with pytest.raises(ValueError):
        character.filter_impedance(None, 27, 0.9, [8])


# FILTER FIT

def test_filter_fit_recovers_a_known_network(tmp_path):
    frequency = np.geomspace(10e3, 20e6, 60)
    impedance = loop.impedance(frequency, 30e3, 10e-12, 0.8e-12)
    np.savetxt(tmp_path / "impedance3.txt", np.column_stack([frequency, impedance.real, impedance.imag]))
    read = character.read_impedance(tmp_path / "impedance3.txt")
    r, c1, c2, zero, pole = character.filter_figures({3: read})[3]
    assert (r, c1, c2) == pytest.approx((30e3, 10e-12, 0.8e-12), rel=1e-4)
    assert zero == pytest.approx(1 / (2 * np.pi * 30e3 * 10e-12), rel=1e-4)
    assert pole == pytest.approx(10.8e-12 / (2 * np.pi * 30e3 * 10e-12 * 0.8e-12), rel=1e-4)
    doubled = loop.impedance(frequency, 60e3, 10e-12, 0.8e-12)
    assert character.filter_figures({3: (frequency, doubled)})[3][0] == pytest.approx(60e3, rel=1e-4)


def test_impedance_file_missing_or_garbled_raises(tmp_path):
    with pytest.raises(MeasureError):
        character.read_impedance(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("1e4 3e4 -1e6\n2e4 oops -5e5\n")
    with pytest.raises(MeasureError):
        character.read_impedance(tmp_path / "garbled.txt")


# SEARCH AND CURVES ON A STAND-IN DECK

class _Deck:
    """Stands in for loaded_points: 3.2 GHz + 60 MHz/V about 0.9 V less 8 MHz a code, vctrl lifted by 70 mV."""

    def __init__(self, lift=0.07):
        self.lift, self.requests = lift, []

    def __call__(self, requests, place, *arguments, **keywords):
        self.requests.append(list(requests))
        return [character.Point(code, preset, preset + self.lift, 3.2e9 + 60e6 * (preset + self.lift - 0.9) - 8e6 * (code - 27),
                                1.2, 186e-12, {}) for code, preset in requests]


def test_midrail_reads_the_line_through_two_points(monkeypatch, tmp_path):
    stand_in = _Deck()
    monkeypatch.setattr(character, "loaded_points", stand_in)
    midrail = character.MidRail(tmp_path, VDD)
    assert midrail(27) == pytest.approx(3.2e9)
    assert midrail(26) == pytest.approx(3.208e9)
    assert [preset for _, preset in stand_in.requests[1]] == pytest.approx([0.78, 0.88])
    assert midrail.offset(26) == pytest.approx(0.05)


def test_midrail_single_points_land_on_mid_rail_after_the_first_band(monkeypatch, tmp_path):
    stand_in = _Deck()
    monkeypatch.setattr(character, "loaded_points", stand_in)
    midrail = character.MidRail(tmp_path, VDD, pair=False)
    midrail(32)
    assert len(stand_in.requests[0]) == 2
    assert midrail(20) == pytest.approx(3.2e9 + 56e6)
    assert [preset for _, preset in stand_in.requests[1]] == pytest.approx([0.83])
    band, known = character.choose_band(midrail, 3.2e9)
    assert band == 27 and known[27] == pytest.approx(3.2e9)


def test_band_curves_keep_the_settled_vctrl(monkeypatch, tmp_path):
    monkeypatch.setattr(character, "loaded_points", _Deck())
    curves = character.band_curves([27, 27, 30], tmp_path, 1.71)
    assert sorted(curves) == [27, 30]
    vctrl, hz = curves[27]
    assert vctrl[0] == pytest.approx(0.07) and vctrl[-1] == pytest.approx(1.78) and len(vctrl) == 18
    assert hz[9] - hz[8] == pytest.approx(6e6)


def test_band_curves_refuse_a_vctrl_that_falls(monkeypatch, tmp_path):
    class Falling(_Deck):
        def __call__(self, requests, place, *arguments, **keywords):
            return [dataclasses.replace(point, vctrl=2.0 - point.preset) for point in super().__call__(requests, place)]

    monkeypatch.setattr(character, "loaded_points", Falling())
    with pytest.raises(MeasureError, match="rise"):
        character.band_curves([27], tmp_path, VDD)


# POWERS AND SHORT BENCHES

def _point(**powers):
    return character.Point(27, 0.9, 0.93, 3.2e9, 1.2, 186e-12, powers)


def test_block_powers_add_the_benches_and_leave_out_the_divider_stand_in():
    powers = character.block_powers(_point(vco=4.5e-3, feedback_load=0.1e-3, lf=-1e-9), 0.19e-3, 1.1e-3, 10e-6, 37e-6)
    assert powers == pytest.approx({"vco": 4.5e-3, "lf": 0.0, "feedback_divider": 0.19e-3, "pfd_cp": 1.1e-3,
                                    "lock_win": 10e-6, "vwin": 37e-6})


def test_block_powers_refuse_a_supply_that_takes_power_back():
    with pytest.raises(MeasureError, match="vco"):
        character.block_powers(_point(vco=-2e-3), 0.19e-3, 1.1e-3, 10e-6, 37e-6)
    with pytest.raises(MeasureError, match="pfd_cp"):
        character.block_powers(_point(vco=4.5e-3), 0.19e-3, np.nan, 10e-6, 37e-6)


def test_pump_tables_zero_the_unreachable_rail_only():
    up, down = character.pump_tables([3e-4, 3.1e-4, -1.7e-8], [-1.7e-9, 3e-4, 3.1e-4])
    assert up == pytest.approx([3e-4, 3.1e-4, 0.0]) and down == pytest.approx([0.0, 3e-4, 3.1e-4])
    with pytest.raises(MeasureError, match="DN"):
        character.pump_tables([3e-4, 3e-4], [3e-4, -3e-4])
    with pytest.raises(MeasureError, match="UP"):
        character.pump_tables([np.nan, 3e-4], [3e-4, 3e-4])


def test_deck_figures_need_every_name(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run", lambda *arguments, **keywords: "threshold_ns = 0.52\ncell_uw = failed\n")
    with pytest.raises(sim.SimulationError, match="cell_uw"):
        character.deck_figures(character.LOCKWIN, ["lock_win"], tmp_path, ["threshold_ns", "cell_uw"])
    monkeypatch.setattr(sim, "run", lambda *arguments, **keywords: "threshold_ns = 0.52\ncell_uw = 10.4\n")
    assert character.deck_figures(character.LOCKWIN, ["lock_win"], tmp_path, ["threshold_ns", "cell_uw"]) == \
        {"threshold_ns": 0.52, "cell_uw": 10.4}


def test_a_late_loaded_point_runs_again_longer(monkeypatch, tmp_path):
    calls = []

    def spread(requests, place, stop, start, periods, begin):
        calls.append((list(requests), stop))
        return [MeasureError("amplitude still moving") if stop == character.POINT_STOP and code == 58
                else _point(vco=4.5e-3) for code, _ in requests]

    monkeypatch.setattr(character, "_spread", spread)
    assert len(character.loaded_points([(57, 0.5), (58, 0.5)], tmp_path, begin=(1.0, 0.6))) == 2
    assert calls[-1][0] == [(58, 0.5)] and calls[-1][1] > character.POINT_STOP
    monkeypatch.setattr(character, "_spread", lambda requests, *rest: [MeasureError("no oscillation") for _ in requests])
    with pytest.raises(MeasureError, match="band 58"):
        character.loaded_points([(58, 0.5)], tmp_path)


def test_without_a_start_the_first_point_warms_up_alone_and_starts_the_rest(monkeypatch, tmp_path):
    calls = []

    def spread(requests, place, stop, start, periods, begin):
        calls.append((list(requests), begin))
        return [dataclasses.replace(_point(), code=code, preset=preset, tail=0.61, common=1.05) for code, preset in requests]

    monkeypatch.setattr(character, "_spread", spread)
    found = character.loaded_points([(45, 0.85), (45, 0.95), (46, 0.85)], tmp_path)
    assert [point.preset for point in found] == [0.85, 0.95, 0.85]
    assert calls == [([(45, 0.85)], None), ([(45, 0.95), (46, 0.85)], (1.05, 0.61))]
