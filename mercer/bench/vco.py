import sys
from pathlib import Path

import numpy as np

from .. import ROOT, measure, sim, sweeps

TEMPLATE = ROOT / "benches" / "vco_bands.sp"
LEAVES = ["vco", "coil", "bias", "cml_div2"]
BITS = 6
CODES = 2 ** BITS
MID_CODE = CODES // 2
WINDOW = 0.4  # tuning window is vdd/2 +- this
WINDOW_POINTS = 5
MAX_STEP = 3.1e-12  # a hundredth of the period at 3.2 GHz
STOP = 6.1e-9
SAVE_FROM = 4.5e-9  # the tank settles within 1 MHz 4.5 ns after its start at ff_cold
# Four periods of a 2.7 GHz band take 1.5 ns, so from 4.5 ns on some runs showed four rising edges, not five,
# and ran again for 12 ns. Each run is recorded from half a nanosecond earlier, which holds five edges down to
# 2.4 GHz, while the tail level handed on is still averaged from SAVE_FROM.
RECORD_LEAD = 0.5e-9
PERIODS = 4
LATE_STOP = 12e-9
LATE_FROM = 9e-9
SETTLED = 0.03  # largest amplitude change across the measured periods
SETTLE_LATER = 150e-9  # the settled reading of a band comes this much after the bench's own
CENTRE = 3.2e9
SETTLED_HZ = 1e6  # largest frequency change between their halves
MIN_AMPLITUDE = 0.2


# ARITHMETIC

def window(vdd):
    """Tuning voltages of the window, both ends included."""
    return np.linspace(vdd / 2 - WINDOW, vdd / 2 + WINDOW, WINDOW_POINTS)


def _grid(curves):
    curves = np.asarray(curves, float)
    if curves.ndim != 2 or curves.shape[0] < 2 or curves.shape[1] < 2 or not np.all(np.isfinite(curves)):
        raise ValueError("curves must be a finite (bands, points) array with two or more of each")
    return curves


def kvco(vctrl, curves):
    """Secant gains between neighbouring tuning points, (bands, points - 1), in Hz/V."""
    vctrl, curves = np.asarray(vctrl, float), _grid(curves)
    if vctrl.shape != curves.shape[1:] or np.any(np.diff(vctrl) <= 0):
        raise ValueError("tuning voltages must rise and match the curves")
    return np.diff(curves, axis=1) / np.diff(vctrl)


def band_steps(curves):
    """Step from each band to the next slower one, the mean over the tuning points (Hz)."""
    curves = _grid(curves)
    return np.mean(curves[:-1] - curves[1:], axis=1)


def overlap_steps(curves):
    """Overlap of each adjacent pair of bands, in band steps.

    Code k is faster than code k + 1. Inside the window, band k reaches down to the lowest
    frequency of its curve and band k + 1 up to the highest of its own. Their overlap is the
    top of the slower band less the bottom of the faster one, divided by the local step, the
    mean distance between the two curves at equal tuning voltage. A gap is negative.
    """
    curves = _grid(curves)
    steps = band_steps(curves)
    if np.any(steps <= 0):
        raise ValueError(f"band order broken after code {int(np.argmin(steps))}")
    return (curves[1:].max(axis=1) - curves[:-1].min(axis=1)) / steps


def summary(vctrl, curves):
    """The bench's figures from the window curves, (codes, points) in Hz."""
    curves = _grid(curves)
    gains, steps = kvco(vctrl, curves), band_steps(curves)
    return {"f_low_ghz": curves.min() / 1e9, "f_high_ghz": curves.max() / 1e9,
            "overlap_steps": overlap_steps(curves).min(),
            "kvco_min_mhz_v": gains.min() / 1e6, "kvco_max_mhz_v": gains.max() / 1e6,
            "band_step_min_mhz": steps.min() / 1e6, "band_step_max_mhz": steps.max() / 1e6}


