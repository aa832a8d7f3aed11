import argparse
import dataclasses
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import edges
from model.parameters import Parameters
from .. import measure, sim
from ..logic.loop_codes import ICP_CODE, RSEL_CODE
from . import character, loop_measure, pfdcp, vco
from .loop_measure import RATIO

REFERENCE = 100e6
TARGET = REFERENCE * RATIO
EDGE = 40e-12
SOURCE_OHMS = 100

SETTLE_STOP = 4e-6
SETTLE_MAX_STEP = 200e-12
SETTLE_TRTOL = 0.3  # tight truncation control cuts the step at each fb and pump edge and nowhere else
SETTLE_CHECK_FROM = 0.6e-6
SETTLE_CHECK_EVERY = 0.1e-6
SETTLE_QUIET = 0.3e-6  # thirty cycles of a still phase node end the run
FIRST_EDGE = 10e-9
START_ERROR = 1e-9
TOLERANCE = 10e-12
SETTLED_CYCLES = 20
SHARPNESS = 40  # tanh gain on the sine, about 60 ps edges at 100 MHz
PHASE_FARADS = 1e-9
SETTLE_PROBES = ["v(ref)", "v(fb)", "v(vctrl)", "v(phase)"]

WARMUP_STOP = 10e-9
PREROLL_STOP = 15e-9
WINDOW = 10e-9
RESET = 1e-9
KICK = 0.1
START_KICK = 0.01  # a small kick from the running common mode, so the tank grows without overshoot
FREQUENCY_TOLERANCE = 0.2e6
QUIET_OFFSET = 5e-3  # vctrl - C1 at the start, 0.3 MHz decaying with R C2, about 2 ps of phase in all
FILTER_TIME = 25e-9  # R times C2 as seen at vctrl, the guess when a pre-roll shows no decay
SECANT_STEPS = 6
SECANT_LARGEST = 0.3
SECANT_SPAN = 0.05  # wider apart, the band curve bends, so its local gain steps instead
PUSH_LARGEST = 0.1
STEP = 50e-12
STEP_EDGE = 1
REFERENCE_CYCLES = 11
TAIL = 2e-9  # after the last reference edge, for its fb edge and the last count
GAIN_BOUNDS = (0.5, 2.0)
GAIN_TRIALS = 16  # a golden section over the bounds, which leaves the fitted ratio within 0.2 %
GAIN_OFF = (1.25, 0.8)  # loop gains off by a quarter, which the comparison must fail
PULSE_WIDTHS = (100e-12,)  # the pump's charge past its zero over a width of the settling's later pulses
PULSE_POINTS = (0.0, 0.25, 0.45)  # from the lock point, so that the pulses start across the settling's vctrl
TRAN_PROBES = ["v(xpll.ta)", "v(xpll.tb)", "v(fb)", "v(ref)", "v(vctrl)", "v(xpll.xlf.c1)", "v(xpll.xvco.tail)"]

LEAVES_SETTLE = ["bias", "pfd", "cp", "lf", "vco", "vwin", "lock_win"]


@dataclasses.dataclass(frozen=True)
class Stimulus:
    """Reference of the loop and the phase step of its transistor run, and the reference cycles that run holds."""
    reference: float = REFERENCE
    step: float = STEP
    cycles: int = REFERENCE_CYCLES

    def __post_init__(self):
        if not (90e6 <= self.reference <= 110e6 and 0 < self.step < 1 / self.reference / 4 and self.cycles >= 3):
            raise ValueError(f"a {self.reference / 1e6:g} MHz reference with a {self.step * 1e12:g} ps step over "
                             f"{self.cycles} cycles")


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


class _Timer:
    """Prints the wall and CPU seconds of one part of the bench, ngspice runs included."""

    def __init__(self, name):
        self.name = name

    @staticmethod
    def _cpu():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def __enter__(self):
        self.wall, self.cpu = time.monotonic(), self._cpu()
        return self

    def __exit__(self, *_):
        sim.emit(f"runtime_{self.name}_s", time.monotonic() - self.wall)
        sim.emit(f"cpu_{self.name}_s", self._cpu() - self.cpu)


# SETTLING RUN

def settle_control(stop=SETTLE_STOP, reference=REFERENCE):
    """Control block that runs the settling deck until its phase node has been still for SETTLE_QUIET, or to stop.

    The phase node is the divided phase less the reference, so a span under half the settling
    tolerance over thirty cycles leaves the edge judgement at least twenty settled cycles.
    """
    still = TOLERANCE * reference / 2
    probes = " ".join(SETTLE_PROBES)
    return "\n".join([
        ".control", sim.WRDATA, f"save {probes}",
        f"let limit = {SETTLE_CHECK_FROM:g}", f"let last = {stop:g}",
        f"stop when time > {SETTLE_CHECK_FROM:g}",
        f"tran 1p {stop:g} 0 {SETTLE_MAX_STEP:g}",
        "while limit < last",
        f"  let start = limit - {SETTLE_QUIET:g}",
        "  meas tran phase_high max v(phase) from=$&start to=$&limit",
        "  meas tran phase_low min v(phase) from=$&start to=$&limit",
        f"  if phase_high - phase_low < {still:g}",
        "    break",
        "  end",
        f"  let limit = limit + {SETTLE_CHECK_EVERY:g}",
        "  delete all",
        "  if limit < last",
        "    stop when time > $&limit",
        "  end",
        "  resume",
        "end",
        f"wrdata settle.txt {probes}",
        ".endc"])


