import argparse
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from mercer import ROOT
from model.parameters import Parameters

from .registers import FIELDS

ICP_CODE = FIELDS["LOOP"]["icp"]["reset"]
RSEL_CODE = FIELDS["LOOP"]["rsel"]["reset"]
CODES = range(8)
CORNERS = ("tt", "ss_hot", "ff_cold")
LIMITS = ROOT / "signoff" / "mercer_quad.limits.toml"
LOGIC_DOC = ROOT / "doc" / "logic.rst"
CASES = ROOT / "tests" / "cases"
CODES_FILE = "codes.json"
BEGIN, END = "loop-code table, generated", "end of generated loop-code table"
MARGIN = 0.05  # share by which each loop row is tightened for a supported pair
FITTED_REACH = 1e-3  # a loop point may lie this far beyond the filter fits, which end on the window's ends
# The reset code's DC currents of a codes run and of the model run it is paired with differ by less than this
# share of the larger current when both ran on one design.
SAME_DESIGN = 0.01

# Pairs that meet the loop_bandwidth and peaking rows with MARGIN at every loop point of every corner, at the
# corner's own temperature and at the other ends, each with the charge gain measured at its own icp code, from
# the loop-code cases in tests/cases. A test holds this set to the table that the cases give.
SUPPORTED = frozenset()

POINT_LINE = re.compile(r"^# band (\d+) at ([-+0-9.eE]+) V \((lock ([0-9.]+) MHz|window (?:low|middle|high)(?: ([0-9.]+) MHz)?)\): ")


class LoopCodeError(ValueError):
    pass


# LOOP POINTS

def points_from_log(text, reference_hz):
    """The loop points that the model bench judged, from its command log (the lines at the corner's own temperature)."""
    from mercer.bench.model import Point

    points = []
    for line in text.splitlines():
        found = POINT_LINE.match(line)
        if not found:
            continue
        band, vctrl, name, lock, window = found.groups()
        reference = float(lock or window) * 1e6 if lock or window else reference_hz
        points.append(Point(name, int(band), float(vctrl), reference, lock is not None))
    if not any(point.lock for point in points) or not any(not point.lock for point in points):
        raise LoopCodeError("the model bench's log names no lock point or no window point")
    return points


# CODES RUNS

def label(temperature):
    """A temperature as the codes file keys it, '-20' for -20 C."""
    return f"{float(temperature):g}"


def _numbers(name, values, length=None, positive=False):
    if not isinstance(values, list) or not values or (length is not None and len(values) != length):
        raise ValueError(f"{name} must be a list of {length or 'one or more'} numbers")
    numbers = [float(value) for value in values]
    if not all(math.isfinite(value) for value in numbers) or (positive and min(numbers) <= 0):
        raise ValueError(f"{name} must hold finite{' positive' if positive else ''} numbers")
    return numbers


def _rising(name, values):
    numbers = _numbers(name, values)
    if len(numbers) < 2 or any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise ValueError(f"{name} must hold two or more rising voltages")
    return numbers


