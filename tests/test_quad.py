import re
import subprocess

import numpy as np
import pytest

from mercer import ROOT
from mercer.bench import quad
from mercer.measure import MeasureError

PERIOD = 625e-12
SUPPLY = 1.8
EDGE = 30e-12


def control_block():
    text = (ROOT / "benches/quad.sp").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.S | re.M)
    assert match, "benches/quad.sp has no control block"
    return re.sub(r"(?m)^\.include (\S+)$", lambda line: (ROOT / line[1]).read_text(), match[0])


def phase_source(name, degrees, duty, until=None):
    delay = 1e-9 + degrees / 360 * PERIOD
    high = duty * PERIOD - EDGE
    if until is None:
        return f"v{name} {name} 0 pulse(0 {SUPPLY} {delay:.6e} {EDGE} {EDGE} {high:.6e} {PERIOD:.6e})"
    points = ["0 0"]
    start = delay
    while start + PERIOD < until:
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {SUPPLY}", f"{start + EDGE + high:.6e} {SUPPLY}",
                   f"{start + 2 * EDGE + high:.6e} 0"]
        start += PERIOD
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def run_measure(tmp_path, phases, divider_load=1000.0):
    """Runs the deck's own measurement on ideal phases given as {name: (degrees, duty)}."""
    lines = ["* quad measurement check", f".param vdd={SUPPLY}", f"vsupply vdd 0 {SUPPLY}", "rsupply vdd 0 1k",
             f"vdivider vdddiv 0 {SUPPLY}", f"rdivider vdddiv 0 {divider_load}"]
    for name in ["vconv0", "vconv90", "vconv180", "vconv270", "vconvclk", "vconvdummy"]:
        lines += [f"{name} {name}n 0 {SUPPLY}", f"r{name} {name}n 0 2k"]
    for name, (degrees, duty, *until) in phases.items():
        lines += [phase_source(name, degrees, duty, *until) if degrees is not None else f"v{name} {name} 0 0",
                  f"r{name} {name} 0 1meg"]
    deck = "\n".join(lines + [control_block(), ".end", ""])
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {}
    for name, number in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log):
        figures.setdefault(name, []).append(float(number))
    return figures, log