def _settle_network(vdd, band, common):
    """Transistor bias, pfd, cp and lf, the vco's tuning port, vwin and lock_win of the settling deck."""
    enable = FIRST_EDGE - 3e-9
    return [
        INVERTER,
        "vsupply vdd 0 {vdd}",

        "* TRANSISTOR DETECTOR, PUMP AND FILTER",
        "xbias vdd 0 vdd ib_vco ib_cp ib_cml ib_buf bias",
        _fet("xload_cml", "ib_cml", "ib_cml", "0", "0", "nfet", 2.8, 1, "20 uA at 7.1 uA/um, gm/ID 8 at L 1, as the divider input diode"),
        _fet("xload_buf", "ib_buf", "ib_buf", "0", "0", "nfet", 16.8, 1, "120 uA at 7.1 uA/um, as the six converter diodes"),
        _pwl("enable", "pfd_en", [(0, 0), (enable, 0), (enable + EDGE, vdd)]),
        "xpfd vdd 0 ref fb pfd_en up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb vctrl ib_cp i2 i1 i0 cp",
        "xlf vdd 0 vctrl r2 r1 r0 hold lf",
        _bits("i", ICP_CODE, 3, vdd), _bits("r", RSEL_CODE, 3, vdd),
        "vhold hold 0 0",

        "* TUNING PORT AND MONITORS AS IN THE TOP LEVEL",
        "* The tank is held at its running common mode, so the varactor wells, the tuning RC and",
        "* the vco's input diode on ib_vco load the filter and the bias as in the pll.",
        "xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ib_vco hold vco",
        _bits("b", band, character.BITS, vdd),
        f"vta ta 0 {common:.6g}", f"vtb tb 0 {common:.6g}",
        "xwindow vdd 0 vctrl above below vwin",
        "xlock vdd 0 up dn clr wide lock_win",
        "vclr clr 0 0"]


def settle_deck(vdd, curve_vctrl, curve_hz, fb_delay, lock_vctrl, band, common, probe=False, reference=REFERENCE):
    """The settling deck: transistor bias, pfd, cp and lf, the vco's tuning port, vwin and lock_win, and a
    behavioural oscillator and divider.

    The vco cell hangs on vctrl as in the top level, with its tank held at the running common mode
    (common), so that its wells and tuning RC load vctrl while the phase node stands in for its tank.
    With probe, ref and fb are held low instead of the clocks, a source holds vctrl at the start, and
    an AC sweep reads the current that the network at vctrl takes. The behavioural oscillator draws
    nothing from vctrl, and its phase node has no operating point, so it is left out there.
    """
    curve = ", ".join(f"{v:.4f}, {f / RATIO - reference:.6e}" for v, f in zip(curve_vctrl, curve_hz))
    offset = reference * (FIRST_EDGE + START_ERROR - fb_delay)
    lines = _settle_network(vdd, band, common)
    if probe:
        return "\n".join(lines + ["vref ref 0 0", "vfb fb 0 0", f"vprobe vctrl 0 dc {lock_vctrl:.6g} ac 1",
                                   impedance_control()])
    return "\n".join(lines + [
        "* REFERENCE",
        f"vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {1 / reference / 2 - EDGE:.6e} {1 / reference:.6e})",
        _buffer("refbuf", "ref_source", "ref"),

        "* BEHAVIOURAL OSCILLATOR AND DIVIDERS",
        "* The phase node holds only the deviation of the divided phase from the reference, in cycles,",
        "* so it stays small and the integration keeps every cycle.",
        f"cphase phase 0 {PHASE_FARADS:g}",
        "rphase phase 0 1e15",
        f"bphase 0 phase i = {PHASE_FARADS:g} * pwl(v(vctrl), {curve})",
        f"bfb fb_source 0 v = {vdd / 2:.6g} * (1 + tanh({SHARPNESS} * sin(2 * pi * ({reference:g} * (time - {fb_delay:.6e}) + v(phase) - {offset:.9g}))))",
        _buffer("fbbuf", "fb_source", "fb"),
        f".options method=trap trtol={SETTLE_TRTOL:g} klu",
        "* The operating point holds vctrl and leaves C1 at the same voltage, because no dc current flows in R.",
        f".ic v(vctrl)={lock_vctrl:.6g} v(phase)=0",
        settle_control(reference=reference)])


