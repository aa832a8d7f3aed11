import numpy as np

from .. import measure, sim

OUTPUTS = ["ib_vco", "ib_cp", "ib_cml", "ib_buf"]
TEMPERATURES = {"cold": -20.0, "hot": 100.0}
FILTER_UNIT = "w=0.35 l=29.2"  # the filter's 30 kohm res_high_po
LOAD = "w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"  # consumer diode, 0.75 V at 20 uA
CONVERTERS = 6
CONVERTER_DIODE = "w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58"  # input diode of cml2cmos
CONVERTER_DECOUPLING = "w=5 l=5"  # its 50 fF on ib
RAMP = 1e-6
EN_LOW, EN_HIGH, STOP = 3e-6, 4e-6, 5.5e-6
SETTLED = 0.05  # share of the final current


def instance(name, suffix, supply):
    ports = " ".join(f"{output}{suffix}" for output in OUTPUTS)
    return f"x{name} {supply} vss en {ports} bias"


def enable_driver(source):
    """en from the logic through two kit inverters, so it has real edges."""
    small_n = "w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42"
    small_p = "w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26"
    return [f"xei1n enm {source} vss vss sky130_fd_pr__nfet_01v8 {small_n}",
            f"xei1p enm {source} vdd vdd sky130_fd_pr__pfet_01v8 {small_p}",
            f"xei2n en enm vss vss sky130_fd_pr__nfet_01v8 {small_n}",
            f"xei2p en enm vdd vdd sky130_fd_pr__pfet_01v8 {small_p}"]


def diode_loads(suffix):
    """One diode on each output, except ib_buf, which feeds the input diodes of all six converters."""
    lines = []
    for output in OUTPUTS:
        node = f"{output}_d"
        lines.append(f"vm_{output} {output}{suffix} {node} 0")
        if output != "ib_buf":
            lines.append(f"xload_{output} {node} {node} vss vss sky130_fd_pr__nfet_01v8 {LOAD}")
            continue
        for index in range(CONVERTERS):
            lines += [f"xload_buf{index} {node} {node} vss vss sky130_fd_pr__nfet_01v8 {CONVERTER_DIODE}",
                      f"xdecouple_buf{index} {node} vss sky130_fd_pr__cap_mim_m3_1 {CONVERTER_DECOUPLING}"]
    return lines


def operating_deck():
    """Diode loads, fixed loads at 0.5 and 0.9 V, and the filter unit, at the corner and both temperature ends."""
    lines = ["vsup vdd 0 {vdd}", "vgnd vss 0 0", "vaux aux 0 {vdd}", "vsrc src 0 {vdd}"]
    lines += enable_driver("src") + [instance("b", "", "vdd")] + diode_loads("")
    for level, suffix in ((0.5, "_lo"), (0.9, "_hi")):
        lines.append(instance(f"b{suffix}", suffix, "aux"))
        lines += [f"vf_{output}{suffix} {output}{suffix} 0 {level}" for output in OUTPUTS]
    lines += [f"xfilter rf 0 0 sky130_fd_pr__res_high_po {FILTER_UNIT}", "vrf rf 0 1"]
    probes = {f"{output}_a": f"i(vm_{output})" for output in OUTPUTS}
    probes |= {f"{output}{suffix}_a": f"-i(vf_{output}{suffix})" for output in OUTPUTS for suffix in ("_lo", "_hi")}
    probes |= {f"{output}_v": f"v({output}_d)" for output in OUTPUTS}
    probes |= {"filter_ohm": "-1/i(vrf)", "supply_a": "-i(vsup)"}
    control = [".control", "op"] + [f"let {name} = {expression}" for name, expression in probes.items()]
    control += ["print " + " ".join(probes)]
    for tag, temp in TEMPERATURES.items():
        names = {f"ib_cp_{tag}_a": "i(vm_ib_cp)", f"ib_vco_{tag}_a": "i(vm_ib_vco)", f"filter_{tag}_ohm": "-1/i(vrf)"}
        control += [f"option temp={temp:g}", "op"] + [f"let {name} = {expression}" for name, expression in names.items()]
        control += ["print " + " ".join(names)]
    control += [".endc"]
    return "\n".join(lines + control)