def test_known_phases_and_duty(tmp_path):
    figures, _ = run_measure(tmp_path, {"ph0": (0, 0.40), "ph90": (95, 0.50), "ph180": (180, 0.60), "ph270": (266, 0.45)})
    assert figures["ph0_frequency_ghz"] == pytest.approx([1.6], abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx([1 / 3, 5, 0, 4], abs=0.05)
    assert figures["duty_pct"] == pytest.approx([40, 50, 60, 45], abs=0.1)


def test_errors_are_magnitudes_either_way(tmp_path):
    late, _ = run_measure(tmp_path, {"ph0": (0, 0.5), "ph90": (93, 0.5), "ph180": (180, 0.5), "ph270": (270, 0.5)})
    early, _ = run_measure(tmp_path, {"ph0": (0, 0.5), "ph90": (87, 0.5), "ph180": (180, 0.5), "ph270": (270, 0.5)})
    assert late["phase_error_deg"] == pytest.approx([1, 3, 0, 0], abs=0.05)
    assert early["phase_error_deg"] == pytest.approx([1, 3, 0, 0], abs=0.05)


def test_signed_offsets_keep_their_sign(tmp_path):
    figures, _ = run_measure(tmp_path, {"ph0": (0, 0.5), "ph90": (93, 0.5), "ph180": (178, 0.5), "ph270": (266, 0.5)})
    # ph0 sits 1 degree late against the grid that the other three imply
    assert figures["phase_offset_deg"] == pytest.approx([1, 3, -2, -4], abs=0.05)


def test_swapped_phases_are_caught(tmp_path):
    figures, _ = run_measure(tmp_path, {"ph0": (0, 0.5), "ph90": (270, 0.5), "ph180": (180, 0.5), "ph270": (90, 0.5)})
    assert figures["phase_error_deg"][1] == pytest.approx(180, abs=0.1)
    assert figures["phase_error_deg"][3] == pytest.approx(180, abs=0.1)


def test_power_sign_and_scale(tmp_path):
    figures, _ = run_measure(tmp_path, {"ph0": (0, 0.5), "ph90": (90, 0.5), "ph180": (180, 0.5), "ph270": (270, 0.5)})
    assert figures["cml_div2_power_mw"] == pytest.approx([SUPPLY ** 2 / 1000 * 1000], rel=1e-3)
    assert figures["conv_power_mw"] == pytest.approx([SUPPLY ** 2 / 2000 * 1000] * 4, rel=1e-3)
    assert figures["div_conv_power_mw"] == pytest.approx([SUPPLY ** 2 / 2000 * 1000] * 2, rel=1e-3)


def test_missing_phase_prints_no_figures(tmp_path):
    figures, log = run_measure(tmp_path, {"ph0": (0, 0.5), "ph90": (None, 0.5), "ph180": (180, 0.5), "ph270": (270, 0.5)})
    assert "phase_error_deg" not in figures
    assert "duty_pct" not in figures
    assert "edge of a phase is missing" in log


def test_missing_reference_prints_no_figures(tmp_path):
    figures, log = run_measure(tmp_path, {"ph0": (None, 0.5), "ph90": (90, 0.5), "ph180": (180, 0.5), "ph270": (270, 0.5)})
    assert "phase_error_deg" not in figures
    assert "edge of a phase is missing" in log


def test_phase_that_stops_in_the_window_prints_no_figures(tmp_path):
    figures, log = run_measure(tmp_path, {"ph0": (0, 0.5), "ph90": (90, 0.5), "ph180": (180, 0.5),
                                          "ph270": (270, 0.5, 11e-9)})
    assert "phase_error_deg" not in figures
    assert "duty_pct" not in figures
    assert "edge of a phase is missing" in log


# COMMAND BENCH

LOG = "\n".join(["ph0_frequency_ghz = 1.6021", "phase_error_deg = 0.1", "phase_error_deg = 0.3", "phase_error_deg = 0.2",
                 "phase_error_deg = 0.25", "phase_offset_deg = -0.05", "phase_offset_deg = 0.3", "phase_offset_deg = -0.2",
                 "phase_offset_deg = -0.25", "duty_pct = 49.9", "duty_pct = 50.1", "duty_pct = 49.8", "duty_pct = 50.0",
                 "cml_div2_power_mw = 3.5", "conv_power_mw = 3.3", "conv_power_mw = 3.3", "conv_power_mw = 3.4",
                 "conv_power_mw = 3.3", "div_conv_power_mw = 2.0", "div_conv_power_mw = 2.1"])


def test_deck_takes_the_band_tuning_and_start_written_in():
    text = quad.quad_deck(37, 0.973, 0.556, 0.8123)
    assert ".param band=37 common=0.973 tail=0.556 vtune=0.8123" in text and "band={band}" not in text
    assert "vtune tune 0 {vtune}" in text
    with pytest.raises(ValueError):
        quad.quad_deck(64, 0.973, 0.556, 0.9)


def test_figures_keep_every_printed_value_in_order():
    figures = quad.quad_figures(LOG)
    assert figures["phase_error_deg"] == [0.1, 0.3, 0.2, 0.25]
    assert figures["ph0_frequency_ghz"] == [1.6021]


def test_figures_missing_or_doubled_raise():
    with pytest.raises(MeasureError, match="phase_error_deg 3 times"):
        quad.quad_figures(LOG.replace("phase_error_deg = 0.25\n", ""))
    with pytest.raises(MeasureError, match="ph0_frequency_ghz 2 times"):
        quad.quad_figures(LOG + "\nph0_frequency_ghz = 1.6")
    with pytest.raises(MeasureError):
        quad.quad_figures("quad: an edge of a phase is missing in the window\n")


def test_band_step_takes_a_neighbour_the_search_ran():
    assert quad.band_step({26: 3.209e9, 27: 3.2e9}, 27) == pytest.approx(9e6)
    assert quad.band_step({27: 3.2e9, 28: 3.19e9}, 27) == pytest.approx(10e6)
    with pytest.raises(MeasureError):
        quad.band_step({27: 3.2e9, 30: 3.17e9}, 27)
    with pytest.raises(MeasureError):
        quad.band_step({27: 3.2e9, 28: 3.2e9}, 27)


def test_offset_is_twice_ph0_against_the_target_in_steps():
    assert quad.offset_steps(1.6025e9, 3.2e9, 10e6) == pytest.approx(0.5)
    assert quad.offset_steps(1.5975e9, 3.2e9, 10e6) == pytest.approx(0.5)
    assert quad.offset_steps(1.601e9, 3.2e9, 8e6) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        quad.offset_steps(1.6e9, 3.2e9, 0.0)


# TUNING TO THE LOCK POINT

def linear_deck(slope, at_middle, calls=None):
    """Deck figures of an oscillator running at_middle at 0.9 V and slope Hz/V either side."""
    def run_deck(vctrl):
        if calls is not None:
            calls.append(vctrl)
        return {"ph0_frequency_ghz": [(at_middle + slope * (vctrl - 0.9)) / 2e9]}
    return run_deck


def test_tuning_stops_at_once_when_the_curve_is_right():
    calls = []
    tried = quad.tune(linear_deck(60e6, 3.2e9 - 60e6 * 0.05, calls), 0.95, 60e6, 1.8)
    assert calls == [pytest.approx(0.95)] and len(tried) == 1


@pytest.mark.parametrize("slope", [35e6, 60e6, 90e6])
def test_tuning_reaches_the_target_with_a_wrong_gain(slope):
    # the curve's gain is 60 MHz/V and the curve puts 3.2 GHz 60 mV off
    tried = quad.tune(linear_deck(slope, 3.2e9 - slope * 0.05), 0.89, 60e6, 1.8)
    vctrl, figures = quad.accepted(tried)
    assert abs(2 * figures["ph0_frequency_ghz"][0] * 1e9 - 3.2e9) <= quad.TOLERANCE
    assert vctrl == pytest.approx(0.95, abs=0.3e6 / slope)
    assert len(tried) <= 3


def test_tuning_moves_the_right_way_from_either_side():
    below = quad.tune(linear_deck(60e6, 3.2e9), 0.85, 60e6, 1.8)
    above = quad.tune(linear_deck(60e6, 3.2e9), 0.95, 60e6, 1.8)
    assert quad.accepted(below)[0] == pytest.approx(0.9, abs=0.01)
    assert quad.accepted(above)[0] == pytest.approx(0.9, abs=0.01)


def test_tuning_never_leaves_the_window():
    # a band whose 3.2 GHz lies at 1.4 V, past the window's high end at 1.3 V
    calls = []
    tried = quad.tune(linear_deck(60e6, 3.2e9 - 60e6 * 0.5, calls), 1.4, 60e6, 1.8)
    assert max(calls) == pytest.approx(1.3) and len(calls) == 1
    vctrl, figures = quad.accepted(tried)
    assert 2 * figures["ph0_frequency_ghz"][0] * 1e9 == pytest.approx(3.2e9 - 6e6)
    low = quad.tune(linear_deck(60e6, 3.2e9 + 60e6 * 0.5), 0.9, 60e6, 1.8)
    assert min(vctrl for vctrl, _ in low) == pytest.approx(0.5)


def test_tuning_stops_after_its_count():
    calls = []
    # a deck whose reading jumps about the target by more than the tolerance, whatever vctrl
    readings = iter([3.2015e9, 3.1985e9, 3.2012e9, 3.1988e9, 3.2e9])
    quad.tune(lambda vctrl: calls.append(vctrl) or {"ph0_frequency_ghz": [next(readings) / 2e9]}, 0.9, 60e6, 1.8)
    assert len(calls) == quad.DECK_RUNS


def test_accepted_run_is_the_nearest_either_order():
    near, far = (0.9, {"ph0_frequency_ghz": [1.6001]}), (0.8, {"ph0_frequency_ghz": [1.5990]})
    assert quad.accepted([near, far]) is near and quad.accepted([far, near]) is near
    with pytest.raises(MeasureError):
        quad.accepted([])


def test_window_holds_both_ends():
    assert quad.in_window(0.2, 1.71) == pytest.approx(0.455)
    assert quad.in_window(1.6, 1.71) == pytest.approx(1.255)
    assert quad.in_window(0.9, 1.71) == pytest.approx(0.9)


def test_curve_lock_adds_the_offset_to_the_curve(monkeypatch, tmp_path):
    def light_curves(codes, place, vdd, known):
        assert list(codes) == [30] and known == {30: (0.9, 3.19e9)}
        vctrl = np.linspace(0.5, 1.3, 9)
        return {30: (vctrl, 3.19e9 + 50e6 * (vctrl - 0.9))}

    monkeypatch.setattr(quad.character, "light_curves", light_curves)
    vctrl, gain = quad.curve_lock(30, tmp_path, 1.8, {30: (0.9, 3.19e9)}, 5e6)
    assert vctrl == pytest.approx(0.9 + 5e6 / 50e6) and gain == pytest.approx(50e6)
    vctrl, _ = quad.curve_lock(30, tmp_path, 1.8, {30: (0.9, 3.19e9)}, 15e6)
    assert vctrl == pytest.approx(0.9 - 5e6 / 50e6)


# COMMAND BENCH

class FakeSearch:
    """The vco bench's deck, 3.5 GHz on band 0 and 10 MHz slower each band, read at mid-rail plus an offset."""

    def __init__(self, place, vdd):
        self.offset, self.closed = 0.0, False
        self.points = {}

    def __call__(self, code):
        self.points.setdefault(code, (0.9001, 3.5e9 - 10e6 * code))
        return self.points[code][1] + self.offset

    def read(self, code, vctrl):
        return vctrl, 3.5e9 - 10e6 * code

    def close(self):
        self.closed = True


def _stub_bench(monkeypatch, tmp_path, first_offset, near_offset, deck_shift=-1e6):
    made, calls = [], []
    point = quad.character.Point

    def first_search(search, place, vdd, scope):
        assert scope is quad.character.SCOPES["loop"]
        made.append(search)
        search.offset = first_offset
        chosen, _ = quad.character.choose_band(search, quad.character.TARGET)
        return point(32, 0.85, 0.9, 3.18e9 + first_offset, 1.1, 1.8e-10, {}, tail=0.556, common=0.973), {100e6: chosen}

    def reference_offsets(search, chosen, place, vdd, power_reference, begin):
        # the loop's characterisation runs this point as its power point
        calls.append(power_reference)
        assert begin == (0.973, 0.556)
        code = chosen[100e6]
        return {100e6: point(code, 0.9, 0.92, 3.5e9 - 10e6 * code + near_offset, 1.1, 1.8e-10, {}, tail=0.561,
                             common=0.973)}, {100e6: near_offset}

    def light_curves(codes, place, vdd, known):
        vctrl = np.linspace(0.5, 1.3, 9)
        return {code: (vctrl, 3.5e9 - 10e6 * code + 50e6 * (vctrl - 0.9)) for code in codes}

    def run(text, *rest):
        made.append(text)
        vtune = float(re.search(r"vtune=([-+0-9.e]+)", text)[1])
        band = int(re.search(r"\.param band=(\d+)", text)[1])
        # the quad deck runs deck_shift from the shifted curve
        oscillator = 3.5e9 - 10e6 * band + near_offset + deck_shift + 50e6 * (vtune - 0.9)
        return LOG.replace("ph0_frequency_ghz = 1.6021", f"ph0_frequency_ghz = {oscillator / 2e9:.9f}")

    monkeypatch.setattr(quad.character, "Search", FakeSearch)
    monkeypatch.setattr(quad.character, "first_search", first_search)
    monkeypatch.setattr(quad.character, "reference_offsets", reference_offsets)
    monkeypatch.setattr(quad.character, "light_curves", light_curves)
    monkeypatch.setattr(quad.sim, "folder", lambda bench: tmp_path)
    monkeypatch.setattr(quad.sim, "run", run)
    return made, calls


def figure(printed, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", printed)]


def test_bench_judges_the_band_chosen_with_the_offset_near_lock(monkeypatch, tmp_path, capsys):
    made, calls = _stub_bench(monkeypatch, tmp_path, 6e6, 3e6)
    assert quad.main() == 0
    printed = capsys.readouterr().out
    assert calls == [100e6]
    # band 31 is nearer 3.2 GHz with the first offset, band 30 with the offset near lock
    assert made[0].closed and ".param band=30 common=0.973 tail=0.561 " in made[1]
    assert figure(printed, "band") == [30] and figure(printed, "band_step_mhz") == [10]
    # band 30 reads 3.203 GHz at 0.9 V, so its curve crosses 3.2 GHz 60 mV lower
    assert figure(printed, "curve_lock_vctrl_v") == [pytest.approx(0.84)]
    assert figure(printed, "curve_offset_mhz") == [pytest.approx(-1.0, abs=1e-3)]
    assert figure(printed, "deck_runs") == [2]
    assert figure(printed, "lock_vctrl_v") == [pytest.approx(0.86, abs=1e-4)]
    assert figure(printed, "ph0_offset_steps")[0] < 0.01
    assert figure(printed, "ph0_frequency_ghz") == [pytest.approx(1.6, abs=1e-6)]


def test_bench_keeps_the_first_band_when_the_offsets_agree(monkeypatch, tmp_path, capsys):
    made, _ = _stub_bench(monkeypatch, tmp_path, 6e6, 6e6)
    assert quad.main() == 0
    assert ".param band=31 " in made[1] and figure(capsys.readouterr().out, "band") == [31]


def test_bench_shows_a_band_that_cant_reach_the_target_in_the_window(monkeypatch, tmp_path, capsys):
    # the deck runs 30 MHz below the curve, so 3.2 GHz lies at 1.44 V, past the window's high end
    made, _ = _stub_bench(monkeypatch, tmp_path, 6e6, 3e6, deck_shift=-30e6)
    assert quad.main() == 0
    printed = capsys.readouterr().out
    assert figure(printed, "lock_vctrl_v") == [pytest.approx(1.3)]
    assert figure(printed, "deck_runs") == [4]
    assert figure(printed, "ph0_offset_steps") == [pytest.approx(0.7, abs=1e-3)]


def test_bench_fails_when_the_search_fails(monkeypatch, tmp_path, capsys):
    made, _ = _stub_bench(monkeypatch, tmp_path, 6e6, 3e6)

    def late(*arguments):
        raise quad.measure.MeasureError("band 32 from 0.850 V: amplitude still moving")

    monkeypatch.setattr(quad.character, "reference_offsets", late)
    assert quad.main() == 1
    assert made[0].closed and len(made) == 1
    assert "amplitude still moving" in capsys.readouterr().err


def test_bench_fails_when_a_deck_prints_no_phases(monkeypatch, tmp_path, capsys):
    _stub_bench(monkeypatch, tmp_path, 6e6, 3e6)
    monkeypatch.setattr(quad.sim, "run", lambda *arguments: "an edge of a phase is missing in the window\n")
    assert quad.main() == 1
    assert "quad deck printed" in capsys.readouterr().err
