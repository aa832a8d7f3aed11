import importlib
import sys
import time
from pathlib import Path

import numpy as np

from .. import measure, sim
from . import loop_measure

REFERENCE = 100e6
RATIO = 32
TARGET = REFERENCE * RATIO
BITS = 6
EDGE = 40e-12
SOURCE_OHMS = 100
ICP_CODE = 3
RSEL_CODE = 3

SETTLE_STOP = 4e-6
SETTLE_MAX_STEP = 200e-12
SETTLE_TRTOL = 0.3  # tight truncation control cuts the step at each fb and pump edge and nowhere else
FIRST_EDGE = 10e-9
START_ERROR = 1e-9
TOLERANCE = 10e-12
SETTLED_CYCLES = 20
FINAL_LIMIT = 0.5e-9  # lock_win flags wider pulses, so a loop resting beyond this never reads as locked
SHARPNESS = 40  # tanh gain on the sine, about 60 ps edges at 100 MHz
PHASE_FARADS = 1e-9

PREROLL_STOP = 29e-9
WINDOW = 10e-9
RESET = 1e-9
KICK = 0.1
STEP = 50e-12
STEP_EDGE = 1
REFERENCE_CYCLES = 11

LEAVES_SETTLE = ["bias", "pfd", "cp", "lf"]


# CHARACTERISATION

def choose_band(frequency_at, target=TARGET, bits=BITS):
    """Band whose frequency at mid-rail is nearest target; code 0 is the fastest band.

    A successive approximation keeps each trial bit while the trial band is still faster than
    target, then compares the slowest fast band with the next slower one. frequency_at(code)
    is called at most bits + 1 times. Returns (code, {code: Hz}).
    """
    known = {}

    def evaluate(code):
        if code not in known:
            known[code] = float(frequency_at(code))
        return known[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if evaluate(trial) > target:
            code = trial
    candidates = [code, min(code + 1, 2 ** bits - 1)]
    return min(candidates, key=lambda candidate: abs(evaluate(candidate) - target)), known


def lock_point(vctrl, frequency, target=TARGET):
    """Tuning voltage where the band curve crosses target, nearest mid-range, and the gain there (Hz/V)."""
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("band curve needs rising tuning voltages and one frequency each")
    if not np.all(np.isfinite(frequency)):
        raise measure.MeasureError("band curve holds nan or inf")
    offset = frequency - target
    segments = np.nonzero(np.sign(offset[:-1]) != np.sign(offset[1:]))[0]
    if len(segments) == 0:
        raise measure.MeasureError(f"band curve {frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz misses the target")
    middle = (vctrl[0] + vctrl[-1]) / 2
    crossings = []
    for index in segments:
        slope = (frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index])
        crossings.append((vctrl[index] - offset[index] / slope, slope))
    return min(crossings, key=lambda crossing: abs(crossing[0] - middle))


def _block(name):
    return importlib.import_module(f"mercer.bench.{name}")


def characterise(vdd, place):
    vco = _block("vco")
    band, tried = choose_band(lambda code: vco.frequencies([(code, vdd / 2)], place / f"band{code}")[0])
    vctrl, frequency = vco.band_curve(band, step=0.1)
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    lock_vctrl, kvco = lock_point(vctrl, frequency)
    _, up, down = _block("pfdcp").pump_currents([lock_vctrl], folder=place / "pump", code=ICP_CODE)
    delay = float(_block("divider").measure(folder=place / "divider")["fb_delay_s"])
    return {"band": band, "tried": tried, "vctrl": vctrl, "frequency": frequency, "lock_vctrl": lock_vctrl,
            "kvco": kvco, "up": float(np.ravel(up)[0]), "down": float(np.ravel(down)[0]), "fb_delay": delay}


# DECK PIECES

def _fet(name, drain, gate, source, body, kind, width, length=0.15, reason=""):
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} $ {reason}")


INVERTER = "\n".join([
    ".subckt loop_inverter vdd vss a y",
    _fet("xmn", "y", "a", "vss", "vss", "nfet", 0.84, reason="fo4 delay 47 to 56 ps in the delay table"),
    _fet("xmp", "y", "a", "vdd", "vdd", "pfet", 1.68, reason="twice the nfet for equal edges"),
    ".ends loop_inverter"])


def _buffer(name, source, output):
    """Source resistance into an inverter pair, so the block sees a kit gate's edge."""
    return "\n".join([f"r{name} {source} {name}_in {SOURCE_OHMS}",
                      f"x{name}1 vdd 0 {name}_in {name}_mid loop_inverter",
                      f"x{name}2 vdd 0 {name}_mid {output} loop_inverter"])


def _bits(prefix, code, count, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(count))


def _pwl(name, positive, points):
    pairs = " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)
    return f"v{name} {positive} 0 pwl({pairs})"