def pulse_deck(vdd, band, common, reference=REFERENCE):
    """The settling deck's network with ref and fb as clocks {skew} apart through the same buffers, and vmeter
    between the pump and vctrl, preset to {point}."""
    period = 1 / reference
    clock = f"{EDGE:g} {EDGE:g} {period / 2 - EDGE:.6e} {period:.6e}"
    return pfdcp.metered("\n".join(_settle_network(vdd, band, common) + [
        "* CLOCKS",
        ".param point=0.9 skew=0",
        f"vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {clock})",
        _buffer("refbuf", "ref_source", "ref"),
        f"vfb fb_source 0 pulse(0 {vdd} {{{FIRST_EDGE - EDGE / 2:.6e} + skew}} {clock})",
        _buffer("fbbuf", "fb_source", "fb"),
        f".options method=trap trtol={SETTLE_TRTOL:g} klu",
        "* The meter adds a save line of its own, so vctrl must be named as well.",
        ".save v(vctrl)",
        ".ic v(vctrl)={point}"]))


def pulse_charge(session, point, skew, reference=REFERENCE):
    """Pump charge (C) of the second of two equal pulses from vctrl preset to point, and vctrl before it."""
    period = 1 / reference
    begin, end = FIRST_EDGE + period / 2, FIRST_EDGE + period * 3 / 2
    before = FIRST_EDGE + period - max(PULSE_WIDTHS) - 0.2e-9
    numbers = sim.values(session.command("\n".join([
        f"alterparam point={point:.6f}", f"alterparam skew={skew:.6e}", "reset",
        f"tran 1p {end + 0.2e-9:.6e} 0 {SETTLE_MAX_STEP:g}",
        f"meas tran pulse_charge integ i(vmeter) from={begin:.6e} to={end:.6e}",
        f"meas tran pulse_vctrl find v(vctrl) at={before:.6e}", "destroy all"])))
    if "pulse_charge" not in numbers or "pulse_vctrl" not in numbers:
        raise sim.SimulationError(f"{session.name}: measure pulse_charge or pulse_vctrl failed")
    return numbers["pulse_charge"], numbers["pulse_vctrl"]


def far_gains(charges, zero, widths=PULSE_WIDTHS):
    """{side: [(vctrl, A) for each width]}, the net charge per second of skew from zero to each width, UP leading
    ("up") and DN leading ("dn"), from {skew: (C, vctrl before the pulse)} of one point."""
    try:
        middle = charges[zero][0]
        pairs = {(width, sign): charges[zero + sign * width] for width in widths for sign in (1, -1)}
    except KeyError as missing:
        raise measure.MeasureError(f"no pump charge at a source skew of {missing}") from None
    found = {"up": [], "dn": []}
    for width in widths:
        for side, sign in (("up", 1), ("dn", -1)):
            charge, vctrl = pairs[width, sign]
            gain = (charge - middle) * sign / width
            if not (np.isfinite(gain) and gain > 0 and np.isfinite(vctrl)):
                raise measure.MeasureError(f"the pump's charge {charge:.3g} C at {width * 1e12:g} ps from "
                                           f"{middle:.3g} C at the zero: no gain")
            found[side].append((float(vctrl), float(gain)))
    return found


def measure_far_gains(parameters, band, common, lock_vctrl, place):
    """The parameters with the pump's far charge gains over PULSE_WIDTHS, read on the pulse deck at
    PULSE_POINTS from the lock point, each against vctrl before its pulse and over the mean DC current there."""
    vdd, zero = parameters.vdd, parameters.static_phase_error_s
    skews = [zero] + [zero + sign * width for width in PULSE_WIDTHS for sign in (1, -1)]

    def point_gains(item):
        index, point = item
        session = sim.Session(pulse_deck(vdd, band, common, parameters.reference_hz), f"pulse{index}", Path(place),
                              leaves=LEAVES_SETTLE)
        try:
            charges = {skew: pulse_charge(session, point, skew, parameters.reference_hz) for skew in skews}
        finally:
            session.close()
        return far_gains(charges, zero)

    points = [lock_vctrl + offset for offset in PULSE_POINTS]
    found = sim.parallel(point_gains, list(enumerate(points)))
    tables = {}
    for side in ("up", "dn"):
        tables[side] = [sorted(gains[side][index] for gains in found) for index in range(len(PULSE_WIDTHS))]
        for width, table in zip(PULSE_WIDTHS, tables[side]):
            voltages = [vctrl for vctrl, _ in table]
            if any(later - earlier < 1e-3 for earlier, later in zip(voltages, voltages[1:])):
                raise measure.MeasureError(f"the far gains at {width * 1e12:g} ps, {side} leading, start at "
                                           f"{', '.join(f'{v:.4f}' for v in voltages)} V, not rising")
    ratios = {side: [[gain / float(np.mean(parameters.pump(vctrl, parameters.icp_code_measured))) for vctrl, gain in table]
                     for table in tables[side]] for side in tables}
    return dataclasses.replace(
        parameters, pump_near_s=pfdcp.NEAR, pump_far_s=list(PULSE_WIDTHS),
        pump_far_up_vctrl=[[vctrl for vctrl, _ in table] for table in tables["up"]], pump_far_up=ratios["up"],
        pump_far_dn_vctrl=[[vctrl for vctrl, _ in table] for table in tables["dn"]], pump_far_dn=ratios["dn"])


