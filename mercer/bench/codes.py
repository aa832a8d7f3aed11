import json
import os
import sys

import numpy as np

from .. import measure, sim, sweeps
from ..logic.loop_codes import CODES_FILE, ICP_CODE, RSEL_CODE, label
from ..logic.registers import FIELDS
from . import character, pfdcp, vco

# Under the charge gain of icp 4 scaled as (icp + 1) / 5, no pair with icp 0 to 2 meets the loop rows at every
# point of the three corners even with that gain raised by x1.6, which would put the pump's charge gain above its DC
# current. Each of icp 3 to 7 has a pair that does for some factor from x0.6 to x1.6, so only those are measured.
CANDIDATES = (3, 4, 5, 6, 7)
RSEL_CODES = tuple(range(8))
# The filter is fitted across the window in these steps, because the on-resistance of the resistor's bypass
# switches peaks over about 0.1 V of vctrl (R at rsel 0 rises from 18 to 30 kohm near 0.95 V at ss and -20 C).
FILTER_STEP = 0.05
# The oscillator runs on the BAND register's reset code, because the bench runs without a band search. The band
# bank sits on the tank, not on vctrl, and the fit reads the same on bands 0, 11, 32 and 63.
FILTER_BAND = FIELDS["BAND"]["code"]["reset"]


def own_gain(code, point, place):
    """Charge gain (A) at the corner's own temperature at vctrl point and icp code, and its zero (source skew, s).

    As in the characterisation, the static phase error's search finds the zero and the gain is read around it.
    """
    _, _, _, samples, gains = pfdcp.static_phase_error([point], folder=place, details=True, gain=True, serial=True,
                                                       code=code)
    return float(gains[0]), float(pfdcp.zero_skew(samples[0]))


def filter_voltages(vdd):
    """vctrl points of the filter fits: the window in FILTER_STEP steps, both ends included."""
    count = round(2 * vco.WINDOW / FILTER_STEP)
    return [round(vdd / 2 + FILTER_STEP * (index - count / 2), 6) for index in range(count + 1)]


def measure_codes(place, candidates=CANDIDATES):
    """DC currents and charge gains at each candidate icp code, and the filter at every rsel code across the window,
    at the corner's own temperature and at the other ends of the temperature range.

    Returns the contents of the codes file, and the wall and CPU seconds of each part.
    """
    corner = sim.corner()
    vdd, own = corner.vdd, label(corner.temp)
    window = [float(point) for point in pfdcp.window(vdd, character.SCOPES["model"].gain_points)]
    grid = vco.curve_voltages(vdd, character.CURVE_STEP)
    fitted = filter_voltages(vdd)
    others = character.crossed_temperatures(corner.temp)
    clock = character.Clock()

    # DC currents, filters and the gains at the corner's own temperature
    def first(job):
        kind, code, value = job
        if kind == "gain":
            return own_gain(code, value, place / f"icp{code}" / f"phase_{value:.4f}")
        if kind == "pump":
            return pfdcp.pump_currents(grid, folder=place / f"icp{code}" / "pump", code=code)
        temperature, vctrl = value
        where = "own" if temperature is None else f"{label(temperature)}C"
        impedances = character.filter_impedance(place / f"filter_{where}" / f"vctrl_{vctrl:.4f}", FILTER_BAND, vctrl,
                                                RSEL_CODES, temperature)
        return character.filter_figures(impedances)

    jobs = [("gain", code, point) for code in candidates for point in window]
    jobs += [("pump", code, None) for code in candidates]
    jobs += [("filter", None, (temperature, vctrl)) for temperature in [None] + others for vctrl in fitted]
    found = dict(zip(jobs, clock.run("own_temperature", sim.parallel, first, jobs)))

    # Gains at the other ends, each from the zero that its code and point have at the corner's own temperature
    def second(job):
        code, temperature, point = job
        guess = found["gain", code, point][1]
        return character.gain_at(point, guess, place / f"icp{code}" / f"gain_{label(temperature)}C_{point:.4f}", code,
                                 temperature)

    crossed_jobs = [(code, temperature, point) for code in candidates for temperature in others for point in window]
    crossed = dict(zip(crossed_jobs, clock.run("other_temperatures", sim.parallel, second, crossed_jobs)))

    codes = {}
    for code in candidates:
        _, up, down = found["pump", code, None]
        up, down = character.pump_tables(up, down)
        gains = {own: [found["gain", code, point][0] for point in window]}
        zeros = {own: [found["gain", code, point][1] for point in window]}
        for temperature in others:
            gains[label(temperature)] = [crossed[code, temperature, point][0] for point in window]
            zeros[label(temperature)] = [crossed[code, temperature, point][1] for point in window]
        codes[str(code)] = {"pump_up_a": [float(value) for value in up], "pump_dn_a": [float(value) for value in down],
                            "charge_gain_a": gains, "zero_skew_s": zeros}
    filters = {}
    for temperature in [None] + others:
        fits = [found["filter", None, (temperature, vctrl)] for vctrl in fitted]
        filters[own if temperature is None else label(temperature)] = {
            str(code): [[float(value) for value in fit[code]] for fit in fits] for code in RSEL_CODES}
    contents = {"corner": corner.name, "vdd": vdd, "temperature": corner.temp, "commit": sweeps.tree(),
                "source": f"codes bench at corner {corner.name}, "
                          f"{'signoff netlist' if 'SIGNOFF_NETLIST' in os.environ else 'schematics'}",
                "window_v": window, "pump_vctrl": [float(value) for value in grid], "icp": codes,
                "filter_band": FILTER_BAND, "filter_vctrl_v": fitted, "filters": filters}
    return contents, clock.parts


