import argparse
import functools
import re
import sys
import tomllib
from pathlib import Path

from . import ROOT, results
from .logic import loop_codes

RUN = ROOT / "build" / "signoff" / "mercer_quad" / "spec"
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
DATASHEET = ROOT / "doc" / "datasheet.rst"
LIMITS = ROOT / "signoff" / "mercer_quad.limits.toml"
CONFIG = ROOT / "signoff" / "mercer_quad.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ["tt", "ss_hot", "ff_cold"]
COIL_NH = 2.0  # the coil cell's inductance at coil_l_scale 1
INSERT = re.compile(r"^\.\. generated:: (\w+)$")
SECTIONS = ["provenance", "conditions", "results", "loop", "loop_codes", "jitter", "power", "plots", "limits"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
JITTER_SOURCES = ["oscillator", "pump and PFD", "bias", "filter resistor", "dividers and retiming",
                  "CML divider and converters"]
# The flow bench prints the routed logic's power and area under these names.
FLOW_FIGURES = ["logic_power_slow_mw", "logic_power_fast_mw", "logic_cell_area_um2", "logic_die_area_um2"]
PLOTS = [("tuning_tt.png", "band curves of every code at tt", "vco bench, schematic"),
         ("lock_tt.png", "band search and settling from reset release to lock, pll_ctrl in Icarus around the model "
                         "with the parameters of tt", "model"),
         ("phase_noise_ss_hot.png", "phase noise by source at ss_hot, an estimate from .noise and the impulse "
                                    "sensitivity", "model bench, estimate"),
         ("settling_tt.png", "the settling run from a 1 ns phase error at tt",
          "loop bench, behavioural oscillator and dividers, transistor pfd, cp, lf and bias"),
         ("step_tt.png", "the whole transistor loop's response to a 50 ps reference step at tt",
          "loop bench, transistors with the extracted cml_div2 and cml2cmos"),
         ("layout_cml_div2.png", "cml_div2 as drawn", "layout script"),
         ("layout_cml2cmos.png", "cml2cmos as drawn", "layout script")]


BLOCKS = {"spine_converters": "four spine converters", "divider_converters": "divider clock and dummy converters",
          "vco": "vco core", "pfd_cp": "pfd and cp", "feedback_divider": "tspc_div2, tspc_cnt8, retime_ff",
          "dummy_load": "dummy load"}


class DatasheetError(ValueError):
    pass


# READING THE RUN

def figures(text):
    """{name: [values]} of every 'name = number' line of a bench's log."""
    found = {}
    for name, value in re.findall(rf"(?m)^([A-Za-z_]\w*) = ({NUMBER})$", text):
        found.setdefault(name, []).append(float(value))
    return found


def one(found, name, where):
    values = found.get(name, [])
    if len(values) != 1:
        raise DatasheetError(f"{where}: {len(values)} values of {name}, one expected")
    return values[0]


def commit(text, where, assumed=None):
    """The commit that a bench's log says it ran on; assumed stands in, and says so, for a log without one."""
    lines = re.findall(r"(?m)^# commit: (.+)$", text)
    if len(lines) > 1:
        raise DatasheetError(f"{where}: {len(lines)} commit lines")
    if lines:
        if lines[0].startswith("unknown"):
            raise DatasheetError(f"{where}: the run could not read its commit ({lines[0]})")
        return _short(lines[0])
    if assumed:
        return f"{assumed} (given when the datasheet was made, not printed by the run)"
    raise DatasheetError(f"{where}: no commit line")


def _short(text):
    head, _, rest = text.partition(" ")
    return (head[:7] if re.fullmatch(r"[0-9a-f]{40}", head) else head) + (f" {rest}" if rest else "")


POINT = re.compile(rf"^# band (\d+) at ({NUMBER}) V \(([^)]+)\): charge gain ({NUMBER}), Icp ({NUMBER}) uA, "
                   rf"Kvco ({NUMBER}) MHz/V, crossover ({NUMBER}) MHz, margin ({NUMBER}) deg, "
                   rf"bandwidth ({NUMBER}) MHz, peaking ({NUMBER}) dB$")
FILTER = re.compile(rf"^# rsel (\d+): R ({NUMBER}) kohm, C1 ({NUMBER}) pF, C2 ({NUMBER}) pF, "
                    rf"zero ({NUMBER}) MHz, pole ({NUMBER}) MHz$")
ESTIMATE = re.compile(rf"^# estimate, ([^:]+): ({NUMBER}) ps rms \(({NUMBER}) % of the variance\)$")
POWER = re.compile(rf"^# power of (\w+): ({NUMBER}) mW$")
NO_JITTER = re.compile(r"^# random jitter estimate not computed at (\w+)")
JITTER_POINT = re.compile(rf"^# random jitter estimate from \.noise .*, band (\d+) at ({NUMBER}) V")


def read_model(folder, corner, assumed=None):
    """What the datasheet takes from one model bench folder; a missing or garbled log raises."""
    where = f"{folder}/command.log"
    try:
        text = (Path(folder) / "command.log").read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {where}: {error}") from None
    lines = text.splitlines()
    found = figures(text)
    model = {"corner": corner, "commit": commit(text, where, assumed), "points": [], "filters": {}, "jitter": None,
             "powers": {}}

    for line in lines:
        if line.startswith("# band ") and " (" in line:
            match = POINT.match(line)
            if not match:
                raise DatasheetError(f"{where}: unreadable loop point {line!r}")
            band, vctrl, name, gain, icp, kvco, crossover, margin, bandwidth, peaking = match.groups()
            model["points"].append({"name": name, "band": int(band), "vctrl": float(vctrl), "gain": float(gain),
                                    "icp_ua": float(icp), "kvco": float(kvco), "crossover": float(crossover),
                                    "margin": float(margin), "bandwidth": float(bandwidth), "peaking": float(peaking)})
        elif line.startswith("# rsel "):
            match = FILTER.match(line)
            if not match:
                raise DatasheetError(f"{where}: unreadable filter line {line!r}")
            code, *values = match.groups()
            model["filters"][int(code)] = tuple(float(value) for value in values)
        elif POWER.match(line):
            block, milliwatts = POWER.match(line).groups()
            model["powers"][block] = float(milliwatts)

    if not any(point["name"].startswith("lock") for point in model["points"]) or \
            not any(point["name"].startswith("window") for point in model["points"]):
        raise DatasheetError(f"{where}: no lock point or no window point")
    if not model["powers"]:
        raise DatasheetError(f"{where}: no block power")
    model["power_mw"] = one(found, "power_mw", where)
    if abs(sum(model["powers"].values()) - model["power_mw"]) > 0.01 * model["power_mw"]:
        raise DatasheetError(f"{where}: block powers sum to {sum(model['powers'].values()):.3f} mW, "
                             f"power_mw is {model['power_mw']:.3f}")
    for name in ("reset_width_ps", "lock_threshold_ns", "fb_delay_ps", "filter_c1_pf", "filter_c2_pf"):
        model[name] = one(found, name, where)
    model["lock_time_us"] = found.get("lock_time_us", [])
    if len(model["lock_time_us"]) != 3:
        raise DatasheetError(f"{where}: {len(model['lock_time_us'])} lock times, three expected")

    # Jitter, where the bench ran it
    skipped = [NO_JITTER.match(line) for line in lines if NO_JITTER.match(line)]
    sources = {}
    for line in lines:
        match = ESTIMATE.match(line)
        if match and match.group(1) in JITTER_SOURCES:
            sources[match.group(1)] = float(match.group(2))
    if skipped and sources:
        raise DatasheetError(f"{where}: says the jitter was not computed, and gives it")
    if not skipped:
        missing = [name for name in JITTER_SOURCES if name not in sources]
        if missing:
            raise DatasheetError(f"{where}: no jitter estimate for {', '.join(missing)}")
        point = [JITTER_POINT.match(line) for line in lines if JITTER_POINT.match(line)]
        if len(point) != 1:
            raise DatasheetError(f"{where}: {len(point)} lines naming the jitter's lock point, one expected")
        model["jitter"] = {"sources": sources, "total": one(found, "jitter_ps", where),
                           "band": int(point[0].group(1)), "vctrl": float(point[0].group(2))}
    return model


def read_flow(run):
    """The logic's power and area from the flow bench's log, or None where the run holds no flow bench."""
    folders = sorted(Path(run).glob("flow/*/command.log"))
    if not folders:
        return None
    if len(folders) > 1:
        raise DatasheetError(f"{run}/flow holds {len(folders)} logs, one expected")
    where = str(folders[0])
    try:
        text = folders[0].read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {where}: {error}") from None
    found = figures(text)
    flow = {name: one(found, name, where) for name in FLOW_FIGURES}
    named = re.search(r"(?m)^# commit: (.+)$", text)
    flow["commit"] = f"commit {_short(named.group(1))}" if named else "the same run"
    return flow


def read_corners(path=LIMITS):
    try:
        return {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text())["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"can't read the corners from {path}: {error}") from None


def benches_by_row(paths=(LIMITS, CONFIG)):
    """{about text of a row: bench that measures it} from the configuration's rows and the locked ones."""
    found = {}
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"can't read the rows of {path}: {error}") from None
        for row in rows:
            if "about" in row and "figure" in row:
                found[row["about"]] = row["figure"].split(".")[0]
    return found


def crossing_rows(paths=(LIMITS, CONFIG)):
    """Names of the rows that run at a corner moved by their own conditions (the row's at), such as slow and cold."""
    found = set()
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"can't read the rows of {path}: {error}") from None
        found |= {row["name"] for row in rows if row.get("at") and "name" in row}
    return found


