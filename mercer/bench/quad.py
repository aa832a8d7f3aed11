import re
import sys

import numpy as np

from .. import ROOT, measure, sim
from . import character, deck, loop_measure, vco

DECK = ROOT / "benches" / "quad.sp"
LEAVES = ["bias", "coil", "vco", "cml_div2", "cml2cmos", "tspc_div2", "retime_ff"]
COUNTS = {"ph0_frequency_ghz": 1, "phase_error_deg": 4, "phase_offset_deg": 4, "duty_pct": 4, "cml_div2_power_mw": 1,
          "conv_power_mw": 4, "div_conv_power_mw": 2}


PLACE = ".param band={band} common={common} tail={tail} vtune={vtune}"
TOLERANCE = 0.3e6  # at the oscillator, a thirtieth of a band step at tt
DECK_RUNS = 4
SECANT_LARGEST = 0.2


def quad_deck(band, common, tail, vtune):
    """The quad deck with the band, its tuning voltage and the start (tank common mode, tail level) written in."""
    if not 0 <= int(band) < 2 ** character.BITS:
        raise ValueError(f"band code {band} outside 0 to {2 ** character.BITS - 1}")
    text = deck.body(DECK)
    if text.count(PLACE) != 1:
        raise ValueError(f"{DECK.name} must hold the line '{PLACE}' once")
    return text.replace(PLACE, f".param band={int(band)} common={common:.6g} tail={tail:.6g} vtune={vtune:.6g}")


def printed(log):
    """Every 'name = number' line of a log, as {name: [numbers]} in the order printed."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found.setdefault(name, []).append(float(number))
    return found


def quad_figures(log):
    """The deck's figures, each printed as often as expected; a missing or extra one raises."""
    found = printed(log)
    wrong = [f"{name} {len(found.get(name, []))} times" for name, count in COUNTS.items() if len(found.get(name, [])) != count]
    if wrong:
        raise measure.MeasureError(f"quad deck printed {', '.join(wrong)}")
    return {name: found[name] for name in COUNTS}


def band_step(known, band):
    """Frequency step (Hz) from the chosen band to a neighbour that the search also ran."""
    neighbours = [code for code in (band + 1, band - 1) if code in known]
    if band not in known or not neighbours:
        raise measure.MeasureError(f"the search ran no neighbour of band {band}")
    step = abs(known[band] - known[neighbours[0]])
    if not step > 0:
        raise measure.MeasureError(f"bands {band} and {neighbours[0]} run at one frequency")
    return step


def offset_steps(ph0_hz, target_hz, step_hz):
    """Distance of the oscillator (twice ph0) from target, in band steps."""
    if not (ph0_hz > 0 and target_hz > 0 and step_hz > 0):
        raise measure.MeasureError("ph0, target and band step must be positive")
    return abs(2 * ph0_hz - target_hz) / step_hz


def search_band(search, place, vdd):
    """The band that the loop's characterisation chooses at this corner, with its loaded points and offset.

    The calls and their arguments are those of character.characterise with scope "loop": one loaded
    point on band 32 shifts the search, one near the lock point of the band it chooses runs as the
    power point (POWER_STOP long) and gives the offset of the final choice. A shorter point there
    gave an offset 0.14 MHz larger at ss_hot, enough to tip a near tie to band 13. The search's
    ngspice session is closed before this returns, so that its time is counted as the search's.
    Returns the band, the two loaded points and the offset (Hz).
    """
    scope = character.SCOPES["loop"]
    try:
        start, chosen = character.first_search(search, place, vdd, scope)
        power_reference = character.REFERENCE_HZ if character.REFERENCE_HZ in chosen else scope.references[0]
        points, offsets = character.reference_offsets(search, chosen, place / "loaded", vdd, power_reference,
                                                      (start.common, start.tail))
        chosen, _ = character.bands_in_use(search, offsets, scope)
    finally:
        search.close()
    return chosen[character.REFERENCE_HZ], start, points[character.REFERENCE_HZ], offsets[character.REFERENCE_HZ]


