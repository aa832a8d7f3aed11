Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and got only the requirements and the plan.
Each fault below was shown with a failing case and recomputed, and the plan was changed without easing a requirement.
A second reading of the plan added the cases R2-1 to R2-5, a review of the first cut added DR-11 to DR-18, a review of the model, the logic and the drawn divider added DR-19 to DR-25, a review of the landed design added DR-26 to DR-30, and a failing case at slow and cold added DR-31.
The last column names the test or run that covers each case, and says plainly where that test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - A lock detector that counts fb edges in 64-cycle windows cannot resolve a band, because one count is 50 MHz at the oscillator. A dead pump, a railed vctrl or an override six codes off still reads 64 +- 1 and shows lock. A 3-count calibration check passed a target 17 MHz beyond the slowest band.
     - blocks rows
     - Lock is judged by phase. lock_win flags UP or DN pulses wider than 0.5 ns and vwin flags vctrl outside vdd/2 +- 0.4 V. Lock needs 256 clean cycles with vctrl inside the window, loss of lock is 16 flagged cycles, vctrl outside or a missing clock. Calibration fails beyond 2 counts or without lock 10 us after release.
     - lock_win and vwin cells and their benches, and the logic bench's cases dead_pump, no_band (every band 17 MHz or more above the target), band_override (six codes off) and drift (25 MHz after lock).
   * - DR-02
     - When the reference stops, DN rails vctrl within a microsecond, while lock, hold and pfd_en are clocked by the missing reference, so lock stays high.
     - unsafe mode
     - A watchdog in the fb domain drops lock and pfd_en and raises hold asynchronously, and sets lol. The ref-domain flops restart through a synchroniser when the reference returns.
     - Logic bench cases with a 20 us reference outage, auto_relock 1 and 0.
   * - DR-03
     - ref sampled in the fb domain is constant in lock, because both rising edges coincide, so the watchdog would trip every few microseconds.
     - blocks a row
     - The reference crosses into the fb domain as a toggle. R2-4 tightens this to ref divided by four.
     - Logic bench case locked_skew: 10,000 locked cycles with 0 and +-20 ps skew, where the review asked for 10^5. The longer run is not made.
   * - DR-04
     - The first race started 8 cycles after reset, before the bias and oscillator settle, lost about 90 counts at 97.5 MHz, and ended 11 counts off. Nothing checked that fb was running.
     - blocks a row
     - Wait for fb present plus 100 cycles before the first trial. An fb that never starts or stalls gives cal_fail or lol and clears busy.
     - Logic bench cases late_oscillator (1 us late) and dead_oscillator.
   * - DR-05
     - Keep-if-fast search always ends on the slowest fast band, so its error is one-sided, up to a step plus a count. At ff_cold the lock point sat 69 mV outside a fixed window.
     - degrades margin
     - Keep the counts of the final band and the next slower one and choose the one nearer 512 (+-11 MHz). The window is vdd/2 +- 0.4 V at every supply, centred on the hold voltage.
     - vwin takes its thresholds from a ladder on vdd. The pfdcp bench sweeps vdd/2 +- 0.4 V. The model bench locks pll_ctrl around the model at 97.5, 100 and 102.5 MHz and judges the loop at every band that search can end on.
   * - DR-06
     - Icp 300 uA, R 33 kohm, C1 9 pF and C2 0.35 pF give 3.71 MHz, and the planned gain spread of x1.65 reaches 6.26 MHz, above the 6 MHz limit.
     - blocks a row
     - R 30 kohm, C1 10 pF, C2 0.38 pF, Icp 300 uA (3.4 MHz, 1.3 dB). Loop gain may span x0.6 to x1.7. The pump reference follows the filter resistor (R2-2).
     - lf and cp cells at these values. The model bench's loop_bandwidth and peaking rows at every corner, band in use and the window's ends and middle.
   * - DR-07
     - A ten-cycle transistor run started at the fitted 3.2 GHz point drifts 3 ps a cycle per MHz of fit error, and the fb phase after the pre-roll is not aligned to ref.
     - blocks a row
     - Measure the oscillator over the last 10 ns of the pre-roll, place the first reference edge on the fb edge seen there, and judge the difference of a plain and a 50 ps stepped run from the same start. One maximum step of a hundredth of the oscillator period in both the vco bench and the deck.
     - The loop bench, which prints the plain run's drift, the count of every cycle and the correction sign, and the model_agreement row.
   * - DR-08
     - Band curves at three points understate the mid-rail gain, and the settling run leaves the window.
     - degrades margin
     - Every band at five or more points of the window, and the preset band from 0 V to vdd in 0.1 V steps. The settling run fails if vctrl leaves the fitted range.
     - vco bench and loop bench.
   * - DR-09
     - With a quadrature sigma of 1.5 degrees a fixed 20-sample seed set fails 4 degrees 37 to 46 % of the time.
     - degrades margin
     - Budget sigma at or under 1.0 degree per phase, nominal error at or under 0.5 degree.
     - quad bench under 20 mismatch samples, and `make quad-mismatch`, whose 100-sample run and the sigma of each phase are recorded in runs/quad-mismatch.txt.
   * - DR-10
     - Spine converters budgeted at 2 mW each cannot drive 250 fF at 1.6 GHz with their taper.
     - minor
     - 3 mW per spine converter and 1 mW per divider converter, 25.2 mW in all.
     - The quad bench prints each converter's power, and the model bench sums every block's power into the power row.
   * - R2-1
     - The drawn divider and buffers are never checked as a layout. The only configuration is of kind models, so a layout with an LVS mismatch or 6 degrees of I-to-Q coupling passes every row.
     - blocks rows
     - A configuration of kind analog for cml_div2 and its converters, with quadrature and duty judged on the extracted netlist, which the loop deck then uses.
     - signoff/quadrature_divider.toml (Magic and KLayout DRC, netgen LVS, extraction and the divquad bench on the extraction), the layout fault layout_converter_via, and the extraction in every bench of signoff/mercer_quad.toml that holds the two cells.
   * - R2-2
     - The corners pair hot with high R and cold with low R, so the mobility and resistor drifts cancel. A hot chip with low R reaches about 7 MHz and a cold one with high R about 1.8 MHz.
     - blocks a row
     - The pump reference is a voltage proportional to vdd forced across res_high_po, so Icp R of the filter keeps its value over temperature and resistor corner.
     - The project row pump_reference_tracking holds the spread of Icp R from -20 to 100 C under 2 % at every corner (bias bench), and the model bench's crossed_bandwidth and crossed_peaking rows judge the loop with the filter and pump characterised at the other end of the temperature range.
   * - R2-3
     - A band chosen cold may not hold lock hot, because the search leaves only 0.13 V of window and a loaded tank drifts more than 14 ppm/C.
     - blocks a row
     - A bench that keeps each chosen code across the temperature and supply ranges, and a tuning range sized for the measured drift plus the 11 MHz search error.
     - `make band-hold` (runs/band-hold.txt). No corner's band holds lock from one end of the temperature range to the other, so relock after drift (DR-20) is needed. The tuning range was not widened.
   * - R2-4
     - In lock the fb domain samples ref/2 at a fixed phase, and where that phase sits on a transition, eight cycles without a toggle come within microseconds, so the watchdog trips on a good reference.
     - blocks a row
     - The reference enters the fb domain divided by four, so each level lasts two cycles and always has one safe sample, and fb presence in the ref domain likewise.
     - Logic bench case locked_skew (no lol in 10,000 locked cycles at 0 and +-20 ps skew) and the reference outage cases.
   * - R2-5
     - When clr and the sample of wide share a reference phase, either the clear covers the UP pulse or erases wide before it is read, so a 1 ns error reads clean.
     - blocks a row
     - lock_win holds two detectors. The logic samples wide at the falling edge of ref and toggles clr right after it. While clr is low, one detector collects and the other is held clear, and the roles swap each cycle, so no clear overlaps a pulse.
     - The project rows lock_win_sets and lock_win_clear (lockwin bench, a 1.0 ns and a 0.2 ns pulse under the alternating clr) at every corner. pll_ctrl toggles clr after each falling edge of ref, and the logic bench's lock cases assert lock through it.
   * - DR-11
     - In lock UP and DN are both high for the PFD's reset width (613 ps at ss_hot in the first cut), and lock_win's RC crossed its trip point 476 ps into every such pulse, so lock could never assert at ss_hot. The lock_win rows passed because they drove single UP pulses.
     - blocks a row
     - lock_win measures the time UP and DN differ, which is the phase error. The PFD's reset width is about 210 ps at tt, 271 ps at ss_hot and 164 ps at ff_cold.
     - The pfdlock bench (pfd driving lock_win through real edges) with the project rows pfd_lock_win_clear (static phase error +-50 ps) and pfd_lock_win_sets (1 ns of either sign) at every corner, and the pump_linearity row of the pfdcp bench. The planted fault lock_win_dn_alone fails pfd_lock_win_sets.
   * - DR-12
     - The transistor run was not started in lock. Its plain run drifted -10.5 ps a cycle at tt and -20.3 at ff_cold, because slow nodes were still settling after the pre-roll.
     - blocks a row
     - Slow nodes start from their steady state after a quiet pre-roll, vctrl is set by a secant on the measured frequency to within 0.2 MHz of 3.2 GHz, and the first reference edge sits at the settled static phase error. locked requires the plain run's drift under 2 ps a cycle.
     - The loop bench's project row tran_drift at every corner, and tests of locked with a drifting plain run.
   * - DR-13
     - Two conditions of locked could not fail: vctrl inside a fitted range of 0 V to vdd, and a correction sign that passed on a difference of 1e-15 s.
     - degrades margin
     - The settled vctrl must lie inside vdd/2 +- 0.4 V, and the stepped-minus-plain fb difference must exceed a fifth of the step in the right direction.
     - Tests of locked: one count of 31, a tiny or wrong correction, an unsettled record, vctrl outside the window and a drifting plain run each give 0.
   * - DR-14
     - C2 as seen at vctrl is 0.62 to 0.85 pF, not 0.38 pF, and the behavioural oscillator was fitted on a bench unlike the top level.
     - degrades margin
     - The model takes the filter's impedance as measured at vctrl with the oscillator, pump and monitors attached, and the band curves from a deck loaded as in the top level.
     - The characterisation's loaded deck and impedance bench. The model bench prints the measured zero and pole of every rsel code at each corner, and the loop bench's model_agreement row compares the model with the transistors.
   * - DR-15
     - The loop is sampled at the reference rate, so a row computed from the continuous H(s) passes a loop that misses 6 MHz, and the first cut's Kvco fell to 35 MHz/V at some lock points.
     - degrades margin
     - The bandwidth and peaking rows come from the sampled response, and Kvco is held at 40 MHz/V or more at every lock point.
     - The model bench's loop_bandwidth and peaking rows at every band in use and the window's ends and middle, the project row kvco_lock, and the crossed_bandwidth and crossed_peaking rows. The review's 1.98 MHz at x0.58 was not reproduced: the model gives 2.05 MHz there.
   * - DR-16
     - After a reference outage the watchdog held the divide-by-four flop in reset, so the returning reference was never seen and the loop stayed on hold.
     - unsafe mode
     - The divide-by-four flop is reset only by the synchronised rst_n. After a watchdog trip the sequencer waits for start unless auto_relock is set.
     - Logic bench cases with a 20 us reference outage and auto_relock 1 and 0. The C bring-up relock is not built yet.
   * - DR-17
     - The quad bench typed in the band of each corner, so a crossing at another temperature judged the band of the nominal one.
     - minor
     - The band is chosen at each run by the project's own search function and handed to the quad bench.
     - The project row quad_band at every corner. The quad bench runs the band that the loop's characterisation chooses, at that band's lock vctrl, and the row holds ph0 within 0.2 band step of 1.6 GHz.
   * - DR-18
     - The CML tail mirrors use a diode of one 2 um finger against tails of 5 um fingers, so the tails run about 20 % above their stated current.
     - minor
     - Diodes of the tails' finger width, and the ratio restated, when the divider and converters are drawn.
     - Each diode is one finger of the tails' 5 um, and the tails are 40 and 20 such fingers. The quad bench at tt gives cml_div2 2.92 mW against 3.37 mW before (``notes/cml-tail-mirrors.md``); the power row and the quad bench's block powers cover it.
   * - DR-19
     - The pump's charge gain near lock was measured at mid-rail and used across the window. At ss_hot it was 0.757 at 0.855 V and 0.53 at 1.255 V, and Kvco fell there to 32.4 MHz/V against 66.3 at mid-rail, so band 12 at the window's high end had a sampled bandwidth of 1.69 MHz while the model reported 2.34 MHz. The replica switch was sized for icp code 3 while the loop runs code 4.
     - blocks a row
     - The charge is lost while vctrl steps during each pulse and the dummy node lags it. The dummy-node buffer runs at 50 uA a pair with 0.2 pF on vx, the replica amplifier folds both sides of both input pairs into pgate, and the replica switch is a fifth of the main switch. The model holds the charge gain as a table against vctrl, measured around each point's own zero at the window's ends and middle and every lock point, and uses it in the loop figures and the edge-by-edge pump alike. Kvco at the window's ends was not brought closer to mid-rail: three varactor designs are recorded in ``notes/vco-varactor-window-gain.md``, and the cell keeps its varactors.
     - The project row pump_charge_gain (0.53 to 0.95 at every window point and corner, pfdcp bench). The model bench's loop_bandwidth and peaking at every lock point and the window's ends with the gain and Kvco measured there. The vco bench prints Kvco at the window's ends (kvco_end_ratio_min and kvco_end_ratio_max). crossed_bandwidth and crossed_peaking at ss_hot were missed at the window's high end at -20 C when this was written, and both were met once the pump and oscillator changes of the crossing and Kvco notes were made. DR-26 takes every band's window ends, where crossed_bandwidth is missed again.
   * - DR-20
     - A part calibrated at room temperature warms up, vctrl leaves the window, and the sequencer waits in TRACK for a clean run that never comes.
     - unsafe mode
     - Leaving the window in lock is loss of lock, which sets lol and returns the loop to hold. With auto_relock the sequencer searches again at once, and without it the sequencer waits for start. The TRACK state is removed. After a loss by wide the loop acquires again with the limits of the first acquisition, and a relock that fails also returns to hold.
     - Logic bench cases drift_auto_relock and drift_start (the oscillator falls 25 MHz over 100 us after lock, lock falls, lol, and a relock on another band by itself or after start), and wide_loss (a relock with the loop closed after a loss by wide, and a return to hold when it can't pull in). The model bench runs drift_auto_relock on each corner's parameters, with a drift that carries vctrl out of the window there (project row failure_cases). The band-hold sweep shows the drift that the logic must follow.
   * - DR-21
     - A dead pump leaves vctrl at the hold voltage, and 256 clean cycles allow a phase walk of twice the lock_win threshold, so a small residual can assert lock.
     - false status
     - After a pull-in of 256 clean cycles within 10 us, lock asserts at 1024 clean cycles in a row, and a flagged cycle in between fails the sequence. A dead pump can read as lock only under 2 t_w 32 f_ref^2 / 1023, 313 kHz for the typed case, and the model bench prints the bound at its corner. Lock takes 7.9 us more at 97.5 MHz.
     - Logic bench cases dead_pump_below (0.9 times the bound, lock only from the phase whose walk stays in the window) and dead_pump_above (1.1 times the bound, each sign, six release phases, no lock). The model bench runs dead_pump_above, no_band, band_override, drift_auto_relock and outage_auto_relock on each corner's parameters (project row failure_cases), and lock_time holds the longer run to 50 us.
   * - DR-22
     - The settling run's behavioural oscillator sensed vctrl but did not load it, and vwin and lock_win were missing, so its loop had a third pole near 10 MHz instead of 5.
     - degrades margin
     - The settling deck carries the vco cell with its tank held at the running common mode, vwin on vctrl and lock_win on UP and DN, as the top level wires them.
     - The project row settle_filter_match: the filter fitted at vctrl in the settling deck agrees with the top level's within 10 % at every corner (loop bench).
   * - DR-23
     - The model's only check against the transistors was a ten-cycle 50 ps step, which a loop gain off by 30 % passes.
     - degrades margin
     - The model is also compared with the whole settling run from the same preset state, and the loop-gain ratio that fits the transistors best is printed.
     - The project row settle_model_agreement (at most 6 % of the 1 ns start at every edge, loop bench). It stood in signoff/pending while the model's pump gave more charge than the transistors over the settling, and left it once the far charge gain was measured on the settling deck's own network (``notes/loop-settling-model.md``). A test on a recorded case at tt shows a gain scaled by 1.25 failing. The same case at the model's own gain and at 0.8 of it are listed misses.
   * - DR-24
     - The static phase error under mismatch ran at tt only. The same ten seeds at ss_hot gave 120.1 ps, because the charge gain fell at the window's ends.
     - blocks a row
     - The pump fix of DR-19. The buffer and replica changes bring the worst of ten samples at ss_hot to 32.9 ps (``notes/cp-mismatch-slow.md``).
     - The locked row static_phase_error_mismatch_slow (ten samples at ss_hot) beside static_phase_error_mismatch at tt.
   * - DR-25
     - The bank's open bottom plates settled over about 100 ns, while every band is read within 16 ns of a start, so at ff_cold band 8 read two band steps low.
     - degrades margin
     - Each bit's bottom plates are biased by one 56 kohm leg a unit from inverters sized a unit, with 8 pF on the plate divider, so every bit settles like the smallest in about 1.4 ns. The band deck keeps its start at ff_cold, where the operating point had dropped its initial conditions. cml_div2 carries 4 pF of gate capacitance on ib, so the tank's common-mode rise at a start lifts its clock gate level by 17 mV, not 93 mV.
     - The project row band_settled: two carry pairs read at the bench's time and 150 ns later agree within 1 MHz at every corner (vco bench), with 0.62 MHz at tt, 0.35 MHz at ss_hot and 0.46 MHz at ff_cold on commit 977c136, schematic with the extracted divider (``notes/vco-bank-settling.md``).
   * - DR-26
     - The window's ends were judged on one band only, the band chosen at 100 MHz. At ss_hot a 97.5 MHz reference chooses band 18 or 19, where Kvco at the window's high end (1.255 V) is 29.3 and 29.0 MHz/V against about 61 at the low end, and with the filter and charge gain characterised at -20 C the sampled bandwidth there is 1.98 and 1.97 MHz, under the 2 MHz of crossed_bandwidth, which read met at 2.13 MHz on band 11.
     - blocks a row
     - The model bench takes the loop figures at the window's low end, middle and high end of every band in use at every reference, beside the lock points, and prints Kvco at the window's ends of each. Three studies of a loop gain that holds 5 % of margin are recorded (``notes/loop-gain-every-band.md``), and none is built: loop constants alone, and an icp step at a vctrl threshold fixed against vdd/2 or following the tank's common mode. The varactors' three earlier attempts are in ``notes/vco-varactor-window-gain.md``.
     - The model bench's loop figures at every band's window points, and a unit test in which a band other than the one chosen at 100 MHz holds the worst window end. The project rows loop_bandwidth_margin, peaking_margin, crossed_bandwidth_margin and crossed_peaking_margin (5 % of margin at every point). crossed_bandwidth and crossed_bandwidth_margin are missed at ss_hot and stand in signoff/pending with 1.971 MHz at ss_hot in the .ci/run of commit 4394b71.
   * - DR-27
     - Every LOOP pair other than icp 4 took icp 4's charge gain scaled by (icp + 1) / 5, and the pairs were judged on the restricted points, so the register description and the C header told users that six pairs meet the loop rows at every corner.
     - false status
     - A codes bench measures the DC currents and the charge gain across the window at icp 3 to 7 at both temperature ends, and the filter at every rsel code across the window. A pair is judged only with the gain measured at its own code, at every loop point, against the loop rows and against them with 5 % of margin. No pair meets them on today's cells, and the register description, the C header and ``logic.rst`` say so (``notes/loop-codes-measured-gain.md``).
     - ``make loop-codes`` (runs/loop-codes.txt, outside CI) and the loop-code cases in tests/cases; a test rejects a pair whose gain was not measured at its code. The table comes from codes bench runs on the pump deck before its tuning port was added, and was not run again after it.
   * - DR-28
     - The pump's charge gain and static phase error are measured on the pfdcp deck, whose vctrl carries the filter alone, while the loop's vctrl carries about 1.0 pF with the oscillator's tuning port, vwin and lock_win.
     - degrades margin
     - A deck with the vco cell on vctrl, its tank held at the running common mode, and vwin beside it met every pfdcp row at the three corners and moved the charge gains by at most 0.013 (``notes/pfdcp-tuning-port.md``). In the .ci/run of its merge the loop bench's characterisation read 0.295 of the DC current at ff_cold's lock point, against 0.751 in the model bench, and model_agreement failed, so the deck was taken out again until that reading is explained.
     - Not built. It stands in signoff/pending as pump_loaded_deck.
   * - DR-29
     - The model's pump gives pulses past 10 ps the far gain measured at 100 ps, while the transistors deliver the 10 to 50 ps pulses of the 50 ps step close to the near gain, so model_agreement rose to 10.7, 12.2 and 14.2 % at tt, ss_hot and ff_cold.
     - degrades margin
     - The pump's charge is to be measured against pulse width from 10 ps to 1 ns at each point and interpolated in the model. Not built yet.
     - Not built yet. model_agreement (at most 20 %) and settle_model_agreement (at most 6 %) hold the model as it is.
   * - DR-30
     - The bias noise that reaches the oscillator's tail was left out of the jitter budget and was most of the jitter, 0.727 of 0.900 ps at tt, because the tail gate's filter pole sat at 2.9 MHz, at the loop bandwidth. The free-running oscillator read -91.6 dBc/Hz at 1 MHz at tt, and the estimate did not complete at ff_cold.
     - degrades margin
     - The tail gate is filtered by 2.0 Mohm into 3.6 pF (poles of 12 to 21 kHz), with a transmission-gate bypass on the vco's new settle port, which the top level drives from hold, so the gate settles during the warm-up and the band search. The estimate runs at every corner, with its kicks spaced by the deck's own period (``notes/vco-tail-filter.md``).
     - The project rows jitter_every_corner (at most 0.6 ps at every corner), free_running_phase_noise (the free-running oscillator at most -100 dBc/Hz at 1 MHz at every corner) and tail_gate_settled (the gate within 1 mV of its final value 1 us after en rises under hold, tailstart bench), with a planted fault that takes the bypass out. The model bench on commit 1ab2fe1 (schematic, estimate from .noise and the impulse sensitivity) gives 0.274, 0.364 and 0.252 ps at tt, ss_hot and ff_cold, with the bias's share into the tail 0.035, 0.028 and 0.057 ps, and the free-running oscillator -112.9, -114.0 and -111.5 dBc/Hz at 1 MHz.
   * - DR-31
     - At slow transistors, high passives and 1.71 V at -20 C, a corner of the specification's ranges that no bench of the loop ran, the loop peaked by 3.18 dB and reached 6.16 MHz of bandwidth on band 9 at mid-window (model bench, schematic). The whole transistor loop on the band chosen for 102.5 MHz overshot a 150 ps reference step by 31 %. Kvco (82.5 MHz/V), the charge gain and the filter resistor all peak near mid-window there, the resistor at 45.4 kohm because its standard-vt switches reach 6.8 kohm a gate near mid-rail.
     - blocks a row
     - The filter resistor's switches are low-vt transmission gates, at most 0.35 kohm a gate across the window at slow and cold, so R at rsel 4 holds 38.8 to 39.3 kohm there (``notes/loop-peaking-slow-cold.md``). The rows then read 2.44 dB and 5.81 MHz on the model. The edge model refitted to the transistor step needs 1.14 times the model's charge and reads 2.85 dB there (3.00 dB before the fix), so on the transistors the loop still peaks above 2.5 dB. The spread of Kvco across the window and with temperature, and the model's low charge gain (DR-29), are not mended.
     - The project rows slow_cold_peaking and slow_cold_bandwidth (ss_hot at -20 C, every lock point and every band's window points), which read 3.18 dB and 6.160 MHz on the cells before the fix. ``make cold-step`` compares the model with the whole transistor loop there on a 150 ps step over 40 cycles (runs/cold-step.txt).