def at_crossing(where):
    """True where values.csv names a corner moved by conditions, as 'ss_hot temp=-20.0'."""
    return re.fullmatch(rf"({'|'.join(CORNERS)})( \w+=-?\d+(\.\d+)?(e-?\d+)?)+", where) is not None


def pending_parts(path=PENDING):
    """Keys with no colon in signoff/pending: parts not built yet, with their reasons."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    parts = []
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            if ":" not in key:
                parts.append((key, reason.strip()))
    return parts


# SECTIONS

def list_table(header, rows, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"{indent}   * - {row[0]}")
        lines += [f"{indent}     - {cell}" for cell in row[1:]]
    return lines


def source(model, what="from the model"):
    return f"model bench at {model['corner']}, commit {model['commit']}, {what}"


def section_provenance(run_name, models):
    commits = sorted({model["commit"] for model in models.values()})
    named = "" if all(commit in run_name for commit in commits) else \
        f" Its model benches ran on commit {', '.join(commits)}."
    return [f"This datasheet is generated by ``python3 -m mercer.datasheet`` from ``doc/datasheet.rst.in`` and the "
            f"folders of {run_name}.{named} Do not edit it.",
            "Every table names the bench, corner and commit of the run that made its figures, and whether they "
            "come from the loop model, the schematics or the extracted layout.",
            "cml_div2 and cml2cmos are simulated from their extraction in every bench that holds them, every other "
            "block from its schematic. The loop figures come from the edge-by-edge model with parameters that "
            "block benches measured at the same corner."]


def section_conditions(corners):
    rows = []
    for name in CORNERS:
        corner = corners[name]
        scale = corner.get("params", {}).get("coil_l_scale", 1.0)
        passives = corner.get("res", "typ") if corner.get("res", "typ") == corner.get("cap", "typ") else \
            f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"
        rows.append([name, corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C", passives,
                     f"{COIL_NH * scale:.2f} nH"])
    return (list_table(["Corner", "Process", "Supply", "Temperature", "Passives", "Coil"], rows)
            + ["", "The reference runs from 97.5 to 102.5 MHz, so the oscillator must span 3.12 to 3.28 GHz.",
               "The corners are those of the specification's locked rows, and every bench runs at each."])


def mismatch_rows(values):
    """{row: {corner: (least, greatest, samples)}} of the rows whose values come from mismatch samples."""
    found = {}
    for row, where, value, _, _ in values:
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if match:
            corner = match.group(1)
            least, greatest, samples = found.setdefault(row, {}).get(corner, (value, value, set()))
            found[row][corner] = (min(least, value), max(greatest, value), samples | {int(match.group(2))})
    return found


def section_results(rows, values, run_name, benches, crossing=frozenset()):
    unknown = [row["Row"] for row in rows if row["Row"] not in benches]
    if unknown:
        raise DatasheetError(f"table.md holds rows that no configuration names: {'; '.join(unknown)}")
    lines = [f"The table below comes from spec/table.md and spec/values.csv of {run_name}.",
             "It gives the worst value of each row and where it was found. signoff marks a row \"on the schematic\" "
             "whenever its bench holds any block that is not drawn, also where the drawn cells are simulated from "
             "their extraction. The jitter rows are an estimate from .noise and the impulse sensitivity.", ""]
    lines += list_table(["Row", "Bench", "Limit", "Worst", "Where", "Status"],
                        [[row["Row"], benches[row["Row"]], f"{row['Limit']} {row['Unit']}".strip(),
                          f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "none",
                          row["Where"] or "nowhere", row["Status"]] for row in rows])
    strange = sorted({where for row, where, _, _, _ in values
                      if where not in CORNERS and not re.fullmatch(rf"({'|'.join(CORNERS)}) sample \d+", where)
                      and not (row in crossing and at_crossing(where))})
    if strange:
        raise DatasheetError(f"values.csv places values at {', '.join(strange)}, neither a corner, a corner's sample "
                             "nor a crossing that a row names")
    crossed = [value for value in values if at_crossing(value[1])]
    spans, units = results.by_corner([value for value in values if not at_crossing(value[1])])
    samples = mismatch_rows(values)
    lines += ["", "The next table gives the least and greatest value of each row at each corner of the same run. A "
                  "mismatch row gives them at the corner where its fixed-seed samples ran, with the count of samples.",
              ""]
    table = []
    for row in sorted(set(spans) | set(samples)):
        cells = [row, units.get(row, "")]
        for corner in CORNERS:
            if corner in samples.get(row, {}):
                least, greatest, seeds = samples[row][corner]
                cells.append(f"{_span(least, greatest)} over {len(seeds)} samples")
            elif corner in spans.get(row, {}):
                cells.append(_span(*spans[row][corner]))
            else:
                cells.append("not run")
        table.append(cells)
    lines += list_table(["Row", "Unit"] + CORNERS, table)
    if crossed:
        spans, units = results.by_corner(crossed)
        lines += ["", "Some rows are held at a crossing of the corners as well, a corner's process, passives and supply at "
                      "another temperature. The next table gives their least and greatest value there.", ""]
        lines += list_table(["Row", "Unit", "Where", "Values"],
                            [[row, units[row], where, _span(*spans[row][where])]
                             for row in sorted(spans) for where in sorted(spans[row])])
    return lines


def _span(least, greatest):
    return f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"


def section_loop(models):
    lines = [f"The loop runs at the reset codes of LOOP, icp {loop_codes.ICP_CODE} ({75 * (loop_codes.ICP_CODE + 1)} uA DC) "
             f"and rsel {loop_codes.RSEL_CODE}.",
             "The bandwidth and peaking come from the loop sampled at the reference rate, and the phase margin from "
             "its open-loop gain at crossover. At each lock point of every band in use at the three references, and at "
             "the window's low end, middle and high end of every one of those bands, the model takes the pump's charge "
             "gain near lock and Kvco (the band curve's slope) measured at that vctrl.", ""]
    for name in CORNERS:
        model = models[name]
        lines += [f"{name} ({source(model)}, with parameters from the block benches at {name}):", ""]
        rows = [[point["name"], point["band"], f"{point['vctrl']:.3f} V", f"{point['gain']:.3f}",
                 f"{point['icp_ua']:.1f} uA", f"{point['kvco']:.1f} MHz/V", f"{point['margin']:.1f} deg",
                 f"{point['bandwidth']:.3f} MHz", f"{point['peaking']:.2f} dB"] for point in model["points"]]
        lines += list_table(["Point", "Band", "vctrl", "Charge gain", "Icp near lock", "Kvco", "Phase margin",
                             "Bandwidth", "Peaking"], rows) + [""]

    rows = []
    code = loop_codes.RSEL_CODE
    for label, key, form in ((f"R at vctrl, rsel {code}", code, "{0:.2f} kohm"),
                             (f"zero and pole, rsel {code}", code, "{3:.3f} and {4:.2f} MHz")):
        rows.append([label] + [form.format(*models[name]["filters"][key]) if key in models[name]["filters"]
                               else "not measured" for name in CORNERS])
    rows.append(["C1 and C2 at vctrl"] + [f"{models[name]['filter_c1_pf']:.2f} and {models[name]['filter_c2_pf']:.2f} pF"
                                          for name in CORNERS])
    rows.append(["PFD reset width"] + [f"{models[name]['reset_width_ps']:.0f} ps" for name in CORNERS])
    rows.append(["lock_win threshold"] + [f"{models[name]['lock_threshold_ns']:.3f} ns" for name in CORNERS])
    rows.append(["tank to fb delay"] + [f"{models[name]['fb_delay_ps']:.0f} ps" for name in CORNERS])
    rows.append(["reset release to lock at 97.5, 100 and 102.5 MHz"] +
                [", ".join(f"{value:.1f}" for value in models[name]["lock_time_us"]) + " us" for name in CORNERS])
    lines += ["The filter as fitted to its impedance at vctrl with the oscillator, pump and monitors attached, and the "
              "other measured parameters of the model (same model bench runs, schematic and extracted cells; the "
              "lock times are pll_ctrl in Icarus around the model):", ""]
    return lines + list_table(["Figure"] + CORNERS, rows)


def section_loop_codes(found, bounds, made):
    least, greatest, peaking = loop_codes.tightened(bounds)
    pairs = loop_codes.supported(found)
    lines = ["A LOOP write goes straight to the pump and the filter. The table gives, for every pair of codes, the "
             "span of the sampled loop's bandwidth, its least phase margin and its greatest peaking over every loop "
             "point of the model bench (the window's ends and middle on every band in use, and the lock points), at "
             "each corner's own temperature and at the other ends of the temperature range. The model takes the DC "
             "currents and the charge gain that the codes bench measured at the pair's own icp code, and a pair "
             "whose icp code the codes bench did not measure is not judged. The figures come from the loop-code "
             f"cases in tests/cases, which make loop-codes cut from its runs ({made}), not from the run above.",
             f"A pair is supported where it meets the loop_bandwidth and peaking rows with {loop_codes.MARGIN * 100:g} % "
             f"of margin ({least / 1e6:g} to {greatest / 1e6:g} MHz, at most {peaking:g} dB) at every point of every "
             f"corner. Supported pairs: {loop_codes.describe(pairs)}; {loop_codes.reset_words(found)}.", ""]
    body = loop_codes.rst_table(found, CORNERS, "loop codes")
    return lines + body[2:-2]


def section_jitter(models):
    ran = [name for name in CORNERS if models[name]["jitter"]]
    skipped = [name for name in CORNERS if not models[name]["jitter"]]
    lines = ["Random jitter is an estimate, never a measurement: ngspice has no periodic noise analysis and its devices "
             "are silent in transient. Each source's noise comes from .noise at the cycle's bias points, the "
             "oscillator's through its impulse sensitivity (charge kicks across one cycle of the loaded tank), and is "
             "shaped by the model's transfer functions with the charge gain at the lock point, then integrated from "
             "10 kHz to 40 MHz at the 100 MHz lock point.", ""]
    header = ["Source (estimate)"] + [f"{name} ({source(models[name], 'an estimate')}, band {models[name]['jitter']['band']} "
                                      f"at {models[name]['jitter']['vctrl']:.3f} V)" for name in ran]
    rows = [[name] + [f"{models[corner]['jitter']['sources'][name]:.3f} ps" for corner in ran]
            for name in JITTER_SOURCES]
    rows.append(["total, rms"] + [f"{models[corner]['jitter']['total']:.3f} ps" for corner in ran])
    lines += list_table(header, rows) if ran else ["No corner of this run computed the estimate."]
    if skipped:
        lines += ["", f"The model bench computes the estimate at {' and '.join(ran) or 'no corner'} only, and the jitter "
                      f"rows hold at ss_hot. At {', '.join(skipped)} it is not computed."]
    return lines


def section_power(models, flow):
    blocks = sorted({block for model in models.values() for block in model["powers"]},
                    key=lambda block: -models["tt"]["powers"].get(block, 0.0))
    header = ["Block"] + [f"{name} ({source(models[name], 'from the block benches')})" for name in CORNERS]
    rows = [[BLOCKS.get(block, block)] + [f"{models[name]['powers'][block]:.2f} mW" if block in models[name]["powers"]
                                         else "not measured" for name in CORNERS] for block in blocks]
    rows.append(["sum of the analog blocks"] + [f"{models[name]['power_mw']:.2f} mW" for name in CORNERS])
    lines = ["The model bench sums each block's supply power from its own bench at the corner, with cml_div2 and the "
             "converters from their extraction and the rest from their schematics. The power row of the specification "
             "(at most 35 mW) holds at tt.", ""]
    lines += list_table(header, rows) + [""]
    if flow is None:
        lines.append("The logic's power and area from the flow's report: not in this run, which holds no flow bench.")
    else:
        lines.append(f"The logic's power and area from the flow's report (flow bench, {flow['commit']}, routed "
                     f"pll_ctrl, OpenSTA's default activity): {flow['logic_power_slow_mw']:.2f} mW at the slow corner "
                     f"and {flow['logic_power_fast_mw']:.2f} mW at the fast one, {flow['logic_cell_area_um2']:.0f} um2 "
                     f"of cells on a {flow['logic_die_area_um2']:.0f} um2 die, beside the analog total and not inside it.")
    return lines


def section_plots():
    lines = ["``make plots RUN=FOLDER`` draws the first five from the spec folder of a run, each with a footer that "
             "names the bench, corner and commit of the run that made it, and ``make layout-plots`` renders the "
             "layouts from the GDS that the layout scripts draw.", ""]
    return lines + list_table(["Picture", "What it shows", "Source"],
                              [[f"``plots/{name}``", what, kind] for name, what, kind in PLOTS])


def section_limits(rows, parts):
    missed = [row for row in rows if row["Status"].startswith("missed") or row["Status"] == "not measured"]
    lines = ["Rows that this run missed or did not measure:", ""]
    lines += [f"- {row['Row']}: {row['Status']}"
              + (f", worst {row['Worst']} {row['Unit']} at {row['Where']} against {row['Limit']} {row['Unit']}"
                 if row["Where"] else "") for row in missed] or ["- none"]
    lines += ["", "Parts not built yet and the project's other open items, as signoff/pending lists them when the "
                  "datasheet is made:", ""]
    lines += [f"- {key}: {reason}" for key, reason in parts] or ["- none"]
    lines += ["", "Only cml_div2 and cml2cmos are drawn. Every other block is simulated from its schematic with "
                  "estimated wire loads, and the coil stays a pi model outside the drawn cells."]
    return lines


# DOCUMENT

def fill(template, sections):
    """The template with each '.. generated:: NAME' line replaced by its section."""
    out, used = [], set()
    for line in template.split("\n"):
        match = INSERT.match(line)
        if not match:
            out.append(line)
            continue
        name = match.group(1)
        if name not in sections or name in used:
            raise DatasheetError(f"the template asks for section {name!r} {'twice' if name in used else 'unknown'}")
        used.add(name)
        out += sections[name]
    unused = set(sections) - used
    if unused:
        raise DatasheetError(f"the template has no place for {', '.join(sorted(unused))}")
    return "\n".join(out)


@functools.cache
def loop_code_table(bounds, folder=None):
    """The loop-code table of the loop-code cases in folder (default tests/cases), and the runs they were cut from.

    It is kept for the process, because the model takes about ten seconds a corner over every pair and point.
    """
    cases = loop_codes.read_cases(folder and [Path(folder) / f"loop_codes_{name}.json" for name in CORNERS])
    return loop_codes.table(cases, bounds), "; ".join(loop_codes.made_by(parameters) for parameters, _, _ in cases.values())


def build(run, run_name=None, template=TEMPLATE, assumed=None, limits=LIMITS, pending=PENDING, configs=(LIMITS, CONFIG)):
    """The datasheet's text and the README's results block from a run's spec folder; raises on any bad input."""
    run = Path(run)
    try:
        rows = results.read_table(run / "table.md")
        values = results.read_values(run / "values.csv")
    except results.ResultsError as error:
        raise DatasheetError(str(error)) from None
    models = {name: read_model(run / "model" / name, name, assumed) for name in CORNERS}
    if run_name is None:
        commits = sorted({model["commit"] for model in models.values()})
        run_name = f"the run in {run}, whose model benches ran on commit {', '.join(commits)}"
    flow = read_flow(run)
    try:
        bounds = loop_codes.limits(limits)
        found, made = loop_code_table(bounds, loop_codes.CASES)
    except loop_codes.LoopCodeError as error:
        raise DatasheetError(str(error)) from None
    sections = {"provenance": section_provenance(run_name, models),
                "conditions": section_conditions(read_corners(limits)),
                "results": section_results(rows, values, run_name, benches_by_row(configs), crossing_rows(configs)),
                "loop": section_loop(models),
                "loop_codes": section_loop_codes(found, bounds, made),
                "jitter": section_jitter(models),
                "power": section_power(models, flow),
                "plots": section_plots(),
                "limits": section_limits(rows, pending_parts(pending))}
    assert list(sections) == SECTIONS
    try:
        text = fill(Path(template).read_text(), sections)
    except OSError as error:
        raise DatasheetError(f"can't read {template}: {error}") from None
    return text.rstrip("\n") + "\n", results.readme_table(rows, run_name)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.rst and the README's results table from a sign-off run")
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="the run's spec folder")
    parser.add_argument("--name", default=None, help="how the datasheet names the run (default: its folder)")
    parser.add_argument("--assume-commit", default=None,
                        help="the commit to name for a bench log that prints none, stated as given")
    parser.add_argument("--out", type=Path, default=DATASHEET)
    parser.add_argument("--readme", type=Path, default=results.README)
    options = parser.parse_args(arguments)
    try:
        text, block = build(options.run, options.name, assumed=options.assume_commit)
        readme = results.replace_block(options.readme.read_text(), block, options.readme)
    except (DatasheetError, results.ResultsError, loop_codes.LoopCodeError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    options.readme.write_text(readme)
    print(f"wrote {options.out} and the results table of {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