def report_far_gains(parameters):
    for side, name in (("up", "UP"), ("dn", "DN")):
        for width, voltages, gains in zip(parameters.pump_far_s, getattr(parameters, f"pump_far_{side}_vctrl"),
                                          getattr(parameters, f"pump_far_{side}")):
            for vctrl, gain in zip(voltages, gains):
                print(f"# charge gain over {width * 1e12:g} ps from the zero, {name} leading, from {vctrl:.3f} V: "
                      f"{gain:.3f} of the mean DC current (near gain {float(parameters.gain(vctrl)):.3f})")
                sim.emit(f"pump_gain_far_{side}", gain)


def impedance_control():
    return "\n".join([".control", "set wr_singlescale",
                      f"ac dec {character.IMPEDANCE_PER_DECADE} {character.IMPEDANCE_FROM:g} {character.IMPEDANCE_TO:g}",
                      "let zreal = real(-1 / i(vprobe))", "let zimag = imag(-1 / i(vprobe))",
                      "wrdata impedance.txt zreal zimag", ".endc"])


def settle_impedance(vdd, curve_vctrl, curve_hz, fb_delay, lock_vctrl, band, common, place):
    """(R, C1, C2, zero Hz, pole Hz) fitted to the impedance at vctrl of the settling deck at its start."""
    sim.run(settle_deck(vdd, curve_vctrl, curve_hz, fb_delay, lock_vctrl, band, common, probe=True),
            "loop_settle_impedance", place, leaves=LEAVES_SETTLE)
    frequency, impedance = character.read_impedance(Path(place) / "impedance.txt")
    return character.filter_figures({RSEL_CODE: (frequency, impedance)})[RSEL_CODE]


def judge_settling(vectors, vdd, reference=REFERENCE):
    """Figures of the settling run from its vectors by name."""
    moments = vectors["time"]
    rises = measure.crossings(moments, vectors["v(ref)"], vdd / 2)
    feedback = measure.crossings(moments, vectors["v(fb)"], vdd / 2)
    edges, feedback = loop_measure.pair_edges(rises, feedback, 1 / reference)
    errors = feedback - edges
    settled, settle_time, final = loop_measure.settling(edges, errors, TOLERANCE, SETTLED_CYCLES)
    vctrl = vectors["v(vctrl)"]
    final_vctrl = loop_measure.mean_over(moments, vctrl, edges[-SETTLED_CYCLES], moments[-1])
    return {"settled": settled, "settle_time": settle_time, "final": final, "first": errors[0],
            "final_vctrl": final_vctrl, "vctrl_min": vctrl.min(), "vctrl_max": vctrl.max(), "cycles": len(errors),
            "stop": moments[-1], "reference_delay": float(rises[0] - FIRST_EDGE), "reference": edges,
            "errors": errors}


def run_settling(vdd, curve_vctrl, curve_hz, fb_delay, lock_vctrl, band, common, place, reference=REFERENCE):
    sim.run(settle_deck(vdd, curve_vctrl, curve_hz, fb_delay, lock_vctrl, band, common, reference=reference),
            "loop_settle", place, leaves=LEAVES_SETTLE)
    return judge_settling(measure.read_vectors(Path(place) / "settle.txt", SETTLE_PROBES), vdd, reference)


# TRANSISTOR RUN

@dataclasses.dataclass(frozen=True)
class Start:
    """Initial conditions of a transistor run.

    C1 sits at vctrl. The C2 side (vctrl and the varactor wells) starts push lower, by the charge
    that the growing tank pushes through the varactors. The tank common mode and the vco tail
    start at their averages while oscillating, so the growing tank kicks no bias filter or plate.
    Without a common mode the run starts from the operating point with a larger kick.
    """
    vctrl: float
    push: float = 0.0
    common: float | None = None
    tail: float | None = None

    def initial(self, vdd):
        if self.common is None:
            return f".ic v(vctrl)={self.vctrl:.6g} v(xpll.ta)={vdd / 2 + KICK:.6g} v(xpll.tb)={vdd / 2 - KICK:.6g}"
        side = self.vctrl - self.push
        return (f".ic v(xpll.xlf.c1)={self.vctrl:.6g} v(vctrl)={side:.6g} v(xpll.xvco.tune)={side:.6g} "
                f"v(xpll.ta)={self.common + START_KICK:.6g} v(xpll.tb)={self.common - START_KICK:.6g} "
                f"v(xpll.xvco.tail)={self.tail:.6g}")