def report(contents, times):
    """Prints every figure of the codes file, and the time of each part."""
    own = label(contents["temperature"])
    grid = np.asarray(contents["pump_vctrl"])
    window = contents["window_v"]
    for code, found in sorted(contents["icp"].items()):
        up, down = (np.interp(window, grid, found[side]) for side in ("pump_up_a", "pump_dn_a"))
        for index, point in enumerate(window):
            print(f"# icp {code} at {point:.3f} V: DC UP {up[index] * 1e6:.1f} uA, DN {down[index] * 1e6:.1f} uA")
        sim.emit(f"up_icp{code}_ua", float(np.interp(contents["vdd"] / 2, grid, found["pump_up_a"])) * 1e6)
        sim.emit(f"dn_icp{code}_ua", float(np.interp(contents["vdd"] / 2, grid, found["pump_dn_a"])) * 1e6)
        middle = (up + down) / 2
        for temperature, gains in found["charge_gain_a"].items():
            where = "the corner's own temperature" if temperature == own else f"{temperature} C"
            for point, gain, ratio, zero in zip(window, gains, np.divide(gains, middle),
                                                found["zero_skew_s"][temperature]):
                print(f"# icp {code} at {point:.3f} V, {where}: charge gain {gain * 1e6:.1f} uA, {ratio:.3f} of the "
                      f"mean DC current at the corner's own temperature, zero at {zero * 1e12:+.2f} ps of source skew")
                sim.emit(f"pump_gain_icp{code}", ratio)
    for temperature, fits in contents["filters"].items():
        where = "the corner's own temperature" if temperature == own else f"{temperature} C"
        for code, values in sorted(fits.items()):
            for vctrl, (r, c1, c2, zero, pole) in zip(contents["filter_vctrl_v"], values):
                print(f"# rsel {code} at {vctrl:.3f} V, {where}: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF, "
                      f"C2 {c2 * 1e12:.3f} pF, zero {zero / 1e6:.3f} MHz, pole {pole / 1e6:.2f} MHz")
                sim.emit(f"filter_r_rsel{code}_kohm", r / 1e3)
    for name, (wall, cpu) in times.items():
        print(f"# {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")
        sim.emit(f"runtime_{name}_s", wall)
        sim.emit(f"cpu_{name}_s", cpu)


# BENCH

def main():
    place = sim.folder("codes")
    print(f"# commit: {sweeps.tree()}")
    print(f"# icp codes measured: {', '.join(map(str, CANDIDATES))}, with the loop's rsel {RSEL_CODE} on the pfdcp "
          f"deck; the filter at rsel 0 to 7 with the pump at icp {ICP_CODE}, the oscillator on band {FILTER_BAND}")
    try:
        contents, times = measure_codes(place)
    except (sim.SimulationError, measure.MeasureError, pfdcp.SearchError, ValueError) as error:
        print(f"codes bench failed: {error}", file=sys.stderr)
        return 1
    report(contents, times)
    (place / CODES_FILE).write_text(json.dumps(contents, indent=1, allow_nan=False) + "\n")
    print(f"# wrote {place / CODES_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
