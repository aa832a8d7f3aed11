# Sweeps outside CI

Three make targets run the sweeps that are too long for CI. Each writes its record to runs/, starting with the make command, the commit (marked where tracked files differ from it) and the machine's cores, names for each bench the cells that come from their extracted layout and those that stay schematic, and keeps every failed run and missed row in the record as a result. SWEEP_JOBS sets the cores (1 by default).

| Target | Record | What it runs |
|---|---|---|
| `make crossings` | runs/crossings.txt | bias, vwin, lockwin, divider, pfdcp and quad at slow and cold (ss_hot at -20 C) and at fast and hot with low supply (ff_cold at 1.71 V and 100 C) through `signoff sim`, then at ff with high passives and ss with low passives outside signoff |
| `make quad-mismatch` | runs/quad-mismatch.txt | `signoff sim ... quad --corner tt --samples 100`, then `python3 -m mercer.sweeps quad-mismatch`, which prints the mean and sigma of each phase's signed offset and of each duty cycle |
| `make band-hold` | runs/band-hold.txt | `python3 -m mercer.bench.band_hold`, see the note on the band hold across temperature |

CROSSING_BENCHES, QUAD_SAMPLES and HOLD_CORNERS, HOLD_TEMPERATURES and HOLD_SUPPLIES make the runs smaller while working.

## Passives against transistors

signoff sim sets the process, supply, temperature and parameters of a corner, but its res and cap follow the corner, so ff transistors with high passives and ss transistors with low passives can't be run through it. Those two crossings run each bench's own command outside signoff, through mercer/sim.py. MERCER_CORNER names the corner and MERCER_AT moves it (`ff_cold` with `res=high,cap=high`), header() writes the kit's model sections for it, and MERCER_NETLIST names one file of every leaf cell, the drawn cml_div2 and cml2cmos from their merged extraction in build/merged, as signoff's netlist gives them. A deck bench runs through its module (mercer.bench.vwin, mercer.bench.lockwin). The rows on nominal devices that the bench's figures face are then compared with the configuration's limits, and a row whose figure is missing reads "not measured".

## Quadrature sigma

The quad deck prints each phase's signed offset (phase_offset_deg) beside its magnitude. ph90, ph180 and ph270 are measured against ph0, and ph0 against the grid that the other three imply. The sigma is the sample standard deviation over the samples that printed every figure, and every sample that failed or never ran is listed with its reason.

## Records

The crossings ran on two cores. The other two rows are the targets' trial runs on one core, the quad-mismatch run reduced to three samples.

| Record | Command | Commit | Wall | Outcome |
|---|---|---|---|---|
| runs/quad-mismatch.txt | `make quad-mismatch QUAD_SAMPLES=3` | 39fcdd8 | 285 s | 3 of 3 samples; offset sigma 0.69, 1.34, 0.81 and 0.82 degree for ph0 to ph270, worst error 2.33 degrees (sample 1, ph90), duty 50.20 to 50.78 % |
| runs/crossings.txt | `make crossings SWEEP_JOBS=2` | 8318733 | 1371 s (33.5 CPU-minutes) | every bench ran at the four crossings and met every row, but the pump with ss transistors and low passives misses static_phase_span (see below) |
| runs/band-hold.txt | `make band-hold` | eecf7a8 | 526 s | every point ran; no band chosen at one end of the temperature range holds lock at the other (see the note on the band hold across temperature) |

The crossings of commit 8318733 were the first on the mended pump (commit 3f88a6c). bias, lockwin, pfdcp and quad met every row they hold at slow and cold, at fast and hot with low supply and at ff with high passives, and vwin and divider ran there with no row of their own on nominal devices. With ss transistors and low passives every bench ran and every row was met but static_phase_span of pfdcp, at 30.53 ps against at most 25. The pump's charge gain there (0.568 at its lowest) now meets pump_charge_gain, which it missed at 0.525 on commit eda518a. The note on the static phase error at the crossings gives the pump's figures and the cause. make exits 2 for the missed row, and the wall and CPU times are those of `/usr/bin/time` around the make run.

Three samples give no useful sigma. They show that the target runs and reads its figures. At about 70 s of CPU a sample, the 100-sample run takes about two CPU-hours.
