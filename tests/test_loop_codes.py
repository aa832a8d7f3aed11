import inspect
import tomllib
from pathlib import Path

import pytest

from mercer import ROOT
from mercer.bench import character, loop, model, noise, pfdcp, spur
from mercer.logic import loop_codes, registers
from model import loop as loop_model
from model.edges import Loop
from model.parameters import Parameters

CASE = Parameters.load(Path(__file__).parent / "cases" / "model_typical.json")


def table_resets():
    table = tomllib.loads((ROOT / "rtl" / "registers.toml").read_text())
    fields = next(register["field"] for register in table["register"] if register["name"] == "LOOP")
    return {field["name"]: field["reset"] for field in fields}


# ONE SOURCE

def test_codes_are_the_register_table_resets():
    resets = table_resets()
    assert (loop_codes.ICP_CODE, loop_codes.RSEL_CODE) == (resets["icp"], resets["rsel"])
    assert (registers.FIELDS["LOOP"]["icp"]["reset"], registers.FIELDS["LOOP"]["rsel"]["reset"]) == \
        (resets["icp"], resets["rsel"])
    for module in (character, loop, model):
        assert (module.ICP_CODE, module.RSEL_CODE) == (resets["icp"], resets["rsel"]), module.__name__


@pytest.mark.parametrize("function", [spur.lock, spur.spur_dbc, noise.estimate, noise.jitter, model.loop_figures])
def test_bench_defaults_are_the_register_table_resets(function):
    resets = table_resets()
    parameters = inspect.signature(function).parameters
    assert (parameters["icp"].default, parameters["rsel"].default) == (resets["icp"], resets["rsel"])


def test_the_model_has_no_code_of_its_own():
    with pytest.raises(TypeError):
        Loop(CASE, band=27)
    with pytest.raises(TypeError):
        Loop(CASE, 27, 3)


# CODES WRITTEN INTO DECKS

def test_codes_are_written_into_the_pump_deck():
    text = character.deck.body(pfdcp.DECK)
    coded = character.with_code(character.with_code(text, "i", 5), "r", 6)
    lines = set(coded.split("\n"))
    assert {"vi2 i2 0 {vdd}", "vi1 i1 0 0", "vi0 i0 0 {vdd}"} <= lines
    assert {"vr2 r2 0 {vdd}", "vr1 r1 0 {vdd}", "vr0 r0 0 0"} <= lines
    assert len(coded.split("\n")) == len(text.split("\n"))


def test_charge_gain_runs_at_the_loop_codes(monkeypatch, tmp_path):
    bodies = []

    class Session:
        name = "gain"

        def __init__(self, body, *arguments, **keywords):
            bodies.append(body)

        def command(self, text):
            return ""

        def close(self):
            pass

    monkeypatch.setattr(character.sim, "Session", Session)
    with pytest.raises(character.sim.SimulationError):
        character.charge_gain(11e-12, 0.9, 1.07, tmp_path)
    lines = set(bodies[0].split("\n"))
    for prefix, code in (("i", loop_codes.ICP_CODE), ("r", loop_codes.RSEL_CODE)):
        for bit in range(3):
            assert f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" in lines


def test_the_loaded_deck_runs_the_filter_at_the_loop_code():
    lines = set(character.loaded_deck([(27, 0.9)]).split("\n"))
    for bit in range(3):
        assert f"vr{bit} r{bit} 0 {'{vdd}' if loop_codes.RSEL_CODE >> bit & 1 else 0}" in lines


def test_the_impedance_deck_runs_the_pump_at_the_loop_code(monkeypatch, tmp_path):
    texts = []
    monkeypatch.setattr(character.sim, "run", lambda text, *arguments, **keywords: texts.append(text))
    with pytest.raises(character.measure.MeasureError):
        character.filter_impedance(tmp_path, 27, 0.9, [loop_codes.RSEL_CODE])
    lines = set(texts[0].split("\n"))
    for bit in range(3):
        assert f"vi{bit} i{bit} 0 {'{vdd}' if loop_codes.ICP_CODE >> bit & 1 else 0}" in lines


@pytest.mark.parametrize("text, code", [("vi1 i1 0 {vdd}\nvi0 i0 0 0", 3), ("vi2 i2 0 0\nvi1 i1 0 0\nvi0 i0 0 0", 8),
                                        ("", 3)])
def test_a_deck_without_the_code_sources_or_a_wide_code_raises(text, code):
    with pytest.raises(ValueError):
        character.with_code(text, "i", code)


# LOOP-CODE TABLE

DATASHEET_RUN = Path(__file__).parent / "cases" / "datasheet_run" / "model"
BOUNDS = (2e6, 6e6, 2.5)


def sloped_case(gains=(0.4, 0.9), slope_hz_v=55e6):
    """The typed tt folder's parameters with a charge gain that rises across the window, and one point at each end."""
    import dataclasses

    from mercer.bench.model import Point

    parameters, _ = loop_codes.read_case(DATASHEET_RUN / "tt")
    band_hz = [[3.2e9 + slope_hz_v * (vctrl - 0.9) for vctrl in curve] for curve in parameters.band_vctrl]
    parameters = dataclasses.replace(parameters, band_hz=band_hz, pump_gain=list(gains), pump_gain_vctrl=[0.5, 1.3])
    return parameters, [Point("window low", 27, 0.5, 100e6, False), Point("window high", 27, 1.3, 100e6, False)]