@dataclasses.dataclass(frozen=True)
class Codes:
    """What the codes bench measured at one corner: the DC currents and the charge gain at each icp code it ran, and
    the filter fitted at every rsel code across the window, at the corner's own temperature and at the other ends."""
    corner: str
    temperature: float
    window: list  # vctrl of each charge gain
    grid: list  # vctrl of each DC current
    up: dict  # {icp: [A on grid]}
    down: dict
    gains: dict  # {icp: {temperature label: [A at each window point]}}
    fitted: list  # vctrl of each filter fit
    filters: dict  # {temperature label: {rsel: [(R, C1, C2, zero Hz, pole Hz) at each fitted vctrl]}}
    commit: str
    contents: dict  # the file as read, for the cases

    @classmethod
    def from_dict(cls, contents):
        if not isinstance(contents, dict):
            raise ValueError("the codes file must hold a JSON object")
        corner, commit = contents["corner"], contents["commit"]
        if not isinstance(corner, str) or not corner or not isinstance(commit, str):
            raise ValueError("corner and commit must be text")
        temperature = float(contents["temperature"])
        window = _rising("window_v", contents["window_v"])
        grid = _rising("pump_vctrl", contents["pump_vctrl"])
        fitted = _rising("filter_vctrl_v", contents["filter_vctrl_v"])
        filters = {}
        for where, fits in contents["filters"].items():
            if label(where) != where or sorted(fits) != [str(code) for code in CODES]:
                raise ValueError(f"filters at {where!r} C must name a temperature and hold every rsel code")
            filters[where] = {}
            for code, values in fits.items():
                if not isinstance(values, list) or len(values) != len(fitted):
                    raise ValueError(f"rsel {code} at {where} C needs a fit at each of {len(fitted)} voltages")
                filters[where][int(code)] = [tuple(_numbers(f"filter at {where} C, rsel {code}", fit, 5, True))
                                             for fit in values]
        temperatures = set(filters)
        if label(temperature) not in temperatures or len(temperatures) < 2:
            raise ValueError(f"filters at {sorted(temperatures)} C: the corner's own temperature and another end "
                             "are needed")
        up, down, gains = {}, {}, {}
        for code, found in contents["icp"].items():
            if not code.isdigit() or int(code) not in CODES:
                raise ValueError(f"icp code {code!r} outside 0 to 7")
            icp = int(code)
            up[icp] = _numbers(f"UP at icp {code}", found["pump_up_a"], len(grid))
            down[icp] = _numbers(f"DN at icp {code}", found["pump_dn_a"], len(grid))
            if min(up[icp] + down[icp]) < 0:
                raise ValueError(f"a DC current at icp {code} runs the wrong way")
            if set(found["charge_gain_a"]) != temperatures:
                raise ValueError(f"icp {code} has charge gains at {sorted(found['charge_gain_a'])} C, "
                                 f"not at {sorted(temperatures)} C")
            gains[icp] = {where: _numbers(f"charge gain at icp {code}, {where} C", values, len(window), True)
                          for where, values in found["charge_gain_a"].items()}
        if not gains:
            raise ValueError("no icp code was measured")
        return cls(corner, temperature, window, grid, up, down, gains, fitted, filters, commit, contents)

    def middle(self, icp):
        """Mean DC current of UP and DN (A) at each window point, at the corner's own temperature."""
        middle = np.interp(self.window, self.grid, (np.asarray(self.up[icp]) + np.asarray(self.down[icp])) / 2)
        if not np.all(middle > 0):
            raise LoopCodeError(f"icp {icp} has no DC current at a window point of {self.corner}")
        return middle

    def others(self):
        """Labels of the other ends of the temperature range, coldest first."""
        return sorted((where for where in self.filters if where != label(self.temperature)), key=float)

    def filter(self, where, rsel, vctrl):
        """R, C1 and C2 at rsel and temperature label where, linear in vctrl between the fits."""
        if not self.fitted[0] - FITTED_REACH <= vctrl <= self.fitted[-1] + FITTED_REACH:
            raise LoopCodeError(f"{vctrl:.3f} V lies outside the filter fits of {self.corner}, "
                                f"{self.fitted[0]:.3f} to {self.fitted[-1]:.3f} V")
        fits = np.asarray(self.filters[where][rsel])
        return tuple(float(np.interp(vctrl, self.fitted, fits[:, index])) for index in range(3))


def read_codes(path):
    """The codes bench's file, from its run folder or the file itself; a missing or garbled file raises."""
    path = Path(path)
    path = path / CODES_FILE if path.is_dir() else path
    try:
        return Codes.from_dict(json.loads(path.read_text()))
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise LoopCodeError(f"can't read the codes from {path}: {error}") from None