def tran_deck(vdd, band, start, reference_rises, enable, stop, reference=REFERENCE):
    probes = " ".join(TRAN_PROBES)
    return "\n".join([
        INVERTER,
        "vsupply vdd 0 {vdd}",
        "xpll vdd 0 en rstb ref pfd_en hold b5 b4 b3 b2 b1 b0 i2 i1 i0 r2 r1 r0 clr ph0 ph90 ph180 ph270 fb wide above below vctrl pll",
        "ven en 0 {vdd}",
        _pwl("rstb", "rstb", [(0, 0), (RESET, 0), (RESET + EDGE, vdd)]),
        _bits("b", band, character.BITS, vdd), _bits("i", ICP_CODE, 3, vdd), _bits("r", RSEL_CODE, 3, vdd),
        "vhold hold 0 0", "vclr clr 0 0",
        _pwl("enable", "pfd_en", [(0, 0), (1, 0)] if enable is None else [(0, 0), (enable, 0), (enable + EDGE, vdd)]),
        _pwl("ref", "ref_source", _clock_points(reference_rises, vdd, 1 / reference)),
        _buffer("refbuf", "ref_source", "ref"),
        "* KLU gives the same transient as the default solver here, in four fifths of the time.",
        ".options method=trap klu",
        start.initial(vdd),
        ".control", sim.WRDATA, f"save {probes}",
        f"tran 1p {stop:.6e} 0 {vco.MAX_STEP:.6e}",
        f"wrdata tran.txt {probes}",
        ".endc"])


def _tran(job):
    deck, place = job
    sim.run(deck, "loop_tran", place, top=["benches/spine.inc", "cells/pll.sp"])
    vectors = measure.read_vectors(Path(place) / "tran.txt", TRAN_PROBES)
    return {"time": vectors["time"], "tank": vectors["v(xpll.ta)"] - vectors["v(xpll.tb)"],
            "common": (vectors["v(xpll.ta)"] + vectors["v(xpll.tb)"]) / 2, "fb": vectors["v(fb)"],
            "ref": vectors["v(ref)"], "vctrl": vectors["v(vctrl)"], "c1": vectors["v(xpll.xlf.c1)"],
            "tail": vectors["v(xpll.xvco.tail)"]}


def preroll_figures(run, begin, stop):
    """Frequency, mean vctrl, tank common mode and tail from begin to stop, and the vctrl - C1 offset at time 0.

    vctrl - C1 decays as C2 shares its charge with C1. Its value at time 0 is taken from the second
    half of the run, after the tank has grown.
    """
    moments, window = run["time"], (begin, stop)
    difference = run["vctrl"] - run["c1"]
    quarters = [stop / 2, stop * 3 / 4, stop]
    early, late = ((loop_measure.mean_over(moments, difference, first, last), (first + last) / 2)
                   for first, last in zip(quarters, quarters[1:]))
    return {"frequency": measure.frequency(moments, run["tank"], 0.0, *window),
            "vctrl": loop_measure.mean_over(moments, run["vctrl"], *window),
            "common": loop_measure.mean_over(moments, run["common"], *window),
            "tail": loop_measure.mean_over(moments, run["tail"], *window),
            "offset": loop_measure.starting_offset(early, late, FILTER_TIME)[0]}


def warm_up(vdd, band, vctrl, place):
    """Figures of the whole deck run from its operating point, the running tank common mode and tail among them."""
    return preroll_figures(_tran((tran_deck(vdd, band, Start(vctrl), [], None, WARMUP_STOP), place / "warmup")),
                           WARMUP_STOP / 2, WARMUP_STOP)


def find_start(vdd, band, gain, vctrl, place, warmup=None, target=TARGET):
    """A warm-up, unless one is given, then pre-rolls until the oscillator runs within FREQUENCY_TOLERANCE
    of target and vctrl starts at C1.

    The warm-up gives the running tank common mode and tail. Each pre-roll then takes them from the
    one before, its vctrl from a secant on the frequency against the mean vctrl (gain(vctrl) is the
    band curve's slope, Hz/V), and its push from a secant on the offset. Returns the accepted start,
    its pre-roll, and the figures of each pre-roll.
    """
    if warmup is None:
        warmup = warm_up(vdd, band, vctrl, place)
    start = Start(vctrl, 0.0, warmup["common"], warmup["tail"])
    tuning, pushes, figures = [], [], []
    for step in range(SECANT_STEPS):
        preroll = _tran((tran_deck(vdd, band, start, [], None, PREROLL_STOP), place / f"preroll{step}"))
        found = preroll_figures(preroll, PREROLL_STOP - WINDOW, PREROLL_STOP)
        figures.append(found)
        print(f"# pre-roll {step}: C1 {start.vctrl:.5f} V, push {start.push * 1e3:.2f} mV, "
              f"{found['frequency'] / 1e9:.6f} GHz at {found['vctrl']:.5f} V, offset {found['offset'] * 1e3:.2f} mV",
              flush=True)
        if abs(found["frequency"] - target) <= FREQUENCY_TOLERANCE and abs(found["offset"]) <= QUIET_OFFSET:
            return start, preroll, figures
        # A pre-roll that started far from quiet still has kicked plates in its window, so it gets
        # a step of its own on the gain but joins no later secant.
        tuning = [point for point in tuning if abs(point[2]) <= QUIET_OFFSET]
        tuning.append((found["vctrl"], found["frequency"], found["offset"]))
        pushes.append((start.push, found["offset"]))
        start = Start(loop_measure.secant_step([point[:2] for point in tuning], target, gain(found["vctrl"]),
                                               SECANT_LARGEST, SECANT_SPAN),
                      loop_measure.secant_step(pushes, 0.0, -1.0, PUSH_LARGEST), found["common"], found["tail"])
    raise measure.MeasureError(f"no quiet start within {FREQUENCY_TOLERANCE / 1e6:g} MHz in {SECANT_STEPS} pre-rolls")