def end_gains(vctrl, curves):
    """Gain at the low end, the middle and the high end of the window, each (bands,) in Hz/V.

    The ends take the slope of the parabola through their three nearest points and the middle the
    central difference, so an end reads the gain at the end voltage, not a secant reaching inside.
    """
    vctrl, curves = np.asarray(vctrl, float), _grid(curves)
    if vctrl.shape != curves.shape[1:] or len(vctrl) < 3 or len(vctrl) % 2 == 0 or not np.allclose(np.diff(vctrl), vctrl[1] - vctrl[0]) \
            or vctrl[1] <= vctrl[0]:
        raise ValueError("end gains need an odd number of evenly rising tuning voltages, three or more, matching the curves")
    step, middle = vctrl[1] - vctrl[0], len(vctrl) // 2
    low = (-3 * curves[:, 0] + 4 * curves[:, 1] - curves[:, 2]) / (2 * step)
    high = (3 * curves[:, -1] - 4 * curves[:, -2] + curves[:, -3]) / (2 * step)
    centre = (curves[:, middle + 1] - curves[:, middle - 1]) / (2 * step)
    return low, centre, high


def centre_bands(curves, target=CENTRE):
    """Codes whose curve reaches target inside the window."""
    curves = _grid(curves)
    return np.nonzero((curves.min(axis=1) <= target) & (curves.max(axis=1) >= target))[0]


def end_ratios(vctrl, curves, target=CENTRE):
    """Lowest and highest ratio of an end's gain to the mid-rail gain, over both ends of the bands that reach target."""
    codes = centre_bands(curves, target)
    if len(codes) == 0:
        raise ValueError(f"no band reaches {target / 1e9:g} GHz inside the window")
    low, centre, high = (gain[codes] for gain in end_gains(vctrl, curves))
    if np.any(centre <= 0):
        raise ValueError("a band near the centre does not rise with the tuning voltage")
    ratios = np.concatenate([low / centre, high / centre])
    return float(ratios.min()), float(ratios.max())