def check_runs(parameters, codes):
    """Raises unless the model run and the codes run are of one corner and, by the reset code's DC currents, one design."""
    if codes.corner != parameters.corner:
        raise LoopCodeError(f"the codes run is of {codes.corner}, the model run of {parameters.corner}")
    icp = parameters.icp_code_measured
    if icp not in codes.up:
        raise LoopCodeError(f"the codes run at {codes.corner} did not measure icp {icp}, the model run's code")
    if len(codes.grid) != len(parameters.pump_vctrl) or not np.allclose(codes.grid, parameters.pump_vctrl, atol=1e-6):
        raise LoopCodeError(f"the codes run at {codes.corner} reads the DC currents at other voltages than the model run")
    ours = np.array([codes.up[icp], codes.down[icp]])
    theirs = np.array([parameters.pump_up_a, parameters.pump_dn_a])
    difference = float(np.max(np.abs(ours - theirs)) / np.max(theirs))
    if difference > SAME_DESIGN:
        raise LoopCodeError(f"at {codes.corner} the DC currents of icp {icp} differ by {difference:.1%} of the largest "
                            "between the codes run and the model run, so they are not of one design")


# PARAMETERS AT A CODE

class Unmeasured(LoopCodeError):
    pass


def at_code(parameters, codes, icp):
    """The corner's parameters with the DC currents and the charge gain measured at icp, at its own temperature."""
    if icp not in codes.gains:
        raise Unmeasured(f"charge gain not measured at icp {icp}")
    ratios = np.asarray(codes.gains[icp][label(codes.temperature)]) / codes.middle(icp)
    return dataclasses.replace(parameters, pump_vctrl=list(codes.grid), pump_up_a=list(codes.up[icp]),
                               pump_dn_a=list(codes.down[icp]), icp_code_measured=icp,
                               pump_gain=[float(ratio) for ratio in ratios], pump_gain_vctrl=list(codes.window),
                               pump_near_s=0.0, pump_far_s=[], pump_far_up_vctrl=[], pump_far_up=[],
                               pump_far_dn_vctrl=[], pump_far_dn=[])


def settings(parameters, codes, icp):
    """[(temperature label, parameters)] of icp: the corner's own temperature, then each other end with the charge
    gain measured there over the DC currents of the corner's own temperature."""
    own = at_code(parameters, codes, icp)
    found = [(label(codes.temperature), own)]
    middle = codes.middle(icp)
    for where in codes.others():
        ratios = np.asarray(codes.gains[icp][where]) / middle
        found.append((where, dataclasses.replace(own, corner=f"{own.corner} at {where} C",
                                                 pump_gain=[float(ratio) for ratio in ratios])))
    return found


def with_filter(parameters, codes, where, rsel, vctrl):
    """parameters with the filter fitted at rsel, temperature label where and vctrl."""
    r, c1, c2 = codes.filter(where, rsel, vctrl)
    return dataclasses.replace(parameters, filter_r_ohm={str(rsel): r}, filter_c1_f=c1, filter_c2_f=c2)


# FIGURES