def place_reference(fb_edges, stop, period=1 / REFERENCE):
    """First reference edge and pfd_en rise from the fb edges of the pre-roll run.

    The reference goes on the first fb edge inside the pre-roll's last WINDOW, where its frequency
    was measured and the tank has grown. pfd_en rises a quarter period earlier, where ref has not
    started and fb is in its low phase, so no fb edge can reach the pfd before the first reference edge.
    """
    fb_edges = np.asarray(fb_edges, float)
    fb_edges = fb_edges[(fb_edges >= stop - WINDOW) & (fb_edges <= stop)]
    if len(fb_edges) == 0:
        raise measure.MeasureError("the pre-roll shows no fb edge in its window to place the reference on")
    first = float(fb_edges[0])
    if first - period / 4 < RESET:
        raise measure.MeasureError(f"fb edge at {first * 1e9:.2f} ns leaves no room for pfd_en after the reset")
    return first, first - period / 4


def step_response(plain, stepped, vdd, first_edge, count_from, reference=REFERENCE, cycles=REFERENCE_CYCLES):
    """Counts, first error, drift and fb difference of the plain and stepped transistor runs."""
    counts = []
    for run in (plain, stepped):
        tank = measure.crossings(run["time"], run["tank"], 0.0)
        fb = measure.crossings(run["time"], run["fb"], vdd / 2)
        counts.append(loop_measure.counts_per_cycle(fb[fb >= count_from], tank))

    edges = []
    for run in (plain, stepped):
        rises = measure.crossings(run["time"], run["ref"], vdd / 2)
        fb = measure.crossings(run["time"], run["fb"], vdd / 2)
        edges.append(loop_measure.pair_edges(rises, fb[fb >= first_edge - 1 / reference / 2], 1 / reference))
    (plain_reference, plain_fb), (_, step_fb) = edges
    paired = min(len(plain_fb), len(step_fb))
    if paired < cycles - 1:
        raise measure.MeasureError(f"{paired} paired cycles, {cycles - 1} needed")

    # The model starts from the filter as it stands over the nanosecond before the first edge.
    before = (plain_reference[0] - 1e-9, plain_reference[0])
    return {"counts": counts, "drift": loop_measure.drift((plain_fb - plain_reference)[:paired]),
            "first_error": plain_fb[0] - plain_reference[0], "fb_difference": step_fb[:paired] - plain_fb[:paired],
            "vctrl": loop_measure.mean_over(plain["time"], plain["vctrl"], *before),
            "c1": loop_measure.mean_over(plain["time"], plain["c1"], *before)}


def run_transistor(vdd, band, start, preroll, static_error, delay, place, stimulus=Stimulus()):
    """The plain and stepped runs from the accepted start, the first reference edge at the static error."""
    period = 1 / stimulus.reference
    first, enable = place_reference(measure.crossings(preroll["time"], preroll["fb"], vdd / 2), PREROLL_STOP, period)
    plain = [first - static_error - delay + index * period for index in range(stimulus.cycles)]
    stepped = [rise + (stimulus.step if index >= STEP_EDGE else 0) for index, rise in enumerate(plain)]
    stop = plain[-1] + stimulus.step + TAIL
    jobs = [(tran_deck(vdd, band, start, rises, enable, stop, stimulus.reference), place / name)
            for rises, name in ((plain, "plain"), (stepped, "step"))]
    runs = sim.parallel(_tran, jobs)
    return first, enable, runs


# MODEL AGREEMENT

def model_settling(parameters, band, record, gain_scale=1.0):
    """Reference edges and fb - ref of the edge model at each, started as the settling run started."""
    run = edges.settling(parameters, band, ICP_CODE, RSEL_CODE, record["vctrl_v"], record["first_error_s"],
                         len(record["error_s"]), vc1=record["vctrl_v"], gain_scale=gain_scale)
    return run["reference_s"], run["error_s"]


def settling_error_pct(parameters, band, record, gain_scale=1.0):
    """Largest gap between the model and the settling run at any reference edge, in % of the first error."""
    model_times, model_errors = model_settling(parameters, band, record, gain_scale)
    return loop_measure.settling_error_pct(model_times, model_errors, record["reference_s"], record["error_s"],
                                           1 / parameters.reference_hz)


def fitted_gain(parameters, band, record):
    """The scale on the model's pump charge that brings it nearest the settling run, and the gap left (%)."""
    return loop_measure.bounded_minimum(lambda scale: settling_error_pct(parameters, band, record, scale),
                                        *GAIN_BOUNDS, GAIN_TRIALS)


def model_difference(parameters, band, response, step=STEP):
    """fb(stepped) - fb(plain) at each reference edge of the edge model, started from the transistor run's state."""
    return edges.step_response(parameters, band, ICP_CODE, RSEL_CODE, response["vctrl"], response["c1"],
                               response["first_error"], step, STEP_EDGE, len(response["fb_difference"]))