def test_a_pair_takes_the_worst_point_in_either_order():
    parameters, points = sloped_case()
    forward = loop_codes.pair(parameters, points, 4, 4, BOUNDS)
    backward = loop_codes.pair(parameters, points[::-1], 4, 4, BOUNDS)
    assert forward == backward
    r, c1, c2 = parameters.filter(4)
    low = loop_model.figures(375e-6 * 0.4, 55e6, 32, r, c1, c2, 100e6)
    high = loop_model.figures(375e-6 * 0.9, 55e6, 32, r, c1, c2, 100e6)
    assert forward["bandwidth_hz"] == pytest.approx((low["bandwidth_hz"], high["bandwidth_hz"]), rel=1e-9)
    assert forward["margin_deg"] == pytest.approx(min(low["phase_margin_deg"], high["phase_margin_deg"]), rel=1e-9)
    assert forward["peaking_db"] == pytest.approx(max(low["peaking_db"], high["peaking_db"]), rel=1e-9)


def test_icp_scales_the_measured_current_as_code_plus_one():
    parameters, points = sloped_case(gains=(0.7, 0.7))
    r, c1, c2 = parameters.filter(2)
    for icp in (1, 3):
        found = loop_codes.pair(parameters, points[:1], icp, 2, BOUNDS)
        expected = loop_model.figures(375e-6 * (icp + 1) / 5 * 0.7, 55e6, 32, r, c1, c2, 100e6)
        assert found["bandwidth_hz"][0] == pytest.approx(expected["bandwidth_hz"], rel=1e-9)


def test_a_pair_meets_the_rows_only_inside_both():
    parameters, points = sloped_case(gains=(0.7, 0.7))
    found = loop_codes.pair(parameters, points, 4, 4, BOUNDS)
    low, high = found["bandwidth_hz"]
    assert found["meets"]
    assert not loop_codes.pair(parameters, points, 4, 4, (low * 1.01, 6e6, 2.5))["meets"]
    assert not loop_codes.pair(parameters, points, 4, 4, (2e6, high * 0.99, 2.5))["meets"]
    assert not loop_codes.pair(parameters, points, 4, 4, (2e6, 6e6, found["peaking_db"] * 0.99))["meets"]


def test_an_unstable_pair_fails_with_its_reason():
    parameters, points = sloped_case(gains=(0.9, 0.9), slope_hz_v=2e9)
    found = loop_codes.pair(parameters, points, 7, 0, BOUNDS)
    assert not found["meets"] and "band 27" in found["failure"]
    assert loop_codes.cell(found).startswith("no figure: ")
    assert (7, 0) not in loop_codes.supported({(7, 0): {"tt": found}})


def test_points_come_from_the_bench_log_at_its_own_temperature():
    text = (DATASHEET_RUN / "tt" / "command.log").read_text()
    points = loop_codes.points_from_log(text, 100e6)
    assert [(point.name, point.band, point.vctrl, point.reference_hz, point.lock) for point in points] == [
        ("lock 97.5 MHz", 28, 0.7, 97.5e6, True), ("lock 100 MHz", 27, 0.9, 100e6, True),
        ("window low", 27, 0.5, 100e6, False), ("window high", 27, 1.3, 100e6, False)]
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.points_from_log(text.replace("(lock", "(locked"), 100e6)


def test_a_missing_or_garbled_source_fails(tmp_path):
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.read_case(tmp_path / "absent.json")
    (tmp_path / "torn.json").write_text('{"parameters": {"corner": "tt"}, "points": []}')
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.read_case(tmp_path / "torn.json")
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.limits(tmp_path / "absent.toml")


def test_codes_in_words():
    assert loop_codes.codes_text([2, 3, 4, 6]) == "2 to 4 or 6"
    assert loop_codes.codes_text([1, 3, 5]) == "1, 3 or 5"
    assert loop_codes.describe({(4, 5), (4, 4), (3, 3), (4, 6)}) == "icp 3 with rsel 3; icp 4 with rsel 4 to 6"


# SUPPORTED PAIRS

CASE_FILES = [Path(__file__).parent / "cases" / f"loop_codes_{name}.json" for name in loop_codes.CORNERS]


@pytest.fixture(scope="module")
def characterised():
    corners = {name: loop_codes.read_case(path) for name, path in zip(loop_codes.CORNERS, CASE_FILES)}
    return loop_codes.table(corners, loop_codes.limits())


def test_the_supported_pairs_are_those_the_characterised_cases_meet(characterised):
    assert loop_codes.supported(characterised) == loop_codes.SUPPORTED
    assert (loop_codes.ICP_CODE, loop_codes.RSEL_CODE) in loop_codes.SUPPORTED


def test_the_weakest_pair_is_far_from_stable_at_ff_cold(characterised):
    weakest = characterised[0, 0]["ff_cold"]
    assert not weakest["meets"]
    assert weakest["margin_deg"] < 25 and weakest["peaking_db"] > 8


def test_the_register_description_names_the_supported_pairs():
    words = loop_codes.describe(loop_codes.SUPPORTED)
    table = tomllib.loads((ROOT / "rtl" / "registers.toml").read_text())
    fields = next(register["field"] for register in table["register"] if register["name"] == "LOOP")
    for field in fields:
        assert words in field["about"], field["name"]
    assert words in (ROOT / "doc" / "logic.rst").read_text()


def test_the_logic_document_holds_the_table_of_the_cases(characterised):
    text = (ROOT / "doc" / "logic.rst").read_text()
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if loop_codes.BEGIN in line)
    stop = next(index for index, line in enumerate(lines) if loop_codes.END in line)
    body = loop_codes.rst_table(characterised, loop_codes.CORNERS, "heading")
    assert lines[start + 1:stop + 1] == body[1:]
