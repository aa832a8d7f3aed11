import re
import sys

from .. import ROOT, measure, sim
from . import character, deck

DECK = ROOT / "benches" / "quad.sp"
LEAVES = ["bias", "coil", "vco", "cml_div2", "cml2cmos", "tspc_div2", "retime_ff"]
COUNTS = {"ph0_frequency_ghz": 1, "phase_error_deg": 4, "duty_pct": 4, "cml_div2_power_mw": 1, "conv_power_mw": 4,
          "div_conv_power_mw": 2}


PLACE = ".param band={band} common={common} tail={tail}"


def quad_deck(band, common, tail):
    """The quad deck with the band and the start (tank common mode, tail level) written in."""
    if not 0 <= int(band) < 2 ** character.BITS:
        raise ValueError(f"band code {band} outside 0 to {2 ** character.BITS - 1}")
    text = deck.body(DECK)
    if text.count(PLACE) != 1:
        raise ValueError(f"{DECK.name} must hold the line '{PLACE}' once")
    return text.replace(PLACE, f".param band={int(band)} common={common:.6g} tail={tail:.6g}")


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
    """The project's band search for 100 MHz on the vco bench's deck, as the characterisation runs it.

    One loaded point on band 32 shifts the search, and one near the lock point of the band it chooses
    gives the offset of the final choice, because at ff_cold the offset falls by about 3 MHz, a third
    of a band step, from band 32 to the bands near 3.2 GHz. The search's ngspice session is closed
    before this returns, so that its time is counted as the search's. Returns the band and the two
    loaded points.
    """
    scope = character.SCOPES["loop"]
    try:
        start, chosen = character.first_search(search, place, vdd, scope)
        points, offsets = character.reference_offsets(search, chosen, place / "loaded", vdd, None,
                                                      (start.common, start.tail))
        chosen, _ = character.bands_in_use(search, offsets, scope)
    finally:
        search.close()
    return chosen[character.REFERENCE_HZ], start, points[character.REFERENCE_HZ]


def main():
    vdd = sim.corner().vdd
    place = sim.folder("quad")
    clock = character.Clock()
    search = character.Search(place / "search", vdd)
    try:
        band, start, near = clock.run("search", search_band, search, place / "search", vdd)
        known = {code: search(code) for code in search.points}
        step = band_step(known, band)
        log = clock.run("deck", sim.run, quad_deck(band, near.common, near.tail), "quad", place, "quad", LEAVES)
        figures = quad_figures(log)
    except (sim.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        return 1

    for point in (start, near):
        print(f"# loaded deck on band {point.code} at {point.vctrl:.4f} V: {point.frequency / 1e9:.5f} GHz")
    print(f"# offset from the vco bench's deck near the lock point: {search.offset / 1e6:+.2f} MHz")
    for code, frequency in sorted(known.items()):
        print(f"# searched band {code}: {frequency / 1e9:.5f} GHz at mid-rail, shifted")
    for name, (wall, cpu) in clock.parts.items():
        print(f"# {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")
    sim.emit("band", band)
    sim.emit("band_step_mhz", step / 1e6)
    sim.emit("search_vctrl_offset_mv", abs(search.points[band][0] - vdd / 2) * 1e3)
    ph0 = figures["ph0_frequency_ghz"][0] * 1e9
    sim.emit("ph0_offset_steps", offset_steps(ph0, character.TARGET, step))
    for name, values in figures.items():
        for value in values:
            sim.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