def limits(path=LIMITS):
    """(least, greatest) bandwidth in Hz and greatest peaking in dB from the loop_bandwidth and peaking rows."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return rows["loop_bandwidth"]["min"] * 1e6, rows["loop_bandwidth"]["max"] * 1e6, rows["peaking"]["max"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LoopCodeError(f"can't read the loop rows from {path}: {error}") from None


def tightened(bounds, share=MARGIN):
    """The loop rows with share of margin: bandwidth share inside each end, peaking share under its bound."""
    least, greatest, most_peaking = bounds
    return least * (1 + share), greatest * (1 - share), most_peaking * (1 - share)


def inside(bounds, bandwidths, peaking):
    least, greatest, most_peaking = bounds
    return least <= min(bandwidths) and max(bandwidths) <= greatest and peaking <= most_peaking


def pair(parameters, points, codes, icp, rsel, bounds):
    """Worst figures of one (icp, rsel) pair over the loop points at every temperature, and both verdicts.

    Each point takes the filter fitted at its own vctrl. A pair whose charge gain was not measured at its own icp
    code is not judged, and a point where the sampled loop is unstable or has no crossover fails the pair; either
    keeps its reason.
    """
    from mercer.bench.model import loop_figures

    entry = {"icp": icp, "rsel": rsel, "meets": False, "meets_margin": False}
    try:
        chosen = settings(parameters, codes, icp)
    except Unmeasured as error:
        return entry | {"failure": str(error), "measured": False}
    own = label(codes.temperature)
    found = []
    for where, values in chosen:
        for point in points:
            name = f"band {point.band} at {point.vctrl:.3f} V" + ("" if where == own else f" at {where} C")
            tuned = with_filter(values, codes, where, rsel, point.vctrl)
            try:
                found.append((name, loop_figures(tuned, point, icp, rsel)))
            except ValueError as error:
                return entry | {"failure": f"{name}: {error}", "measured": True}
    bandwidths = [figures["bandwidth_hz"] for _, figures in found]
    peaking = max(figures["peaking_db"] for _, figures in found)
    lowest = min(found, key=lambda item: item[1]["bandwidth_hz"])[0]
    highest = max(found, key=lambda item: item[1]["bandwidth_hz"])[0]
    peak = max(found, key=lambda item: item[1]["peaking_db"])[0]
    return entry | {"measured": True, "bandwidth_hz": (min(bandwidths), max(bandwidths)),
                    "margin_deg": min(figures["phase_margin_deg"] for _, figures in found), "peaking_db": peaking,
                    "where": {"lowest": lowest, "highest": highest, "peaking": peak},
                    "meets": inside(bounds, bandwidths, peaking),
                    "meets_margin": inside(tightened(bounds), bandwidths, peaking)}


def table(corners, bounds):
    """{(icp, rsel): {corner: pair figures}} for every pair at every corner of {corner: (parameters, points, codes)}."""
    return {(icp, rsel): {name: pair(parameters, points, codes, icp, rsel, bounds)
                          for name, (parameters, points, codes) in corners.items()}
            for icp in CODES for rsel in CODES}


def supported(found):
    """Pairs that meet the loop rows with margin at every corner."""
    return frozenset(key for key, corners in found.items() if all(entry["meets_margin"] for entry in corners.values()))


def meeting(found):
    """Pairs that meet the loop rows, without the margin, at every corner."""
    return frozenset(key for key, corners in found.items() if all(entry["meets"] for entry in corners.values()))


# TEXT

def codes_text(codes):
    """Codes in words, runs of three or more as ranges: [2, 3, 4, 6] is '2 to 4 or 6'."""
    runs = []
    for code in sorted(codes):
        if runs and code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    words = [f"{run[0]} to {run[-1]}" if len(run) > 2 else " or ".join(map(str, run)) for run in runs]
    return ", ".join(words[:-1]) + (" or " if len(words) > 1 else "") + words[-1]


def describe(pairs):
    """The pairs in words, icp code by icp code."""
    by_icp = {}
    for icp, rsel in sorted(pairs):
        by_icp.setdefault(icp, []).append(rsel)
    parts = [f"icp {icp} with rsel {codes_text(codes)}" for icp, codes in by_icp.items()]
    return "; ".join(parts) if parts else "none"


def reset_words(found):
    """The reset pair's verdict in words."""
    corners = found[ICP_CODE, RSEL_CODE].values()
    if all(entry["meets_margin"] for entry in corners):
        verdict = f"meets the loop rows with {MARGIN * 100:g} % of margin at every corner"
    elif all(entry["meets"] for entry in corners):
        verdict = f"meets the loop rows at every corner, but not with {MARGIN * 100:g} % of margin"
    else:
        verdict = "misses the loop rows"
    return f"the reset pair, icp {ICP_CODE} with rsel {RSEL_CODE}, {verdict}"


def cell(entry):
    if "failure" in entry:
        return ("not judged: " if not entry["measured"] else "no figure: ") + entry["failure"]
    low, high = (value / 1e6 for value in entry["bandwidth_hz"])
    span = f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}"
    return f"{span} MHz, {entry['margin_deg']:.0f} deg, {entry['peaking_db']:.2f} dB"


