import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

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

# Pairs that meet the loop_bandwidth and peaking rows at every loop point of every corner, from the
# loop-code cases in tests/cases. A test holds this set to the table that the cases give.
SUPPORTED = frozenset({(3, 5), (4, 3), (4, 4), (5, 2), (5, 3), (6, 2)})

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


def read_case(path):
    """(parameters, points) of one corner from a loop-code case or from a model bench's run folder."""
    from mercer.bench.model import Point

    path = Path(path)
    try:
        if path.is_dir():
            parameters = Parameters.load(path / "character" / "parameters.json")
            return parameters, points_from_log((path / "command.log").read_text(), parameters.reference_hz)
        case = json.loads(path.read_text())
        parameters = Parameters.from_dict(case["parameters"])
        points = [Point(name, int(band), float(vctrl), float(reference), bool(lock))
                  for name, band, vctrl, reference, lock in case["points"]]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise LoopCodeError(f"can't read loop points from {path}: {error}") from None
    if not points:
        raise LoopCodeError(f"{path} holds no loop point")
    return parameters, points


def write_case(parameters, points, path, source):
    """A loop-code case: the parameters cut to the bands of the points, and the points."""
    import dataclasses

    keep = sorted({point.band for point in points})
    indices = [parameters.band_codes.index(code) for code in keep]
    cut = dataclasses.replace(parameters, band_codes=keep, band_vctrl=[parameters.band_vctrl[i] for i in indices],
                              band_hz=[parameters.band_hz[i] for i in indices], source=source)
    case = {"parameters": cut.to_dict(),
            "points": [[point.name, point.band, point.vctrl, point.reference_hz, point.lock] for point in points]}
    Path(path).write_text(json.dumps(case, indent=1) + "\n")


def run_commit(folder):
    """The commit that a model bench folder's log names."""
    from mercer.datasheet import DatasheetError, commit

    where = Path(folder) / "command.log"
    try:
        return commit(where.read_text(), str(where))
    except (OSError, DatasheetError) as error:
        raise LoopCodeError(str(error)) from None


# FIGURES