def carry_codes(curves, target=CENTRE, first=(7, 8)):
    """The pair first, and the carry pair around the multiple of 8 nearest the band at target, mid-window.

    A carry of three bits or more swaps the most bottom plates between open and closed, so its
    bands are the slowest to settle. A tie goes to the multiple with more trailing zeros.
    """
    curves = _grid(curves)
    if curves.shape[0] != CODES:
        raise ValueError(f"carry codes need all {CODES} bands")
    band = int(np.argmin(np.abs(curves[:, curves.shape[1] // 2] - target)))
    carries = [code for code in range(8, CODES, 8)]
    carry = min(carries, key=lambda code: (abs(code - band), -((code & -code).bit_length())))
    return sorted(set(first) | {carry - 1, carry})


def settling(early, late):
    """Largest change of a band from its reading at the bench's time to its later reading (Hz)."""
    early, late = np.asarray(early, float), np.asarray(late, float)
    if early.ndim != 1 or early.shape != late.shape or len(early) == 0 or not (np.all(np.isfinite(early)) and np.all(np.isfinite(late))):
        raise measure.MeasureError("settling needs an early and a late finite reading of each band")
    return float(np.max(np.abs(late - early)))


def on_grid(grid, vctrl, frequency):
    """Frequencies at the grid voltages from points read at vctrl: linear between points, the end lines beyond."""
    grid, vctrl, frequency = (np.asarray(array, float) for array in (grid, vctrl, frequency))
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("points of a band need rising tuning voltages and one frequency each")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency)) and np.all(np.isfinite(grid))):
        raise measure.MeasureError("points of a band hold nan or inf")
    found = np.interp(grid, vctrl, frequency)
    for end, other, beyond in ((0, 1, grid < vctrl[0]), (-1, -2, grid > vctrl[-1])):
        slope = (frequency[end] - frequency[other]) / (vctrl[end] - vctrl[other])
        found[beyond] = frequency[end] + slope * (grid[beyond] - vctrl[end])
    return found


def oscillation(time, difference, current, periods=PERIODS):
    """Frequency (Hz), differential peak (V) and mean supply current (A) over the last whole periods."""
    time, difference, current = (np.asarray(array, float) for array in (time, difference, current))
    edges = measure.crossings(time, difference, 0.0)
    if len(edges) < periods + 1:
        raise measure.MeasureError(f"{len(edges)} rising edges, {periods + 1} needed: no oscillation")
    first, last = edges[-periods - 1], edges[-1]
    inside = (time >= first) & (time <= last)
    middle = edges[-periods // 2 - 1]
    halves = [(time >= start) & (time <= stop) for start, stop in ((first, middle), (middle, last))]
    early, late = (np.ptp(difference[half]) / 2 for half in halves)
    if late < MIN_AMPLITUDE:
        raise measure.MeasureError(f"differential peak {late:.3g} V: no oscillation")
    if abs(late - early) > SETTLED * late:
        raise measure.MeasureError(f"amplitude still moving, {early:.3g} V then {late:.3g} V")
    halves = [(periods // 2) / (middle - first), (periods - periods // 2) / (last - middle)]
    if abs(halves[1] - halves[0]) > SETTLED_HZ:
        raise measure.MeasureError(f"frequency still moving, {halves[0] / 1e9:.5f} GHz then {halves[1] / 1e9:.5f} GHz")
    kept = time[inside]
    mean = np.trapezoid(current[inside], kept) / (kept[-1] - kept[0])
    return periods / (last - first), late, mean


def early_late(path, stop=STOP, later=SETTLE_LATER):
    """Frequencies (Hz) of one long wrdata record, read as the bench reads at stop and again at stop + later."""
    data = measure.read_columns(path, 8)
    time, difference, current = data[:, 0], data[:, 1] - data[:, 3], -data[:, 5]
    span = stop - SAVE_FROM + RECORD_LEAD
    readings = []
    for end in (stop, stop + later):
        kept = (time >= end - span) & (time <= end + 1e-15)
        if np.count_nonzero(kept) < 2 or time[-1] < end - MAX_STEP:
            raise measure.MeasureError(f"{path}: the record does not reach {end * 1e9:.1f} ns")
        readings.append(oscillation(time[kept], difference[kept], current[kept])[0])
    return tuple(readings)


def point(path):
    """oscillation() of one wrdata file of v(ta), v(tb), i(vcore) and v(vctrl), and the mean vctrl (V)."""
    data = measure.read_columns(path, 8)
    time, difference = data[:, 0], data[:, 1] - data[:, 3]
    frequency, peak, current = oscillation(time, difference, -data[:, 5])
    edges = measure.crossings(time, difference, 0.0)
    inside = (time >= edges[-PERIODS - 1]) & (time <= edges[-1])
    vctrl = np.trapezoid(data[inside, 7], time[inside]) / np.ptp(time[inside])
    return frequency, peak, current, vctrl


# SIMULATION

def _code_lines(code):
    return [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(BITS)]


def carry_lines(start, stop, tail="xvco.tail"):
    """Control lines that hand the running level of the vco tail node on to the next run."""
    return [f"meas tran tail_mean avg v({tail}) from={start:g} to={stop:g}", "alterparam tail = $&tail_mean"]


def warm_up_lines(stop, start, tail="xvco.tail", tank=("ta", "tb")):
    """The tank's common mode from the operating point, and one run only to find the running tail level.

    The run starts from a guessed tail, which kicks the tail's gate filter, but the level it settles
    to lies within about a millivolt of the level of a run started right. The tank starts from the
    operating point's common mode, the same for every band, because a start from the higher running
    common mode grows late.
    """
    return ["reset", "op", f"let common_op = (v({tank[0]}) + v({tank[1]})) / 2", "print common_op",
            "alterparam common = $&common_op", "destroy all", "reset", f"tran {MAX_STEP:g} {stop:g} {start:g} {MAX_STEP:g}",
            *carry_lines(start, stop, tail), "destroy all"]


def _control(points, stop=STOP, start=SAVE_FROM):
    lines = []
    for index, (code, vctrl) in enumerate(points):
        if not 0 <= code < CODES:
            raise ValueError(f"band code {code} outside 0 to {CODES - 1}")
        lines += _code_lines(code) + [f"alterparam vtune={vctrl:.6g}"]
        if index == 0:
            lines += warm_up_lines(stop, start)
        lines += ["reset", f"tran {MAX_STEP:g} {stop:g} {start - RECORD_LEAD:g} {MAX_STEP:g}",
                  f"wrdata point{index}.txt v(ta) v(tb) i(vcore) v(vctrl)", *carry_lines(start, stop), "destroy all"]
    return "\n".join(lines)


def _settle_control(codes, vctrl):
    """Each code at vctrl: a run of the bench's own length that hands the tail on, then one SETTLE_LATER longer."""
    lines = []
    for index, code in enumerate(codes):
        if not 0 <= code < CODES:
            raise ValueError(f"band code {code} outside 0 to {CODES - 1}")
        lines += _code_lines(code) + [f"alterparam vtune={vctrl:.6g}"]
        if index == 0:
            lines += warm_up_lines(STOP, SAVE_FROM)
        lines += ["reset", f"tran {MAX_STEP:g} {STOP:g} {SAVE_FROM:g} {MAX_STEP:g}", *carry_lines(SAVE_FROM, STOP), "destroy all",
                  "reset", f"tran {MAX_STEP:g} {STOP + SETTLE_LATER:g} {SAVE_FROM - RECORD_LEAD:g} {MAX_STEP:g}",
                  f"wrdata long{index}.txt v(ta) v(tb) i(vcore) v(vctrl)", "destroy all"]
    return "\n".join(lines)


def _settle_batch(job):
    codes, vctrl, place = job
    deck = TEMPLATE.read_text().replace("{points}", _settle_control(codes, vctrl))
    sim.run(deck, "vco_settle", place, title="vco_settle", leaves=LEAVES)
    return [early_late(Path(place) / f"long{index}.txt") for index in range(len(codes))]


def settle_readings(codes, vctrl, folder):
    """(early, late) frequencies of each code at vctrl, spread over the workers."""
    count = max(1, min(sim.workers(), len(codes)))
    jobs = [(codes[first::count], vctrl, Path(folder) / f"settle{first}") for first in range(count)]
    readings = [None] * len(codes)
    for first, found in enumerate(sim.parallel(_settle_batch, jobs)):
        readings[first::count] = found
    return readings


def _batch(job):
    """point() of each run of a batch, or the MeasureError that it raised."""
    points, place, template, stop, start = job
    deck = Path(template).read_text().replace("{points}", _control(points, stop, start))
    sim.run(deck, "vco_bands", place, title="vco_bands", leaves=LEAVES)
    results = []
    for index in range(len(points)):
        try:
            results.append(point(Path(place) / f"point{index}.txt"))
        except measure.MeasureError as error:
            results.append(error)
    return results


def _spread(points, place, template, stop, start):
    count = max(1, min(sim.workers(), len(points)))
    batches = [points[first::count] for first in range(count)]
    jobs = [(batch, place / f"batch{index}", template, stop, start) for index, batch in enumerate(batches)]
    results = [None] * len(points)
    for first, found in enumerate(sim.parallel(_batch, jobs)):
        results[first::count] = found
    return results


def simulate(points, folder=None, template=TEMPLATE):
    """(frequency, peak, current, mean vctrl) for each (code, vctrl), in batches across the workers.

    A point whose tank is still growing at the end of its run gets a second, longer run, because the
    kick does not always start the tank at once (band 58 at 0.545 V at ff_cold grows from 3 ns on).
    """
    points = [(int(code), float(vctrl)) for code, vctrl in points]
    place = Path(folder) if folder else sim.folder("vco")
    results = _spread(points, place, template, STOP, SAVE_FROM)
    late = [index for index, result in enumerate(results) if isinstance(result, measure.MeasureError)]
    if late:
        print(f"# {len(late)} points ran again for {LATE_STOP * 1e9:g} ns", flush=True)
        again = _spread([points[index] for index in late], place / "late", template, LATE_STOP, LATE_FROM)
        for index, result in zip(late, again):
            if isinstance(result, measure.MeasureError):
                raise measure.MeasureError(f"band {points[index][0]} at {points[index][1]:.3f} V: {result}")
            results[index] = result
    return results


def frequencies(points, folder=None):
    """Oscillator frequencies (Hz) at (band code, vctrl) points; raises where one does not oscillate."""
    return [float(frequency) for frequency, *_ in simulate(points, folder)]


def curve_voltages(vdd, step=0.1):
    """0 V to vdd in steps of step; the last step ends on vdd and is between half and one and a half steps."""
    if not 0 < step < vdd:
        raise ValueError(f"step {step} V does not fit a supply of {vdd} V")
    grid = np.round(np.arange(0.0, vdd, step), 6)
    if vdd - grid[-1] < step / 2:
        grid = grid[:-1]
    return np.append(grid, vdd)


def band_curve(band_code, step=0.1):
    """One band from 0 V to vdd in steps of step volts: (vctrl array, Hz array)."""
    vctrl = curve_voltages(sim.corner().vdd, step)
    place = sim.folder("vco") / f"curve{band_code}"
    return vctrl, np.array(frequencies([(band_code, value) for value in vctrl], place))


# TUNING RIPPLE
# The filter cell replaces the bench's 4 kohm feed, held with hold low and its capacitors preset,
# and no pump is placed, so vctrl moves only by what the oscillator injects.

RIPPLE_STOP = 30e-9
RIPPLE_FROM = 20e-9
RIPPLE_DECK = """\
vsupply vdd 0 {{vdd}}
vcore vddcore 0 {{vdd}}
xbias vdd 0 vdd ibvco ibcp ibcml ibbuf bias
xsinkcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsinkbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
{bits}
vhold hold 0 0
vr2 r2 0 0
vr1 r1 0 {{vdd}}
vr0 r0 0 {{vdd}}
xlf vdd 0 vctrl r2 r1 r0 hold lf
xvco vddcore 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ibvco vdd vco
xcoil ta tb 0 coil
xdivider vdd 0 ta tb ip in qp qn ibcml cml_div2
cip ip 0 20f
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f
.ic v(vctrl)={vctrl} v(xlf.c1)={vctrl} v(ta)={{vdd/2+0.2}} v(tb)={{vdd/2-0.2}}
.options method=trap
.control
tran {step:g} {stop:g} {start:g} {step:g}
wrdata ripple.txt v(ta) v(tb) v(vctrl)
.endc
"""


def ripple(time, value):
    """Peak-to-peak (V) about a straight-line trend, and the frequency (Hz) of the largest spectral line."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 16 or not np.all(np.isfinite(value)):
        raise measure.MeasureError("ripple needs equal, finite waveforms of 16 or more points")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise strictly")
    grid = np.linspace(time[0], time[-1], 2 ** int(np.ceil(np.log2(len(time)))))
    sampled = np.interp(grid, time, value)
    residual = sampled - np.polyval(np.polyfit(grid, sampled, 1), grid)
    spectrum = np.abs(np.fft.rfft(residual * np.hanning(len(grid))))
    lines = np.fft.rfftfreq(len(grid), grid[1] - grid[0])
    return float(np.ptp(residual)), float(lines[1 + np.argmax(spectrum[1:])])


def tuning_ripple(code, vctrl, place):
    """Ripple on vctrl with the filter cell as its load: (peak-to-peak V, main frequency Hz, oscillator Hz)."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(BITS))
    deck = RIPPLE_DECK.format(bits=bits, vctrl=f"{vctrl:.6g}", step=MAX_STEP, stop=RIPPLE_STOP, start=RIPPLE_FROM)
    sim.run(deck, "vco_ripple", place, title="vco_ripple", leaves=LEAVES + ["lf"])
    data = measure.read_columns(Path(place) / "ripple.txt", 6)
    peak, line = ripple(data[:, 0], data[:, 5])
    return peak, line, measure.frequency(data[:, 0], data[:, 1] - data[:, 3], 0.0)


def ripple_main(code, vctrl):
    try:
        peak, line, oscillator = tuning_ripple(code, vctrl, sim.folder("vco-ripple") / f"ripple{code}")
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"vco ripple failed: {error}", file=sys.stderr)
        return 1
    sim.emit("ripple_mv", peak * 1e3)
    sim.emit("ripple_line_ghz", line / 1e9)
    sim.emit("oscillator_ghz", oscillator / 1e9)
    return 0


# BENCH

def main():
    print(f"# commit: {sweeps.tree()}")
    vdd = sim.corner().vdd
    vctrl = window(vdd)
    points = [(code, value) for code in range(CODES) for value in vctrl]
    try:
        results = simulate(points)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    # The tank's start lifts vctrl by up to tens of millivolts, and a point run again settles
    # further than the others, so each band is read back onto the grid from the vctrl it settled to.
    measured = np.array([tuning for *_, tuning in results]).reshape(CODES, WINDOW_POINTS)
    found = np.array([frequency for frequency, *_ in results]).reshape(CODES, WINDOW_POINTS)
    try:
        curves = np.array([on_grid(vctrl, measured[code], found[code]) for code in range(CODES)])
    except measure.MeasureError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in summary(vctrl, curves).items():
        sim.emit(name, value)
    try:
        low, centre, high = end_gains(vctrl, curves)
        for code in centre_bands(curves):
            print(f"# band {code}: kvco {low[code] / 1e6:.1f} at {vctrl[0]:.3f} V, {centre[code] / 1e6:.1f} at {vctrl[len(vctrl) // 2]:.3f} V, "
                  f"{high[code] / 1e6:.1f} at {vctrl[-1]:.3f} V (MHz/V)", flush=True)
        lowest, highest = end_ratios(vctrl, curves)
        codes, middle = carry_codes(curves), vctrl[len(vctrl) // 2]
    except ValueError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    sim.emit("kvco_end_ratio_min", lowest)
    sim.emit("kvco_end_ratio_max", highest)

    # SETTLED BANK
    try:
        readings = settle_readings(codes, middle, sim.folder("vco") / "settle")
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    for code, (early, late) in zip(codes, readings):
        print(f"# band {code} at {middle:.3f} V: {early / 1e9:.5f} GHz at {STOP * 1e9:g} ns, "
              f"{late / 1e9:.5f} GHz at {(STOP + SETTLE_LATER) * 1e9:g} ns", flush=True)
    sim.emit("band_settling_mhz", settling(*zip(*readings)) / 1e6)
    _, peak, current, _ = results[MID_CODE * WINDOW_POINTS + WINDOW_POINTS // 2]
    sim.emit("amplitude_v", peak)
    sim.emit("vco_power_mw", current * vdd * 1e3)
    sim.emit("vctrl_offset_max_mv", np.max(np.abs(measured - vctrl)) * 1e3)
    table = np.column_stack([np.repeat(np.arange(CODES), WINDOW_POINTS), np.tile(vctrl, CODES), curves.ravel()])
    np.savetxt(sim.folder("vco") / "bands.csv", table, fmt=["%d", "%.4f", "%.6e"], delimiter=",",
               header="code,vctrl_v,frequency_hz", comments="")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["ripple"]:
        sys.exit(ripple_main(int(sys.argv[2]), float(sys.argv[3])))
    sys.exit(main())