# SETTLING RECORD

def settling_record(settle, lock_vctrl):
    """The settling run as the model comparison reads it: the start and fb - ref at each reference edge."""
    return {"vctrl_v": float(lock_vctrl), "first_error_s": float(settle["first"]),
            "reference_s": [float(value) for value in settle["reference"]],
            "error_s": [float(value) for value in settle["errors"]]}


def write_case(path, parameters, band, record):
    """The settling record with the parameters of its run, cut to the run's band and rsel code."""
    index = parameters.band_codes.index(band)
    cut = dataclasses.replace(parameters, band_codes=[band], band_vctrl=[parameters.band_vctrl[index]],
                              band_hz=[parameters.band_hz[index]], powers_w={},
                              filter_r_ohm={str(RSEL_CODE): parameters.filter(RSEL_CODE)[0]})
    case = {"source": f"settling run of the loop bench (mercer.bench.loop) at corner {parameters.corner}, "
                      f"with the parameters that the bench characterised for it",
            "band": band, "icp_code": ICP_CODE, "rsel_code": RSEL_CODE,
            "record": record | {"reference_s": [float(f"{value:.10g}") for value in record["reference_s"]],
                                "error_s": [float(f"{value:.6g}") for value in record["error_s"]]},
            "parameters": cut.to_dict()}
    lines = [f"{json.dumps(name)}: {json.dumps(value, allow_nan=False)}" for name, value in case.items()]
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")