def transient_deck(vdd):
    """vdd ramps up in 1 us with en following it, then en drops for 1 us and returns."""
    edge = 20e-9
    supply = f"pwl(0 0 {RAMP:g} {vdd})"
    enable = (f"pwl(0 0 {RAMP:g} {vdd} {EN_LOW:g} {vdd} {EN_LOW + edge:g} 0 {EN_HIGH:g} 0 "
              f"{EN_HIGH + edge:g} {vdd})")
    lines = [f"vsup vdd 0 {supply}", "vgnd vss 0 0", f"vsrc src 0 {enable}"]
    lines += enable_driver("src") + [instance("b", "", "vdd")] + diode_loads("")
    probes = ["v(en)", "v(vdd)"] + [f"i(vm_{output})" for output in OUTPUTS]
    lines += [".options method=gear", ".control", sim.WRDATA, f"tran 1n {STOP:g} 0 2n", "wrdata transient.dat " + " ".join(probes),
              ".endc"]
    return "\n".join(lines)


def settle_time(time, current, start, final, share=SETTLED):
    """Time after start at which current last enters and stays within share of final."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    after = time >= start
    outside = np.nonzero(after & (np.abs(current - final) > share * abs(final)))[0]
    if not final > 0:
        raise measure.MeasureError("no final current to settle to")
    if len(outside) == 0:
        return 0.0
    if outside[-1] + 1 >= len(time):
        raise measure.MeasureError("current never settles")
    return float(time[outside[-1] + 1] - start)


def transient_figures(vectors, vdd):
    """Start-up time from the start of the ramp, current while disabled, and wake-up time after en rises."""
    time, enable = vectors["time"], vectors["v(en)"]
    currents = np.column_stack([vectors[f"i(vm_{output})"] for output in OUTPUTS])
    falls = measure.crossings(time, enable, vdd / 2, "fall")
    rises = measure.crossings(time, enable, vdd / 2, "rise")
    if len(falls) != 1 or len(rises) != 2:
        raise measure.MeasureError("en did not toggle once after the ramp")
    toggled_off, toggled_on = falls[0], rises[-1]
    finals = currents[(time > toggled_off - 0.2e-6) & (time < toggled_off)].mean(axis=0)
    ramp = time < toggled_off - 0.1e-6
    start = max(settle_time(time[ramp], currents[ramp, index], 0.0, finals[index]) for index in range(len(OUTPUTS)))
    off = (time > toggled_off + 0.2e-6) & (time < toggled_on)
    leak = float(np.max(np.abs(currents[off])))
    wake = max(settle_time(time, currents[:, index], toggled_on, finals[index]) for index in range(len(OUTPUTS)))
    return {"startup_us": start * 1e6, "off_current_na": leak * 1e9, "enable_us": wake * 1e6}


def main():
    corner = sim.corner()
    place = sim.folder("bias")
    leaves = ["bias"]
    jobs = [("operating", operating_deck()), ("transient", transient_deck(corner.vdd))]
    logs = dict(zip([name for name, _ in jobs],
                    sim.parallel(lambda job: sim.run(job[1], job[0], place, title=f"bias {job[0]}", leaves=leaves), jobs)))

    numbers = sim.values(logs["operating"])
    for output in OUTPUTS:
        sim.emit(f"{output}_ua", numbers[f"{output}_a"] * 1e6)
        sim.emit(f"{output}_load_v", numbers[f"{output}_v"])
        low, high = numbers[f"{output}_lo_a"], numbers[f"{output}_hi_a"]
        sim.emit(f"{output}_compliance_pct", 100 * (high - low) / low)
    sim.emit("ib_buf_per_converter_ua", numbers["ib_buf_a"] / CONVERTERS * 1e6)
    sim.emit("ib_buf_ratio", numbers["ib_buf_a"] / numbers["ib_cml_a"])
    sim.emit("power_mw", numbers["supply_a"] * corner.vdd * 1e3)

    products = {"corner": numbers["ib_cp_a"] * numbers["filter_ohm"]}
    sim.emit("filter_r_kohm", numbers["filter_ohm"] / 1e3)
    for tag in TEMPERATURES:
        products[tag] = numbers[f"ib_cp_{tag}_a"] * numbers[f"filter_{tag}_ohm"]
        sim.emit(f"ib_cp_{tag}_ua", numbers[f"ib_cp_{tag}_a"] * 1e6)
        sim.emit(f"ib_vco_{tag}_ua", numbers[f"ib_vco_{tag}_a"] * 1e6)
        sim.emit(f"filter_r_{tag}_kohm", numbers[f"filter_{tag}_ohm"] / 1e3)
    for tag, product in products.items():
        sim.emit(f"icp_r_{tag}_v", product)
    sim.emit("icp_r_span_pct", 100 * (max(products.values()) / min(products.values()) - 1))

    vectors = measure.read_vectors(place / "transient.dat", ["v(en)", "v(vdd)"] + [f"i(vm_{output})" for output in OUTPUTS])
    for name, value in transient_figures(vectors, corner.vdd).items():
        sim.emit(name, value)


if __name__ == "__main__":
    main()