def rst_table(found, corner_names, heading):
    """A list-table of every pair: bandwidth span, least phase margin and greatest peaking at each corner, and whether
    it meets the loop rows and the same rows with margin at every corner."""
    lines = [f".. {heading}", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - icp", "     - rsel"] + [f"     - {name}" for name in corner_names]
    lines += ["     - Meets both rows", f"     - Meets them with {MARGIN * 100:g} % of margin"]
    for (icp, rsel), corners in sorted(found.items()):
        lines += [f"   * - {icp}", f"     - {rsel}"] + [f"     - {cell(corners[name])}" for name in corner_names]
        for key in ("meets", "meets_margin"):
            lines.append("     - yes" if all(entry[key] for entry in corners.values()) else "     - no")
    return lines + ["", f".. {END}"]


def replace_block(text, lines, path):
    old = text.split("\n")
    start = [index for index, line in enumerate(old) if BEGIN in line]
    stop = [index for index, line in enumerate(old) if END in line]
    if len(start) != 1 or len(stop) != 1 or stop[0] < start[0]:
        raise LoopCodeError(f"{path}: expected one generated loop-code block, found {len(start)} and {len(stop)} ends")
    return "\n".join(old[:start[0]] + lines + old[stop[0] + 1:])


def summary(found, corner_names):
    """Lines for the command's output: the verdicts, and where the reset pair and every pair meeting the rows are worst."""
    lines = [f"supported (meets the loop rows with {MARGIN * 100:g} % of margin at every corner): "
             f"{describe(supported(found))}",
             f"meets the loop rows at every corner without that margin: {describe(meeting(found))}",
             reset_words(found)]
    shown = sorted(meeting(found) | {(ICP_CODE, RSEL_CODE)})
    for icp, rsel in shown:
        for name in corner_names:
            entry = found[icp, rsel][name]
            if "failure" in entry:
                lines.append(f"icp {icp} rsel {rsel} at {name}: {cell(entry)}")
                continue
            low, high = (value / 1e6 for value in entry["bandwidth_hz"])
            lines.append(f"icp {icp} rsel {rsel} at {name}: {cell(entry)}; least bandwidth {low:.3f} MHz at "
                         f"{entry['where']['lowest']}, greatest {high:.3f} MHz at {entry['where']['highest']}, "
                         f"peaking {entry['peaking_db']:.2f} dB at {entry['where']['peaking']}")
    return lines


# CASES

def read_case(path, codes_path=None):
    """(parameters, points, codes) of one corner, from a loop-code case or from a model bench's run folder and the
    codes bench's run folder."""
    from mercer.bench.model import Point

    path = Path(path)
    try:
        if path.is_dir():
            parameters = Parameters.load(path / "character" / "parameters.json")
            points = points_from_log((path / "command.log").read_text(), parameters.reference_hz)
            if codes_path is None:
                raise LoopCodeError(f"{path} is a model bench folder, and no codes bench folder goes with it")
            codes = read_codes(codes_path)
        else:
            case = json.loads(path.read_text())
            parameters = Parameters.from_dict(case["parameters"])
            points = [Point(name, int(band), float(vctrl), float(reference), bool(lock))
                      for name, band, vctrl, reference, lock in case["points"]]
            codes = Codes.from_dict(case["codes"])
    except LoopCodeError:
        raise
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise LoopCodeError(f"can't read loop points from {path}: {error}") from None
    if not points:
        raise LoopCodeError(f"{path} holds no loop point")
    check_runs(parameters, codes)
    return parameters, points, codes


def write_case(parameters, points, codes, path, source):
    """A loop-code case: the parameters cut to the bands of the points, the points, and the codes bench's file."""
    keep = sorted({point.band for point in points})
    indices = [parameters.band_codes.index(code) for code in keep]
    cut = dataclasses.replace(parameters, band_codes=keep, band_vctrl=[parameters.band_vctrl[i] for i in indices],
                              band_hz=[parameters.band_hz[i] for i in indices], source=source)
    case = {"parameters": cut.to_dict(),
            "points": [[point.name, point.band, point.vctrl, point.reference_hz, point.lock] for point in points],
            "codes": codes.contents}
    Path(path).write_text(json.dumps(case, indent=1) + "\n")


def run_commit(folder):
    """The commit that a bench folder's log names."""
    from mercer.datasheet import DatasheetError, commit

    where = Path(folder) / "command.log"
    try:
        return commit(where.read_text(), str(where))
    except (OSError, DatasheetError) as error:
        raise LoopCodeError(str(error)) from None


def made_by(parameters):
    """The runs that a case was cut from, as its source names them."""
    return parameters.source.split("; ")[0]


def read_cases(paths=None):
    """{corner: (parameters, points, codes)} from the loop-code cases in tests/cases, or from paths in corner order."""
    paths = paths or [CASES / f"loop_codes_{name}.json" for name in CORNERS]
    return dict(zip(CORNERS, (read_case(path) for path in paths)))


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Loop figures of every LOOP code pair at each corner, from the model "
                                                 "with the charge gain measured at each pair's own icp code")
    parser.add_argument("sources", nargs="*", type=Path,
                        help="a model bench run folder (spec/model/CORNER) or a loop-code case for each corner, "
                             "in the order tt, ss_hot, ff_cold (default: the cases in tests/cases)")
    parser.add_argument("--codes", nargs="*", type=Path, default=[],
                        help="the codes bench's run folder (spec/codes/CORNER) for each model bench folder, same order")
    parser.add_argument("--name", default="the loop-code cases in tests/cases",
                        help="how the table names the runs that made it")
    parser.add_argument("--write-cases", default=None, help="source text: cut each run folder into a case in tests/cases")
    parser.add_argument("--document", type=Path, default=LOGIC_DOC)
    options = parser.parse_args(arguments)
    sources = options.sources or [CASES / f"loop_codes_{name}.json" for name in CORNERS]
    folders = all(source.is_dir() for source in sources)
    try:
        if len(sources) != len(CORNERS):
            raise LoopCodeError(f"one source for each of {', '.join(CORNERS)}, got {len(sources)}")
        if folders and len(options.codes) != len(CORNERS):
            raise LoopCodeError(f"one codes bench folder for each model bench folder, got {len(options.codes)}")
        if not folders and options.codes:
            raise LoopCodeError("codes bench folders go with model bench folders only; a case holds its own codes")
        pairs = zip(sources, options.codes) if folders else ((source, None) for source in sources)
        corners = dict(zip(CORNERS, (read_case(source, codes) for source, codes in pairs)))
        for name, (parameters, _, _) in corners.items():
            if parameters.corner != name and not parameters.corner.startswith(f"{name} "):
                raise LoopCodeError(f"the source given for {name} holds corner {parameters.corner}")
        found = table(corners, limits())
        name = options.name
        if folders:
            name += " (" + ", ".join(f"{corner}: model bench on commit {run_commit(source)}, codes bench on commit "
                                     f"{corners[corner][2].commit}" for corner, source in zip(CORNERS, sources)) + ")"
        text = replace_block(options.document.read_text(), rst_table(found, CORNERS, f"{BEGIN} by python3 -m "
                                                                      f"mercer.logic.loop_codes from {name}"),
                             options.document)
        if options.write_cases:
            made = {corner: f"model bench at {corner} on commit {run_commit(source)} and codes bench on commit "
                            f"{corners[corner][2].commit}" if folders else str(source)
                    for corner, source in zip(CORNERS, sources)}
    except (LoopCodeError, OSError) as error:
        print(f"loop_codes: {error}", file=sys.stderr)
        return 1
    if options.write_cases:
        for corner, (parameters, points, codes) in corners.items():
            write_case(parameters, points, codes, CASES / f"loop_codes_{corner}.json",
                       f"{made[corner]}; {options.write_cases}; cut to the bands of its loop points by python3 -m "
                       "mercer.logic.loop_codes --write-cases")
    options.document.write_text(text)
    print("\n".join(summary(found, CORNERS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