def curve_lock(band, place, vdd, searched, offset):
    """Lock vctrl and gain (Hz/V) of band from its curve on the vco bench's deck shifted by offset, as characterised."""
    vctrl, hz = character.light_curves({band: character.REFERENCE_HZ}, place, vdd, searched)[band]
    return character.lock_point(vctrl, hz + offset, character.TARGET)


def in_window(vctrl, vdd):
    """vctrl held inside the tuning window, vdd/2 +- vco.WINDOW."""
    return float(np.clip(vctrl, vdd / 2 - vco.WINDOW, vdd / 2 + vco.WINDOW))


def tune(run_deck, vctrl, gain, vdd, runs=DECK_RUNS, tolerance=TOLERANCE):
    """Deck runs from vctrl, each next one by a secant on twice the ph0 frequency, until it lies within tolerance of TARGET.

    run_deck(vctrl) returns the deck's figures. No run leaves the tuning window, so a band that
    can't reach the target there ends at the window's edge and its offset shows. Returns the
    (vctrl, figures) of every run in order.
    """
    tried = []
    vctrl = in_window(vctrl, vdd)
    for _ in range(runs):
        figures = run_deck(vctrl)
        tried.append((vctrl, figures))
        oscillator = 2 * figures["ph0_frequency_ghz"][0] * 1e9
        if abs(oscillator - character.TARGET) <= tolerance:
            break
        points = [(done, 2 * found["ph0_frequency_ghz"][0] * 1e9) for done, found in tried]
        step = in_window(loop_measure.secant_step(points, character.TARGET, gain, SECANT_LARGEST), vdd)
        if step == vctrl:
            break
        vctrl = step
    return tried


def accepted(tried):
    """The (vctrl, figures) of the run whose oscillator lies nearest TARGET."""
    if not tried:
        raise measure.MeasureError("no run of the quad deck")
    return min(tried, key=lambda run: abs(2 * run[1]["ph0_frequency_ghz"][0] * 1e9 - character.TARGET))


def main():
    vdd = sim.corner().vdd
    place = sim.folder("quad")
    clock = character.Clock()
    search = character.Search(place / "search", vdd)
    try:
        band, start, near, offset = clock.run("search", search_band, search, place / "search", vdd)
        known = {code: search(code) for code in search.points}
        step = band_step(known, band)
        curve_vctrl, gain = clock.run("curve", curve_lock, band, place / "curve", vdd, dict(search.points), offset)

        tunings = []

        def run_deck(vctrl):
            tunings.append(vctrl)
            name = f"deck{len(tunings)}"
            text = quad_deck(band, near.common, near.tail, vctrl)
            return quad_figures(clock.run(name, sim.run, text, "quad", place / name, "quad", LEAVES))

        tried = tune(run_deck, curve_vctrl, gain, vdd)
    except (sim.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        return 1

    for point in (start, near):
        print(f"# loaded deck on band {point.code} at {point.vctrl:.4f} V: {point.frequency / 1e9:.5f} GHz")
    print(f"# offset from the vco bench's deck near the lock point: {offset / 1e6:+.2f} MHz")
    for code, frequency in sorted(known.items()):
        print(f"# searched band {code}: {frequency / 1e9:.5f} GHz at mid-rail, shifted")
    print(f"# band {band} runs 3.2 GHz on its curve at {curve_vctrl:.4f} V, {gain / 1e6:.1f} MHz/V")
    for vctrl, found in tried:
        print(f"# quad deck at {vctrl:.4f} V: twice ph0 {2 * found['ph0_frequency_ghz'][0]:.5f} GHz")
    for name, (wall, cpu) in clock.parts.items():
        print(f"# {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")
    lock_vctrl, figures = accepted(tried)
    sim.emit("band", band)
    sim.emit("band_step_mhz", step / 1e6)
    sim.emit("curve_lock_vctrl_v", curve_vctrl)
    sim.emit("curve_offset_mhz", 2 * tried[0][1]["ph0_frequency_ghz"][0] * 1e3 - character.TARGET / 1e6)
    sim.emit("deck_runs", len(tried))
    sim.emit("lock_vctrl_v", lock_vctrl)
    ph0 = figures["ph0_frequency_ghz"][0] * 1e9
    sim.emit("ph0_offset_steps", offset_steps(ph0, character.TARGET, step))
    for name, values in figures.items():
        for value in values:
            sim.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