def limits(path=LIMITS):
    """(least, greatest) bandwidth in Hz and greatest peaking in dB from the loop_bandwidth and peaking rows."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return rows["loop_bandwidth"]["min"] * 1e6, rows["loop_bandwidth"]["max"] * 1e6, rows["peaking"]["max"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LoopCodeError(f"can't read the loop rows from {path}: {error}") from None


def pair(parameters, points, icp, rsel, bounds):
    """Worst figures of one (icp, rsel) pair over the loop points, and whether it meets both rows.

    A point where the sampled loop is unstable or has no crossover fails the pair, with the reason kept.
    """
    from mercer.bench.model import loop_figures

    least, greatest, most_peaking = bounds
    found = []
    for point in points:
        try:
            found.append(loop_figures(parameters, point, icp, rsel))
        except ValueError as error:
            return {"icp": icp, "rsel": rsel, "failure": f"band {point.band} at {point.vctrl:.3f} V: {error}",
                    "meets": False}
    bandwidths = [figures["bandwidth_hz"] for figures in found]
    margin = min(figures["phase_margin_deg"] for figures in found)
    peaking = max(figures["peaking_db"] for figures in found)
    meets = least <= min(bandwidths) and max(bandwidths) <= greatest and peaking <= most_peaking
    return {"icp": icp, "rsel": rsel, "bandwidth_hz": (min(bandwidths), max(bandwidths)), "margin_deg": margin,
            "peaking_db": peaking, "meets": meets}


def table(corners, bounds):
    """{(icp, rsel): {corner: pair figures}} for every pair at every corner of {corner: (parameters, points)}."""
    return {(icp, rsel): {name: pair(parameters, points, icp, rsel, bounds)
                          for name, (parameters, points) in corners.items()}
            for icp in CODES for rsel in CODES}


def supported(found):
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
    """The supported pairs in words, icp code by icp code."""
    by_icp = {}
    for icp, rsel in sorted(pairs):
        by_icp.setdefault(icp, []).append(rsel)
    parts = [f"icp {icp} with rsel {codes_text(codes)}" for icp, codes in by_icp.items()]
    return "; ".join(parts) if parts else "none"


def cell(entry):
    if "failure" in entry:
        return "no figure: " + entry["failure"]
    low, high = (value / 1e6 for value in entry["bandwidth_hz"])
    span = f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}"
    return f"{span} MHz, {entry['margin_deg']:.0f} deg, {entry['peaking_db']:.2f} dB"


def rst_table(found, corner_names, heading):
    """A list-table of every pair: bandwidth span, least phase margin and greatest peaking at each corner."""
    lines = [f".. {heading}", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - icp", "     - rsel"] + [f"     - {name}" for name in corner_names] + ["     - Meets both rows"]
    for (icp, rsel), corners in sorted(found.items()):
        meets = all(entry["meets"] for entry in corners.values())
        lines += [f"   * - {icp}", f"     - {rsel}"] + [f"     - {cell(corners[name])}" for name in corner_names]
        lines.append("     - yes" if meets else "     - no")
    return lines + ["", f".. {END}"]


def replace_block(text, lines, path):
    old = text.split("\n")
    start = [index for index, line in enumerate(old) if BEGIN in line]
    stop = [index for index, line in enumerate(old) if END in line]
    if len(start) != 1 or len(stop) != 1 or stop[0] < start[0]:
        raise LoopCodeError(f"{path}: expected one generated loop-code block, found {len(start)} and {len(stop)} ends")
    return "\n".join(old[:start[0]] + lines + old[stop[0] + 1:])


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Loop figures of every LOOP code pair at each corner, from the model")
    parser.add_argument("sources", nargs="*", type=Path,
                        help="a model bench run folder (spec/model/CORNER) or a loop-code case for each corner, "
                             "in the order tt, ss_hot, ff_cold (default: the cases in tests/cases)")
    parser.add_argument("--name", default="the loop-code cases in tests/cases",
                        help="how the table names the runs that made it")
    parser.add_argument("--write-cases", default=None, help="source text: cut each run folder into a case in tests/cases")
    parser.add_argument("--document", type=Path, default=LOGIC_DOC)
    options = parser.parse_args(arguments)
    sources = options.sources or [CASES / f"loop_codes_{name}.json" for name in CORNERS]
    try:
        if len(sources) != len(CORNERS):
            raise LoopCodeError(f"one source for each of {', '.join(CORNERS)}, got {len(sources)}")
        corners = dict(zip(CORNERS, (read_case(source) for source in sources)))
        for name, (parameters, points) in corners.items():
            if parameters.corner != name and not parameters.corner.startswith(f"{name} "):
                raise LoopCodeError(f"the source given for {name} holds corner {parameters.corner}")
        found = table(corners, limits())
        name = options.name
        if all(source.is_dir() for source in sources):
            name += " (" + ", ".join(f"{corner} on commit {run_commit(source)}"
                                     for corner, source in zip(CORNERS, sources)) + ")"
        text = replace_block(options.document.read_text(), rst_table(found, CORNERS, f"{BEGIN} by python3 -m "
                                                                      f"mercer.logic.loop_codes from {name}"),
                             options.document)
    except (LoopCodeError, OSError) as error:
        print(f"loop_codes: {error}", file=sys.stderr)
        return 1
    if options.write_cases:
        for (name, (parameters, points)), source in zip(corners.items(), sources):
            made = f"model bench at {name} on commit {run_commit(source)}" if source.is_dir() else str(source)
            write_case(parameters, points, CASES / f"loop_codes_{name}.json",
                       f"{made}, {options.write_cases}; cut to the bands of its loop points by python3 -m "
                       "mercer.logic.loop_codes --write-cases")
    options.document.write_text(text)
    print(f"supported: {describe(supported(found))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