def _clock_points(rises, vdd, period):
    """PWL corners of a clock whose rising midpoints are rises, high for half a period."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return points if rises else points + [(1.0, 0.0)]


# SETTLING RUN

def settle_deck(vdd, character):
    curve = ", ".join(f"{v:.4f}, {f / RATIO - REFERENCE:.6e}" for v, f in zip(character["vctrl"], character["frequency"]))
    offset = REFERENCE * (FIRST_EDGE + START_ERROR - character["fb_delay"])
    enable = FIRST_EDGE - 3e-9
    return "\n".join([
        INVERTER,
        "vsupply vdd 0 {vdd}",

        "* TRANSISTOR DETECTOR, PUMP AND FILTER",
        "xbias vdd 0 vdd ib_vco ib_cp ib_cml ib_buf bias",
        _fet("xload_vco", "ib_vco", "ib_vco", "0", "0", "nfet", 2.8, 1, "20 uA at 7.1 uA/um, gm/ID 8 at L 1 in the gm/ID table, as the vco input diode"),
        _fet("xload_cml", "ib_cml", "ib_cml", "0", "0", "nfet", 2.8, 1, "20 uA at 7.1 uA/um, gm/ID 8 at L 1, as the divider input diode"),
        _fet("xload_buf", "ib_buf", "ib_buf", "0", "0", "nfet", 16.8, 1, "120 uA at 7.1 uA/um, as the six converter diodes"),
        _pwl("enable", "pfd_en", [(0, 0), (enable, 0), (enable + EDGE, vdd)]),
        "xpfd vdd 0 ref fb pfd_en up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb vctrl ib_cp i2 i1 i0 cp",
        "xlf vdd 0 vctrl r2 r1 r0 hold lf",
        _bits("i", ICP_CODE, 3, vdd), _bits("r", RSEL_CODE, 3, vdd),
        "vhold hold 0 0",

        "* REFERENCE",
        f"vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {1 / REFERENCE / 2 - EDGE:.6e} {1 / REFERENCE:.6e})",
        _buffer("refbuf", "ref_source", "ref"),

        "* BEHAVIOURAL OSCILLATOR AND DIVIDERS",
        "* The phase node holds only the deviation of the divided phase from the reference, in cycles,",
        "* so it stays small and the integration keeps every cycle.",
        f"cphase phase 0 {PHASE_FARADS:g}",
        "rphase phase 0 1e15",
        f"bphase 0 phase i = {PHASE_FARADS:g} * pwl(v(vctrl), {curve})",
        f"bfb fb_source 0 v = {vdd / 2:.6g} * (1 + tanh({SHARPNESS} * sin(2 * pi * ({REFERENCE:g} * (time - {character['fb_delay']:.6e}) + v(phase) - {offset:.9g}))))",
        _buffer("fbbuf", "fb_source", "fb"),

        f".options method=trap trtol={SETTLE_TRTOL:g}",
        "* The operating point holds vctrl and leaves C1 at the same voltage, because no dc current flows in R.",
        f".ic v(vctrl)={character['lock_vctrl']:.6g} v(phase)=0",
        ".control",
        "save v(ref) v(fb) v(vctrl) v(phase)",
        f"tran 1p {SETTLE_STOP:g} 0 {SETTLE_MAX_STEP:g}",
        "wrdata settle.txt v(ref) v(fb) v(vctrl) v(phase)",
        ".endc"])


def judge_settling(data, vdd, fitted):
    """Figures of the settling run from its wrdata columns (time and value, four vectors)."""
    moments = data[:, 0]
    rises = measure.crossings(moments, data[:, 1], vdd / 2)
    feedback = measure.crossings(moments, data[:, 3], vdd / 2)
    reference, feedback = loop_measure.pair_edges(rises, feedback, 1 / REFERENCE)
    errors = feedback - reference
    settled, settle_time, final = loop_measure.settling(reference, errors, TOLERANCE, SETTLED_CYCLES)
    vctrl = data[:, 5]
    inside = bool(fitted[0] <= vctrl.min() and vctrl.max() <= fitted[1])
    last = moments >= reference[-SETTLED_CYCLES]
    final_vctrl = float(np.trapezoid(vctrl[last], moments[last]) / np.ptp(moments[last]))
    return {"settled": settled, "settle_time": settle_time, "final": final, "first": errors[0], "inside": inside,
            "final_vctrl": final_vctrl,
            "vctrl_min": vctrl.min(), "vctrl_max": vctrl.max(), "cycles": len(errors),
            "reference_delay": float(rises[0] - FIRST_EDGE)}


def run_settling(vdd, character, place):
    started = time.monotonic()
    sim.run(settle_deck(vdd, character), "loop_settle", place, leaves=LEAVES_SETTLE)
    elapsed = time.monotonic() - started
    data = measure.read_columns(Path(place) / "settle.txt", 8)
    return judge_settling(data, vdd, (character["vctrl"][0], character["vctrl"][-1])), elapsed


# TRANSISTOR RUN

def tran_deck(vdd, character, vctrl, reference_rises, enable, stop):
    lines = [
        INVERTER,
        "vsupply vdd 0 {vdd}",
        "xpll vdd 0 en rstb ref pfd_en hold b5 b4 b3 b2 b1 b0 i2 i1 i0 r2 r1 r0 clr ph0 ph90 ph180 ph270 fb wide above below vctrl pll",
        "ven en 0 {vdd}",
        _pwl("rstb", "rstb", [(0, 0), (RESET, 0), (RESET + EDGE, vdd)]),
        _bits("b", character["band"], BITS, vdd), _bits("i", ICP_CODE, 3, vdd), _bits("r", RSEL_CODE, 3, vdd),
        "vhold hold 0 0", "vclr clr 0 0",
        _pwl("enable", "pfd_en", [(0, 0), (1, 0)] if enable is None else [(0, 0), (enable, 0), (enable + EDGE, vdd)]),
        _pwl("ref", "ref_source", _clock_points(reference_rises, vdd, 1 / REFERENCE)),
        _buffer("refbuf", "ref_source", "ref"),
        ".options method=trap",
        "* Settled vctrl on the filter, and a differential kick on the tank to start the oscillator.",
        f".ic v(vctrl)={vctrl:.6g} v(xpll.ta)={vdd / 2 + KICK:.6g} v(xpll.tb)={vdd / 2 - KICK:.6g}",
        ".control",
        "save v(xpll.ta) v(xpll.tb) v(fb) v(ref) v(vctrl)",
        f"tran 1p {stop:.6e} 0 {_block('vco').MAX_STEP:.6e}",
        "wrdata tran.txt v(xpll.ta) v(xpll.tb) v(fb) v(ref) v(vctrl)",
        ".endc"]
    return "\n".join(lines)


def _tran(job):
    deck, place = job
    started = time.monotonic()
    sim.run(deck, "loop_tran", place, top=["cells/pll.sp"])
    elapsed = time.monotonic() - started
    data = measure.read_columns(Path(place) / "tran.txt", 10)
    return {"time": data[:, 0], "tank": data[:, 1] - data[:, 3], "fb": data[:, 5], "ref": data[:, 7],
            "vctrl": data[:, 9], "runtime": elapsed}


def place_reference(fb_edges, stop, period=1 / REFERENCE):
    """First reference edge and pfd_en rise from the fb edges of the pre-roll run.

    The reference goes on the last fb edge the pre-roll shows. pfd_en rises a quarter period
    earlier, where ref has not started and fb is in its low phase, so no fb edge can reach the
    pfd before the first reference edge.
    """
    fb_edges = np.asarray(fb_edges, float)
    fb_edges = fb_edges[fb_edges <= stop]
    if len(fb_edges) == 0:
        raise measure.MeasureError("the pre-roll shows no fb edge to place the reference on")
    first = float(fb_edges[-1])
    enable = first - period / 4
    if enable < WINDOW + RESET:
        raise measure.MeasureError(f"last fb edge of the pre-roll at {first * 1e9:.2f} ns leaves no 10 ns window")
    return first, enable


def step_response(plain, stepped, vdd, kvco, first_edge, count_from):
    """Counts, drift and correction sign of the plain and stepped transistor runs."""
    counts = []
    for run in (plain, stepped):
        tank = measure.crossings(run["time"], run["tank"], 0.0)
        fb = measure.crossings(run["time"], run["fb"], vdd / 2)
        fb = fb[fb >= count_from]
        counts.append(loop_measure.counts_per_cycle(fb, tank))

    edges = []
    for run in (plain, stepped):
        reference = measure.crossings(run["time"], run["ref"], vdd / 2)
        fb = measure.crossings(run["time"], run["fb"], vdd / 2)
        edges.append(loop_measure.pair_edges(reference, fb[fb >= first_edge - 1 / REFERENCE / 2], 1 / REFERENCE))
    (plain_reference, plain_fb), (step_reference, step_fb) = edges
    cycles = min(len(plain_fb), len(step_fb))
    if cycles < REFERENCE_CYCLES - 1:
        raise measure.MeasureError(f"{cycles} paired cycles, {REFERENCE_CYCLES - 1} needed")
    fb_difference = step_fb[:cycles] - plain_fb[:cycles]

    start, stop = step_reference[STEP_EDGE], min(plain["time"][-1], stepped["time"][-1])
    grid = np.linspace(start, stop, 2000)
    vctrl_difference = np.interp(grid, stepped["time"], stepped["vctrl"]) - np.interp(grid, plain["time"], plain["vctrl"])
    return {"counts": counts, "drift": loop_measure.drift(plain_fb - plain_reference),
            "first_error": plain_fb[0] - plain_reference[0],
            "fb_difference": fb_difference, "vctrl_difference": vctrl_difference,
            "sign_ok": loop_measure.correction_sign(kvco, vctrl_difference, fb_difference[-1], STEP)}


def run_transistor(vdd, character, vctrl, place, delay):
    started = time.monotonic()
    preroll = _tran((tran_deck(vdd, character, vctrl, [], None, PREROLL_STOP), place / "preroll"))
    preroll["runtime"] = time.monotonic() - started
    first, enable = place_reference(measure.crossings(preroll["time"], preroll["fb"], vdd / 2), PREROLL_STOP)
    frequency = measure.frequency(preroll["time"], preroll["tank"], 0.0, enable - WINDOW, enable)

    period = 1 / REFERENCE
    plain = [first - delay + index * period for index in range(REFERENCE_CYCLES)]
    stepped = [rise + (STEP if index >= STEP_EDGE else 0) for index, rise in enumerate(plain)]
    stop = plain[-1] + period / 2 + STEP
    jobs = [(tran_deck(vdd, character, vctrl, rises, enable, stop), place / name)
            for rises, name in ((plain, "plain"), (stepped, "step"))]
    runs = sim.parallel(_tran, jobs)
    return preroll, frequency, first, enable, runs


# BENCH

def main():
    vdd = sim.corner().vdd
    place = sim.folder("loop")
    try:
        started = time.monotonic()
        character = characterise(vdd, place)
        sim.emit("runtime_characterise_s", time.monotonic() - started)
        sim.emit("fit_vctrl_min_v", character["vctrl"][0])
        sim.emit("fit_vctrl_max_v", character["vctrl"][-1])
        sim.emit("fit_f_min_ghz", character["frequency"].min() / 1e9)
        sim.emit("fit_f_max_ghz", character["frequency"].max() / 1e9)
        sim.emit("band", character["band"])
        sim.emit("lock_vctrl_v", character["lock_vctrl"])
        sim.emit("kvco_mhz_v", character["kvco"] / 1e6)
        sim.emit("icp_up_ua", character["up"] * 1e6)
        sim.emit("icp_dn_ua", character["down"] * 1e6)
        sim.emit("fb_delay_ps", character["fb_delay"] * 1e12)

        settle, elapsed = run_settling(vdd, character, place / "settle")
        sim.emit("runtime_settle_s", elapsed)
        sim.emit("settle_first_error_ps", settle["first"] * 1e12)
        sim.emit("settle_time_us", settle["settle_time"] * 1e6)
        sim.emit("settle_final_error_ps", settle["final"] * 1e12)
        sim.emit("settle_vctrl_min_v", settle["vctrl_min"])
        sim.emit("settle_vctrl_max_v", settle["vctrl_max"])
        sim.emit("settle_final_vctrl_v", settle["final_vctrl"])
        sim.emit("settle_in_range", int(settle["inside"]))
        sim.emit("settled", int(settle["settled"]))

        start = settle["final_vctrl"]
        preroll, frequency, first, enable, runs = run_transistor(vdd, character, start, place, settle["reference_delay"])
        sim.emit("runtime_preroll_s", preroll["runtime"])
        sim.emit("runtime_tran_s", max(run["runtime"] for run in runs))
        sim.emit("runtime_tran_plain_s", runs[0]["runtime"])
        sim.emit("runtime_tran_step_s", runs[1]["runtime"])
        sim.emit("tran_frequency_ghz", frequency / 1e9)
        sim.emit("tran_enable_ns", enable * 1e9)
        sim.emit("tran_first_edge_ns", first * 1e9)
        response = step_response(*runs, vdd, character["kvco"], first, enable - WINDOW)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sim.emit("locked", 0)
        return 1

    for counts in response["counts"]:
        for count in counts:
            sim.emit("tran_count", count)
    sim.emit("tran_first_error_ps", response["first_error"] * 1e12)
    sim.emit("tran_drift_ps_per_cycle", response["drift"] * 1e12)
    for index, difference in enumerate(response["fb_difference"]):
        print(f"# cycle {index}: fb(step) - fb(plain) = {difference * 1e12:.2f} ps")
    sim.emit("step_fb_last_ps", response["fb_difference"][-1] * 1e12)
    sim.emit("step_vctrl_mean_mv", np.mean(response["vctrl_difference"]) * 1e3)
    sim.emit("correction_sign_ok", int(response["sign_ok"]))

    counted = all(np.all(counts == RATIO) for counts in response["counts"])
    near = abs(settle["final"]) < FINAL_LIMIT
    locked = settle["settled"] and near and settle["inside"] and counted and response["sign_ok"]
    sim.emit("locked", int(locked))
    return 0


if __name__ == "__main__":
    sys.exit(main())