def read_case(path):
    """(parameters, band, record) of a settling case written by write_case."""
    try:
        case = json.loads(Path(path).read_text())
        found = Parameters.from_dict(case["parameters"]), int(case["band"]), case["record"]
        codes = (case["icp_code"], case["rsel_code"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"can't read the settling case {path}: {error}") from None
    if codes != (ICP_CODE, RSEL_CODE):
        raise measure.MeasureError(f"the settling case ran at icp and rsel codes {codes}, the loop's are {ICP_CODE, RSEL_CODE}")
    return found


# BENCH

def compare_settling(parameters, band, record):
    """Prints the model against the settling run: at its own loop gain and a quarter off it, at the gain
    that fits best, and the smaller gap of a quarter off that."""
    sim.emit("settle_model_error_pct", settling_error_pct(parameters, band, record))
    for scale in GAIN_OFF:
        sim.emit(f"settle_model_error_x{scale:g}_pct".replace(".", "p"), settling_error_pct(parameters, band, record, scale))
    scale, gap = fitted_gain(parameters, band, record)
    sim.emit("settle_fit_gain_ratio", scale)
    sim.emit("settle_fit_error_pct", gap)
    sim.emit("settle_fit_off_error_pct", min(settling_error_pct(parameters, band, record, scale * off) for off in GAIN_OFF))


def stimulus_from(argv):
    """The Stimulus that the command line asks for; the bench's own reference, step and cycles by default."""
    parser = argparse.ArgumentParser(prog="python3 -m mercer.bench.loop")
    parser.add_argument("--reference", type=float, default=REFERENCE, help="reference (Hz) whose chosen band is run")
    parser.add_argument("--step", type=float, default=STEP, help="phase step of the reference (s)")
    parser.add_argument("--cycles", type=int, default=REFERENCE_CYCLES, help="reference cycles of each transistor run")
    options = parser.parse_args(argv)
    return Stimulus(options.reference, options.step, options.cycles)


def main(argv=()):
    try:
        stimulus = stimulus_from(list(argv))
    except ValueError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 2
    vdd = sim.corner().vdd
    place = sim.folder("loop")
    unmeasured = []
    try:
        found = {}
        scope = dataclasses.replace(character.SCOPES["loop"], references=(stimulus.reference,))
        with _Timer("characterise"):
            parameters = character.characterise(place / "character", scope, found)
        parameters = dataclasses.replace(parameters, reference_hz=stimulus.reference)
        band = found["chosen"][stimulus.reference]
        sim.emit("reference_mhz", stimulus.reference / 1e6)
        lock_vctrl = found["lock_vctrl_v"]
        curve_vctrl, curve_hz = (np.array(values[parameters.band_codes.index(band)])
                                 for values in (parameters.band_vctrl, parameters.band_hz))
        sim.emit("band", band)
        sim.emit("fit_vctrl_min_v", curve_vctrl[0])
        sim.emit("fit_vctrl_max_v", curve_vctrl[-1])
        sim.emit("lock_vctrl_v", lock_vctrl)
        sim.emit("kvco_mhz_v", found["kvco_hz_v"] / 1e6)
        sim.emit("fb_delay_ps", parameters.fb_delay_s * 1e12)
        for name, (wall, cpu) in found["times"].items():
            print(f"# characterise {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")

        # The warm-up gives the running tank common mode that the settling deck holds its tank at.
        with _Timer("warmup"):
            warmup = warm_up(vdd, band, lock_vctrl, place)
        sim.emit("tank_common_v", warmup["common"])

        with _Timer("pump_far"):
            parameters = measure_far_gains(parameters, band, warmup["common"], lock_vctrl, place / "pulse")
        report_far_gains(parameters)

        with _Timer("settle_impedance"):
            loaded = settle_impedance(vdd, curve_vctrl, curve_hz, parameters.fb_delay_s, lock_vctrl, band,
                                      warmup["common"], place / "settle_impedance")
        top = found["filters"][RSEL_CODE]
        for name, fit in (("top level", top), ("settling deck", loaded)):
            r, c1, c2, zero, pole = fit
            print(f"# filter at vctrl, {name}: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, "
                  f"zero {zero / 1e6:.3f} MHz, pole {pole / 1e6:.2f} MHz")
        sim.emit("top_filter_c2_pf", top[2] * 1e12)
        sim.emit("top_filter_pole_mhz", top[4] / 1e6)
        sim.emit("settle_filter_c2_pf", loaded[2] * 1e12)
        sim.emit("settle_filter_pole_mhz", loaded[4] / 1e6)
        sim.emit("settle_filter_difference_pct", loop_measure.filter_difference_pct(loaded, top))

        with _Timer("settle"):
            settle = run_settling(vdd, curve_vctrl, curve_hz, parameters.fb_delay_s, lock_vctrl, band,
                                  warmup["common"], place / "settle", stimulus.reference)
        sim.emit("settle_stop_us", settle["stop"] * 1e6)
        sim.emit("settle_first_error_ps", settle["first"] * 1e12)
        sim.emit("settle_time_us", settle["settle_time"] * 1e6)
        sim.emit("settle_final_error_ps", settle["final"] * 1e12)
        sim.emit("settle_vctrl_min_v", settle["vctrl_min"])
        sim.emit("settle_vctrl_max_v", settle["vctrl_max"])
        sim.emit("settle_final_vctrl_v", settle["final_vctrl"])
        sim.emit("settled", int(settle["settled"]))

        record = settling_record(settle, lock_vctrl)
        write_case(place / "settling_case.json", parameters, band, record)
        with _Timer("settle_model"):
            try:
                compare_settling(parameters, band, record)
            except (measure.MeasureError, ValueError) as error:
                print(f"model against the settling run failed: {error}", file=sys.stderr)
                unmeasured.append("settle_model_error_pct")

        with _Timer("preroll"):
            start, preroll, figures = find_start(vdd, band, lambda vctrl: parameters.kvco(band, vctrl),
                                                 settle["final_vctrl"], place, warmup, stimulus.reference * RATIO)
        for figure in figures:
            sim.emit("preroll_frequency_ghz", figure["frequency"] / 1e9)
        sim.emit("preroll_steps", len(figures))
        sim.emit("tran_frequency_ghz", figures[-1]["frequency"] / 1e9)
        sim.emit("tran_start_offset_mv", figures[-1]["offset"] * 1e3)
        sim.emit("tran_vctrl_v", figures[-1]["vctrl"])
        sim.emit("tran_push_mv", start.push * 1e3)

        with _Timer("tran"):
            first, enable, runs = run_transistor(vdd, band, start, preroll, settle["final"], settle["reference_delay"], place,
                                                 stimulus)
        sim.emit("tran_enable_ns", enable * 1e9)
        sim.emit("tran_first_edge_ns", first * 1e9)
        response = step_response(*runs, vdd, first, PREROLL_STOP - WINDOW, stimulus.reference, stimulus.cycles)
    except (sim.SimulationError, measure.MeasureError, character.pfdcp.SearchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sim.emit("locked", 0)
        return 1

    for counts in response["counts"]:
        for count in counts:
            sim.emit("tran_count", count)
    sim.emit("tran_first_error_ps", response["first_error"] * 1e12)
    sim.emit("tran_drift_ps_per_cycle", response["drift"] * 1e12)
    sim.emit("step_fb_last_ps", response["fb_difference"][-1] * 1e12)

    record = {"settled": settle["settled"], "final_error_s": settle["final"], "settled_vctrl_v": settle["final_vctrl"],
              "vdd": vdd, "counts": response["counts"], "drift_s": response["drift"],
              "fb_difference_s": response["fb_difference"], "step_s": stimulus.step}
    for name, met in loop_measure.lock_conditions(record).items():
        print(f"# lock condition {name}: {'met' if met else 'missed'}")
    sim.emit("locked", loop_measure.locked(record))

    print(f"# step response start: vctrl {response['vctrl']:.6f} V, C1 {response['c1']:.6f} V, "
          f"first error {response['first_error'] * 1e12:.3f} ps")
    try:
        modelled = model_difference(parameters, band, response, stimulus.step)
        for index, (transistors, model) in enumerate(zip(response["fb_difference"], modelled)):
            print(f"# cycle {index}: fb(step) - fb(plain) = {transistors * 1e12:.2f} ps, model {model * 1e12:.2f} ps")
        sim.emit("model_error_pct", loop_measure.model_error_pct(modelled, response["fb_difference"], stimulus.step))
    except (measure.MeasureError, ValueError) as error:
        print(f"model agreement failed: {error}", file=sys.stderr)
        return 1
    if unmeasured:
        print(f"not measured: {', '.join(unmeasured)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
