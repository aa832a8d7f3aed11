pll_ctrl
========

pll_ctrl is the control logic of mercer-quad, in synthesisable SystemVerilog under ``rtl/``.
After reset it holds vctrl at mid-rail, waits for the divided clock, finds the band with counter races, releases the loop on a reference edge and reports lock by phase.
A watchdog clocked by fb holds the loop when the reference stops.
An APB register block on pclk gives the bring-up code its controls and status.

Ports
-----

The architecture's ref and fb are named ``ref_clk`` and ``fb_clk`` here, because ``ref`` is a SystemVerilog keyword.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk, fb_clk
     - in
     - reference and divided clock
   * - rst_n
     - in
     - asynchronous reset, synchronised in each domain
   * - wide, above, below
     - in
     - lock_win and vwin flags, sampled at the falling edge of ref_clk
   * - clr
     - out
     - toggles on every falling edge of ref_clk, right after the sample
   * - pclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0], prdata[7:0]
     - bus
     - APB register access, no wait states
   * - band[5:0], icp[2:0], rsel[2:0]
     - out
     - oscillator band, pump current and filter resistor codes
   * - hold, pfd_en
     - out
     - vctrl preset to mid-rail, PFD released
   * - lock
     - out
     - loop locked by phase

Every output is a flop with a reset value, so it is known from the first cycle of reset.

Clock domains
-------------

.. list-table::
   :header-rows: 1

   * - Domain
     - Contents
     - Reset
   * - ref
     - sequencer, band search, lock detector, clr, reference divided by four
     - rst_n for the divider, the pclk synchronisers and the results; rst_n or the watchdog for the sequencer
   * - fb
     - race counter, fb divided by four, reference watchdog
     - rst_n
   * - pclk
     - registers
     - rst_n

Each reset is asserted at once and released by a two-flop synchroniser on its own clock.
Single bits cross through two flops.
The race count crosses as a bus that is steady while the race's echo is low, and the chosen band and last count reach pclk with a toggle each.

Start-up and band search
------------------------

After reset the sequencer holds hold high and pfd_en low.
It starts by itself after rst_n, on a start write, and with auto_relock set after a watchdog trip or a loss of lock that returns the loop to hold.

#. It waits for fb, seen as a toggle of fb divided by four in the ref domain. With no toggle in 1000 reference cycles the sequence fails.
#. It waits 100 more reference cycles for the bias and oscillator.
#. For each bit, MSB first, the trial band settles for 8 cycles, and a race counts fb edges in the fb domain for 512 reference cycles. The race window is started and stopped through synchronisers, and the count is read once its echo has returned low. A count above 512 keeps the bit.
#. The final code and the next slower one, which was the last rejected trial, are compared, and the count nearer 512 wins (the final code on a tie). Only a search that cleared every bit runs one more race, at code 0.
#. A chosen count more than 2 from 512 fails the sequence. Otherwise the chosen band settles for 8 cycles, and hold falls and pfd_en rises on one reference edge.

With band_override set when the warm-up ends, the search is skipped and BAND is used.
A fault of fb during the warm-up or a race (no toggle for 8 reference cycles) also fails the sequence.
A failed sequence returns to hold, sets cal_fail, clears busy and waits for start.

Lock and loss of lock
---------------------

A reference cycle is clean when wide is clear and vctrl is inside the window (above and below both low).
After release the loop must pull in, which is 256 clean cycles in a row within 975 reference cycles (10 us at 97.5 MHz).
A loop that has not pulled in by then fails the sequence, and one that is still outside the window at that point has run to a rail and also sets lol.
Lock asserts when the clean run reaches 1024 cycles.
A flagged cycle between pull-in and lock fails the sequence at once, because a loop that has pulled in stays clean while a phase that walks leaves the window.
The longer run costs 768 reference cycles of lock time (7.9 us at 97.5 MHz).

.. list-table::
   :header-rows: 1

   * - State
     - Loop
     - Leaves on
   * - ACQUIRE
     - closed
     - 256 clean cycles to CONFIRM, 975 cycles or a missing fb to FAIL (to IDLE when acquiring again after a loss of lock)
   * - CONFIRM
     - closed
     - 1024 clean cycles to LOCKED, a flagged cycle or a missing fb as ACQUIRE
   * - LOCKED
     - closed
     - a loss of lock, by wide to ACQUIRE, by the window or fb to IDLE on hold

While locked, each of these drops lock and sets lol:

- 16 cycles in a row with wide set. The loop stays closed and acquires again through ACQUIRE and CONFIRM, with the same limits.
- One sample with vctrl outside the window. The chosen band no longer holds the target (a warming part lowers the band by about 0.5 MHz per degree), so the loop returns to hold at once.
- fb missing for 8 reference cycles. The loop returns to hold.

A relock after a loss by wide that fails its limits also returns the loop to hold, with cal_fail clear.
Back on hold, the sequencer waits in IDLE with busy and cal_done clear.
With auto_relock set it starts a new sequence at once (wait for fb, warm-up, search), and otherwise a start write restarts it.
No state waits for a clean run without a limit.
Outside the window before lock is not a loss of lock, because every acquisition takes vctrl outside for a while.

Lock evidence and a dead pump
-----------------------------

With a dead pump vctrl stays at the hold voltage, so the oscillator runs at the search's residual and the phase error walks at a constant rate.
A residual df walks df / (32 f_ref^2) a reference cycle, and a clean run of n cycles holds the phase error within the lock_win threshold t_w either side only if the walk over n - 1 cycles is under 2 t_w.
A dead pump can therefore read as lock only when::

   |df| < 2 t_w 32 f_ref^2 / (n - 1)

With n = 1024 this is 313 kHz for the typed case (t_w = 0.5 ns, 100 MHz), against 1.25 MHz with the 256 cycles of the first cut.
The model bench prints the bound at each corner from the threshold it measures there.
It reads 294.9 kHz at tt from a threshold of 0.471 ns, 389.0 kHz at ss_hot from 0.622 ns and 232.2 kHz at ff_cold from 0.371 ns (model bench on commit 2232690, schematic parameters).
Below the bound a dead pump reads as lock only from a release phase from which the walk stays inside the window for 1024 cycles, and a residual near zero keeps the phase that the release left, which no length of clean run can tell from lock.
The search leaves residuals of up to about 11 MHz, so most dead pumps fail the sequence with cal_fail.

Which way the walk can cross the whole window depends on whether the pfd sees the releasing reference edge.
In the typed case the model's pfd sees it, so a fast oscillator's walk can cross the whole window, while a slow one's crosses half of it after a cycle slip.
The bound covers either case.

Reference watchdog
------------------

The reference enters the fb domain divided by four, so each level lasts two fb cycles in lock and is always sampled safely.
After 8 fb cycles without a toggle the watchdog asserts the sequencer reset, which forces lock low, pfd_en low and hold high at once, and sets lol.
When the reference returns, the sequencer is released through its reset synchroniser.
The divide-by-four flop takes rst_n alone, because a divider held by the watchdog would never show the returning reference.
After a trip the sequencer waits in IDLE for start unless auto_relock is set.

Registers
---------

The register table is ``rtl/registers.toml``.
``scripts/registers.py`` writes ``rtl/pll_ctrl_regs.svh``, ``sw/pll_ctrl_regs.h`` and ``mercer/logic/registers.py`` from it.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - start (write 1 to act, reads 0), band_override, auto_relock (search again after a watchdog trip or a loss of lock that returns the loop to hold)
   * - 1
     - BAND
     - code [5:0], reset 32
   * - 2
     - LOOP
     - icp [2:0], rsel [5:3], both reset 4; only the pairs listed under Loop codes are supported
   * - 3
     - STATUS
     - lock, lol (write 1 to clear), cal_done, cal_fail, ref_present, busy
   * - 4
     - BAND_FOUND
     - band chosen by the last search, also when its count check failed
   * - 5
     - COUNT
     - last race count minus 512, two's complement, held at -128 and 127

STATUS reaches pclk through synchronisers, so it follows the ref domain by two pclk cycles.

Writes during a sequence
------------------------

- LOOP drives icp and rsel at once. A search is not disturbed, because the pump is off while hold is high.
- BAND and band_override are stored and read back at once, but the sequencer reads them only when the warm-up ends. A write during a search changes neither the trial bands nor the result, and the next sequence takes it.
- start during a sequence abandons it and starts again from the wait for fb.
- start while the watchdog holds the sequencer is lost.

Loop codes
----------

A LOOP write goes straight to the pump and the filter, so every pair of codes sets the loop's bandwidth and stability at once.
The pump carries 75 uA x (icp + 1) and the filter resistor is 17 kohm + 5 kohm x rsel.
The table below judges each pair with the loop model on the band curves that the model bench characterised at each corner, at every loop point that bench judges: the window's low end, middle and high end of every band in use at every reference, and every lock point.
Each pair takes the pump's DC currents and charge gain that the codes bench measured at its own icp code, five points across the window, and the filter fitted at vctrl at its own rsel code, at the point's own vctrl.
Both are taken at the corner's own temperature and at the other ends of the temperature range, and the table gives the span of the sampled loop's bandwidth, its least phase margin and its greatest peaking over all of them.

A pair's charge gain is never scaled from another code, because it does not follow the DC current.
At ss_hot with the pump at -20 C, the window's low end (0.455 V) carries 191 uA at icp 4, but 170 uA at icp 6 and 169 uA at icp 7, where scaling would give 267 and 306 uA.
The filter is fitted across the window in 50 mV steps, because the on-resistance of the resistor's bypass switches peaks inside the window, most at ss when cold (rsel 0 reads 18 to 19 kohm at the window's ends and 30 kohm at 0.955 V).

The codes bench measures icp 3 to 7 only, so a pair with icp 0, 1 or 2 is not judged, and it is not supported.
On the model bench's parameters with icp 4's charge gain scaled to those codes, no such pair comes inside the loop rows at every corner even with that gain raised by 1.6 times, which would take it above the DC current.

A pair is supported when it meets the loop_bandwidth row (2 to 6 MHz) and the peaking row (at most 2.5 dB) with 5 % of margin, that is 2.1 to 5.7 MHz and at most 2.375 dB, at every point of every corner.
Supported pairs: none; the reset pair, icp 4 with rsel 4, misses the loop rows.
Its bandwidth falls to 1.95 MHz at ss_hot on band 19 at the window's high end (1.255 V) with the pump and filter at -20 C, where Kvco is 29 MHz/V.
No other pair meets the loop rows at every corner even without the margin.
Over the points and corners the reset pair's bandwidth spans 1.95 to 5.61 MHz, 2.9 to 1 against the 2.7 to 1 of the rows with margin.
The pairs whose span is narrower than that, at rsel 6 and 7, peak by 3.1 dB or more, so no pair can be supported until the spread of Kvco across the window is brought down or the loop gain follows it.

.. loop-code table, generated by python3 -m mercer.logic.loop_codes from the model bench runs at tt, ss_hot and ff_cold and the codes bench runs of make loop-codes (tt: model bench on commit ac74e48, codes bench on commit 1de6d276e19701ce62c12a5a3b5eeaf1b7adc89d with local changes, ss_hot: model bench on commit ac74e48, codes bench on commit 1de6d276e19701ce62c12a5a3b5eeaf1b7adc89d with local changes, ff_cold: model bench on commit ac74e48, codes bench on commit 1de6d276e19701ce62c12a5a3b5eeaf1b7adc89d with local changes)

.. list-table::
   :header-rows: 1

   * - icp
     - rsel
     - tt
     - ss_hot
     - ff_cold
     - Meets both rows
     - Meets them with 5 % of margin
   * - 0
     - 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - no
     - no
   * - 0
     - 1
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - no
     - no
   * - 0
     - 2
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - no
     - no
   * - 0
     - 3
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - no
     - no
   * - 0
     - 4
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - no
     - no
   * - 0
     - 5
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - no
     - no
   * - 0
     - 6
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - no
     - no
   * - 0
     - 7
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - not judged: charge gain not measured at icp 0
     - no
     - no
   * - 1
     - 0
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - no
     - no
   * - 1
     - 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - no
     - no
   * - 1
     - 2
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - no
     - no
   * - 1
     - 3
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - no
     - no
   * - 1
     - 4
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - no
     - no
   * - 1
     - 5
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - no
     - no
   * - 1
     - 6
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - no
     - no
   * - 1
     - 7
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - not judged: charge gain not measured at icp 1
     - no
     - no
   * - 2
     - 0
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - no
     - no
   * - 2
     - 1
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - no
     - no
   * - 2
     - 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - no
     - no
   * - 2
     - 3
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - no
     - no
   * - 2
     - 4
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - no
     - no
   * - 2
     - 5
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - no
     - no
   * - 2
     - 6
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - no
     - no
   * - 2
     - 7
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - not judged: charge gain not measured at icp 2
     - no
     - no
   * - 3
     - 0
     - 1.61 to 2.70 MHz, 44 deg, 4.10 dB
     - 1.09 to 3.10 MHz, 40 deg, 4.72 dB
     - 1.77 to 2.70 MHz, 38 deg, 5.08 dB
     - no
     - no
   * - 3
     - 1
     - 1.80 to 3.26 MHz, 51 deg, 3.10 dB
     - 1.19 to 3.39 MHz, 48 deg, 3.61 dB
     - 1.95 to 3.18 MHz, 45 deg, 3.87 dB
     - no
     - no
   * - 3
     - 2
     - 2.04 to 3.89 MHz, 54 deg, 2.45 dB
     - 1.31 to 3.80 MHz, 54 deg, 2.87 dB
     - 2.19 to 3.75 MHz, 50 deg, 3.10 dB
     - no
     - no
   * - 3
     - 3
     - 2.33 to 4.44 MHz, 55 deg, 2.04 dB
     - 1.47 to 4.27 MHz, 53 deg, 2.35 dB
     - 2.47 to 4.34 MHz, 53 deg, 2.57 dB
     - no
     - no
   * - 3
     - 4
     - 2.64 to 4.78 MHz, 50 deg, 1.84 dB
     - 1.65 to 4.55 MHz, 48 deg, 2.02 dB
     - 2.75 to 4.76 MHz, 53 deg, 2.26 dB
     - no
     - no
   * - 3
     - 5
     - 2.95 to 5.11 MHz, 47 deg, 2.06 dB
     - 1.84 to 4.82 MHz, 45 deg, 2.41 dB
     - 3.05 to 5.18 MHz, 51 deg, 2.00 dB
     - no
     - no
   * - 3
     - 6
     - 3.23 to 5.29 MHz, 43 deg, 2.69 dB
     - 2.04 to 4.96 MHz, 41 deg, 3.12 dB
     - 3.30 to 5.44 MHz, 47 deg, 2.11 dB
     - no
     - no
   * - 3
     - 7
     - 3.48 to 5.51 MHz, 41 deg, 3.19 dB
     - 2.22 to 5.13 MHz, 38 deg, 3.69 dB
     - 3.52 to 5.72 MHz, 45 deg, 2.49 dB
     - no
     - no
   * - 4
     - 0
     - 1.82 to 3.22 MHz, 46 deg, 3.77 dB
     - 1.22 to 3.82 MHz, 43 deg, 4.27 dB
     - 1.98 to 3.18 MHz, 40 deg, 4.66 dB
     - no
     - no
   * - 4
     - 1
     - 2.07 to 3.86 MHz, 53 deg, 2.83 dB
     - 1.35 to 4.16 MHz, 51 deg, 3.25 dB
     - 2.21 to 3.82 MHz, 48 deg, 3.53 dB
     - no
     - no
   * - 4
     - 2
     - 2.39 to 4.59 MHz, 55 deg, 2.27 dB
     - 1.52 to 4.58 MHz, 53 deg, 2.57 dB
     - 2.51 to 4.54 MHz, 52 deg, 2.83 dB
     - no
     - no
   * - 4
     - 3
     - 2.76 to 5.17 MHz, 53 deg, 1.90 dB
     - 1.72 to 4.91 MHz, 51 deg, 2.11 dB
     - 2.86 to 5.21 MHz, 54 deg, 2.35 dB
     - no
     - no
   * - 4
     - 4
     - 3.12 to 5.47 MHz, 48 deg, 1.97 dB
     - 1.95 to 5.20 MHz, 45 deg, 2.33 dB
     - 3.19 to 5.61 MHz, 51 deg, 2.09 dB
     - no
     - no
   * - 4
     - 5
     - 3.48 to 5.80 MHz, 45 deg, 2.48 dB
     - 2.19 to 5.40 MHz, 42 deg, 2.92 dB
     - 3.51 to 6.04 MHz, 48 deg, 2.00 dB
     - no
     - no
   * - 4
     - 6
     - 3.75 to 5.96 MHz, 41 deg, 3.21 dB
     - 2.41 to 5.54 MHz, 38 deg, 3.71 dB
     - 3.77 to 6.26 MHz, 44 deg, 2.60 dB
     - no
     - no
   * - 4
     - 7
     - 4.01 to 6.18 MHz, 38 deg, 3.76 dB
     - 2.61 to 5.68 MHz, 36 deg, 4.28 dB
     - 3.99 to 6.55 MHz, 41 deg, 3.07 dB
     - no
     - no
   * - 5
     - 0
     - 2.02 to 3.77 MHz, 47 deg, 3.61 dB
     - 1.35 to 4.49 MHz, 46 deg, 3.94 dB
     - 2.15 to 3.71 MHz, 42 deg, 4.38 dB
     - no
     - no
   * - 5
     - 1
     - 2.33 to 4.68 MHz, 53 deg, 2.70 dB
     - 1.51 to 4.84 MHz, 53 deg, 2.98 dB
     - 2.43 to 4.54 MHz, 49 deg, 3.30 dB
     - no
     - no
   * - 5
     - 2
     - 2.73 to 5.48 MHz, 54 deg, 2.17 dB
     - 1.72 to 5.26 MHz, 51 deg, 2.35 dB
     - 2.79 to 5.38 MHz, 53 deg, 2.65 dB
     - no
     - no
   * - 5
     - 3
     - 3.17 to 6.07 MHz, 50 deg, 1.83 dB
     - 1.97 to 5.63 MHz, 48 deg, 1.93 dB
     - 3.19 to 6.10 MHz, 53 deg, 2.21 dB
     - no
     - no
   * - 5
     - 4
     - 3.57 to 6.31 MHz, 45 deg, 2.43 dB
     - 2.24 to 5.86 MHz, 43 deg, 2.83 dB
     - 3.55 to 6.46 MHz, 48 deg, 1.99 dB
     - no
     - no
   * - 5
     - 5
     - 3.94 to 6.63 MHz, 41 deg, 3.06 dB
     - 2.50 to 6.06 MHz, 39 deg, 3.50 dB
     - 3.88 to 6.88 MHz, 45 deg, 2.41 dB
     - no
     - no
   * - 5
     - 6
     - 4.14 to 6.76 MHz, 37 deg, 3.87 dB
     - 2.73 to 6.18 MHz, 35 deg, 4.34 dB
     - 4.13 to 7.07 MHz, 41 deg, 3.13 dB
     - no
     - no
   * - 5
     - 7
     - 4.32 to 6.98 MHz, 35 deg, 4.46 dB
     - 2.94 to 6.33 MHz, 33 deg, 4.94 dB
     - 4.36 to 7.36 MHz, 38 deg, 3.66 dB
     - no
     - no
   * - 6
     - 0
     - 2.14 to 4.40 MHz, 48 deg, 3.57 dB
     - 1.48 to 5.13 MHz, 47 deg, 3.71 dB
     - 2.28 to 4.30 MHz, 43 deg, 4.17 dB
     - no
     - no
   * - 6
     - 1
     - 2.50 to 5.45 MHz, 53 deg, 2.67 dB
     - 1.67 to 5.48 MHz, 53 deg, 2.77 dB
     - 2.61 to 5.31 MHz, 50 deg, 3.14 dB
     - no
     - no
   * - 6
     - 2
     - 2.93 to 6.27 MHz, 52 deg, 2.15 dB
     - 1.93 to 5.89 MHz, 49 deg, 2.21 dB
     - 3.02 to 6.24 MHz, 53 deg, 2.52 dB
     - no
     - no
   * - 6
     - 3
     - 3.37 to 6.84 MHz, 48 deg, 1.96 dB
     - 2.23 to 6.24 MHz, 46 deg, 2.20 dB
     - 3.46 to 6.97 MHz, 51 deg, 2.11 dB
     - no
     - no
   * - 6
     - 4
     - 3.71 to 7.03 MHz, 42 deg, 2.88 dB
     - 2.53 to 6.47 MHz, 40 deg, 3.26 dB
     - 3.83 to 7.27 MHz, 46 deg, 2.29 dB
     - no
     - no
   * - 6
     - 5
     - 4.00 to 7.35 MHz, 39 deg, 3.58 dB
     - 2.81 to 6.67 MHz, 37 deg, 3.94 dB
     - 4.17 to 7.68 MHz, 42 deg, 2.87 dB
     - no
     - no
   * - 6
     - 6
     - 4.20 to 7.46 MHz, 35 deg, 4.44 dB
     - 3.05 to 6.77 MHz, 33 deg, 4.81 dB
     - 4.42 to 7.85 MHz, 38 deg, 3.65 dB
     - no
     - no
   * - 6
     - 7
     - 4.38 to 7.68 MHz, 32 deg, 5.06 dB
     - 3.26 to 6.90 MHz, 31 deg, 5.44 dB
     - 4.64 to 8.14 MHz, 36 deg, 4.22 dB
     - no
     - no
   * - 7
     - 0
     - 2.17 to 5.11 MHz, 48 deg, 3.53 dB
     - 1.60 to 5.73 MHz, 47 deg, 3.73 dB
     - 2.34 to 4.95 MHz, 44 deg, 4.09 dB
     - no
     - no
   * - 7
     - 1
     - 2.54 to 6.29 MHz, 54 deg, 2.65 dB
     - 1.84 to 6.08 MHz, 51 deg, 2.78 dB
     - 2.69 to 6.14 MHz, 51 deg, 3.08 dB
     - no
     - no
   * - 7
     - 2
     - 2.98 to 7.10 MHz, 50 deg, 2.13 dB
     - 2.14 to 6.49 MHz, 47 deg, 2.22 dB
     - 3.11 to 7.12 MHz, 53 deg, 2.48 dB
     - no
     - no
   * - 7
     - 3
     - 3.43 to 7.66 MHz, 45 deg, 2.33 dB
     - 2.48 to 6.84 MHz, 44 deg, 2.59 dB
     - 3.57 to 7.85 MHz, 49 deg, 2.08 dB
     - no
     - no
   * - 7
     - 4
     - 3.76 to 7.79 MHz, 40 deg, 3.37 dB
     - 2.80 to 7.03 MHz, 38 deg, 3.71 dB
     - 3.95 to 8.08 MHz, 43 deg, 2.69 dB
     - no
     - no
   * - 7
     - 5
     - 4.06 to 8.10 MHz, 36 deg, 4.12 dB
     - 3.05 to 7.22 MHz, 35 deg, 4.45 dB
     - 4.29 to 8.49 MHz, 40 deg, 3.34 dB
     - no
     - no
   * - 7
     - 6
     - 4.25 to 8.18 MHz, 33 deg, 5.01 dB
     - 3.23 to 7.31 MHz, 31 deg, 5.36 dB
     - 4.54 to 8.63 MHz, 36 deg, 4.18 dB
     - no
     - no
   * - 7
     - 7
     - 4.43 to 8.41 MHz, 30 deg, 5.66 dB
     - 3.38 to 7.44 MHz, 29 deg, 6.00 dB
     - 4.75 to 8.92 MHz, 34 deg, 4.78 dB
     - no
     - no

.. end of generated loop-code table

Bring-up code
-------------

The bring-up code is C11 in ``sw/pll_bringup.c`` and ``sw/pll_bringup.h``.
It reaches the registers only through three hooks of a ``struct pll_bus`` (read, write and a delay in microseconds) and takes every address, mask and shift from the generated ``sw/pll_ctrl_regs.h``.
Each call returns an ``enum pll_result`` and fills a ``struct pll_report`` with the last STATUS, BAND_FOUND, COUNT, the STATUS polls of the last wait and the start writes and losses of lock seen.

.. list-table::
   :header-rows: 1

   * - Function
     - Sequence
   * - pll_bring_up
     - clears lol, writes CTRL with start and auto_relock, reads CTRL back, polls STATUS until lock and cal_done with busy clear, reads BAND_FOUND and COUNT
   * - pll_service
     - reads STATUS; after a loss of lock clears lol, waits for ref_present, writes start unless auto_relock is set or the loop has locked again, waits for lock and reads the band again
   * - pll_result_name
     - text of a result

STATUS is polled once a microsecond, at most 100 times for lock (twice the lock time of the specification) and at most 1000 times for the reference.
A poll that shows cal_fail with busy clear ends the wait at once.
A start written while the watchdog still holds the sequencer is lost, so pll_service waits one poll interval after ref_present before it writes start.

Every register access is checked.
A hook that reports a bus error, unknown bits or no answer fails the call with ``PLL_READ_FAILED`` (or ``PLL_WRITE_FAILED``), and a read with a bit set outside the register's fields fails it with ``PLL_READ_GARBLED``.
The report then names the address and the bus status.

Against the model
~~~~~~~~~~~~~~~~~

The logic bench builds the code with ``gcc -std=c11 -O2 -Wall -Wextra -Werror`` as a shared library (``make bringup`` builds the same into ``build/sw``) and loads it with ctypes inside the cocotb simulation of ``pll_ctrl`` and the loop model.
Each C call runs in a cocotb bridge thread.
Its read and write hooks resume the simulation for one APB transfer on pclk, and its delay hook for a timer, so the C code sees the RTL exactly as firmware would.
Read data with an X or Z bit reaches the C code as an unknown read, and an exception in a hook as a bus error.

.. list-table::
   :header-rows: 1

   * - Step
     - Run
     - Check
   * - lock
     - reset, then pll_bring_up with auto_relock clear
     - one start write, lock and cal_done reported, lock pin high
   * - band
     - after lock
     - band reported equals BAND_FOUND, the band pins and a band nearest 512 counts, COUNT as read
   * - relock_outage_start
     - 20 us reference outage with auto_relock clear, pll_service 1 us after the stop
     - lol cleared once, one start write after the reference's return, relock on the same band
   * - relock_outage_auto
     - as above with auto_relock set
     - no start write, relock by the sequencer on the same band
   * - relock_drift
     - the drift case's fall of the band (25 MHz over 100 us, more where that leaves vctrl inside the window) with auto_relock clear, pll_service when lock falls and again 5 us after the fall ends
     - one start write for each loss of lock, relock on the band nearest 512 counts with the drift, not the first, with vctrl inside the window

A failed step counts in ``bringup_failures``, and so does a step that its test did not reach after an earlier one failed.
A step with no record, a C build that fails or a simulation that does not finish stops the bench with a non-zero exit.
``tests/test_bringup.py`` runs the same code against a register block in Python with known answers (lock after 36 polls, the band and a signed COUNT as read, the restart after lol), garbled, missing and unknown reads, failed writes and failed builds.
It also plants a copy of the code that never restarts, which fails relock_outage_start and relock_drift against the model.

Bring-up steps in ``signoff sim signoff/mercer_quad.toml logic --corner tt --samples 0`` on commit d5ed1df (model, typed typical case, no corner), with bringup_failures 0:

.. list-table::
   :header-rows: 1

   * - Step
     - Result
   * - lock
     - pass, lock 43.65 us after the start write, 42 STATUS polls
   * - band
     - pass, band 27 reported, BAND_FOUND 27
   * - relock_outage_start
     - pass, lock 43.31 us after the start write that followed the reference's return
   * - relock_outage_auto
     - pass, lock 42.90 us after the reference's return, no start write
   * - relock_drift
     - pass, lock fell 83.3 us into a fall of 25 MHz over 100 us, one start write, lock 43.63 us after it on band 25

The bench with its bring-up steps took 208 s of wall time and 194 s of CPU time on one core of a machine with every core busy, of which the bring-up simulation took 50 s.

Verification
------------

The reset test (``mercer/logic/reset_tb.sv``, Icarus) holds rst_n low for 20 reference cycles, releases it, makes register accesses and counts unknown output bits at every reference cycle for 2132 cycles.
A pytest test removes the reset of band from a copy of the RTL and sees the count rise.

The logic bench runs pll_ctrl in Icarus through cocotb, closed around the loop model (``model.edges.Loop``).
It drives ref and fb from the model's edges, feeds the logic's controls back to the model in the same time step, and runs pclk at 50 MHz.
Parameters are the typed typical case of the model, and the cases in ``tests/cases/logic/`` change it where a case needs.
The harness can ramp the oscillator's frequency after lock (``mercer.logic.harness.Drift``: start, MHz, duration), as a warming part does.
The dead-pump cases skip the search with band_override, move the reference so that the band runs a chosen residual off target, and step the reference before release so that the first fb edge reaches the pfd a chosen time after the releasing reference edge.
``mercer.logic.run.lock_time`` gives the model bench the time from reset release to lock with a corner's characterised parameters.

The model bench also runs the failure cases (``mercer.logic.run.failure_cases``) on the parameters that it characterises at its corner, with each case's changes made to them as to the typed case.
The characterisation reads curves only on the bands in use and one point at mid-rail on the bands its searches visit, so every other band takes the curve of the nearest band in use, moved onto its own reading or onto a line of 1 / f^2 against the code fitted through the readings.
Where 25 MHz would leave vctrl inside the window at a corner, the drift is 1.1 times the band's fall that carries vctrl to the window's high end.
The project row failure_cases counts the cases that fail at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_time (97.5, 100, 102.5 MHz)
     - Dead-pump bound
     - Failure cases
     - Failure cases CPU time
   * - tt
     - 44.99, 43.38, 42.48 us
     - 294.9 kHz
     - 5 of 5 pass (drift of 25 MHz from band 28 at 0.959 V, relock on band 25)
     - 38.7 s
   * - ss_hot
     - 44.78, 43.84, 42.13 us
     - 389.0 kHz
     - 5 of 5 pass (drift of 25 MHz from band 11 at 0.818 V, relock on band 9)
     - 35.1 s
   * - ff_cold
     - 44.03, 43.67, 42.62 us
     - 232.2 kHz
     - 5 of 5 pass (drift of 30.2 MHz from band 47 at 0.904 V, relock on band 43)
     - 40.6 s

The figures come from the model bench (``signoff sim`` at each corner with one core and the project's configuration, its time-out tripled) on commit 2232690, with the model's parameters characterised from the schematics at that corner.

Results of ``python3 -m mercer.bench.logic`` (model, typed typical case, no corner), run by ``signoff sim signoff/mercer_quad.toml logic`` on commit 2232690:

.. list-table::
   :header-rows: 1

   * - Case
     - Check
     - Result
   * - lock_97m5, lock_100m, lock_102m5
     - cal_done, lock, band nearest 512 counts
     - pass, lock 44.33, 43.45 and 42.52 us after release, bands 34, 27 and 20
   * - no_band
     - every band 17 MHz or more above 32 x reference: cal_fail, no lock, busy clear
     - pass
   * - late_oscillator
     - oscillator starting 1 us after power-up, 97.5 MHz: as the lock cases
     - pass, lock 45.87 us after release, band 34
   * - dead_oscillator
     - cal_fail, no lock
     - pass
   * - dead_pump
     - search, no lock, cal_fail, lol clear
     - pass
   * - dead_pump_below
     - dead pump, oscillator fast by 0.9 times the bound (313 kHz), first fb edge 0.95, 0.5 or 0.1 thresholds or half a period after the releasing reference edge: lock from 0.95 only, cal_fail from the others
     - pass
   * - dead_pump_above
     - dead pump off by 1.1 times the bound, fast with fb 0.99 or 0.5 thresholds or half a period after release, slow with fb 0.05 thresholds, three quarters of a period or a period less 0.99 thresholds after it: cal_fail from each
     - pass
   * - band_override
     - override six codes off: no lock, cal_fail and lol
     - pass
   * - drift_auto_relock
     - auto_relock set, oscillator falling 25 MHz over 100 us from 2 us after lock: lock falls and hold rises within 200 ns, lol, relock by itself on the band nearest 512 counts with the drift, not the first band
     - pass, lock fell 83.3 us into the drift, relock on band 25 43.44 us after the loss
   * - drift_start
     - as above with auto_relock clear: hold, lol and no search until start, relock on another band after it
     - pass, relock on band 25 43.67 us after the start write
   * - wide_loss
     - wide forced high at the pin in lock for 20 cycles, then for 1100: lock falls with the loop closed and relocks on its band without a search, then the relock's pull-in limit returns the loop to hold, waiting for start
     - pass, lock fell 165 ns into the short run and was back 10.28 us later, hold rose 9.91 us into the long run
   * - outage_auto_relock
     - 20 us reference outage: lock falls and hold rises within 200 ns, relock by itself
     - pass, 96 ns, relock 42.90 us after the reference returns
   * - outage_start
     - as above with auto_relock clear: no search until start, relock after it
     - pass, 96 ns, relock 43.16 us after the start write
   * - locked_skew
     - 10,000 locked cycles each with fb at 0, +20 and -20 ps against ref at the logic: no lol
     - pass
   * - write_during_search
     - BAND and LOOP written during the search: icp and rsel follow, the search keeps its band, the next sequence takes BAND
     - pass

The reset test counts 0 unknown output bits.
The bench took 172 s of wall time (145 s of CPU time) on one core.

Physical flow
-------------

``flow/run.sh`` takes pll_ctrl through the stock OpenROAD flow scripts on sky130hd on one thread.
It synthesises with read_slang, places at 40 % utilisation, builds the clock trees, routes, fills and writes the GDS, runs the platform's KLayout DRC on it, and then times the routed design at each corner alone.
The configuration is ``flow/config.mk`` and the constraints are ``flow/pll_ctrl.sdc``.
``make flow`` runs it into ``build/flow/orfs`` through the bench ``flow`` (``python3 -m mercer.bench.flow``), which signoff runs as a command with no corners of its own.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Reason
   * - ref_clk
     - 9.756 ns
     - highest reference, 102.5 MHz
   * - fb_clk
     - 8.767 ns
     - fastest band, 3.65 GHz at ff_cold, divided by 32
   * - pclk
     - 20 ns
     - 50 MHz, as in the logic bench

The three clocks are asynchronous to each other (set_clock_groups), because every crossing goes through a synchroniser or a toggle and the race count is read only while it is steady.
The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.
wide, above and below arrive up to 2 ns after the rising edge of ref_clk, and clr, band, hold, pfd_en and lock must reach the analog blocks 2 ns before the next rising edge.
The APB inputs and outputs take 4 ns of pclk each, and every minimum delay is 0.
Inputs are driven by a buf_2, and each output carries 20 fF.
rst_n is asynchronous and reaches only the reset synchronisers, so it has no input delay.

The flow repairs setup and hold at two corners at once (``CORNERS = slow fast``): ss_100C_1v60 and ff_n40C_1v95 of sky130_fd_sc_hd, with 0.1 ns of margin for each.
The SDC sets a 5 % derate, early and late, on cells and nets, so the flow repairs with it and the timing reads it.
``flow/sta.tcl`` then times each corner in its own OpenROAD session, with that corner's Liberty, propagated clocks and the parasitics that OpenRCX extracted from the routed design.
OpenRCX gives one set of parasitics from the platform's rules, and both corners read it.
Each session writes its constraints back, and the bench fails unless they hold the derates of 0.95 and 1.05, or if a driver with a load has no parasitics.
The worst slack of a session covers recovery and removal too.

The bench prints the worst setup and hold slack over the two sessions, and as violations the sum of the detailed router's markers, the antenna violations of check_antennas and the KLayout DRC items.
It fails, with no figure, when a report is missing or a line is not understood.
It also writes the cell area and the flow's power report to ``logic_area_power.json`` in its run folder.
That power is OpenSTA's estimate at its default switching activity, not from a simulation.
Pin access is asked for one access point a pin, because three took 3.5 minutes at each of the two routing stages (see the note "Flow run time in pin access").

Results of the bench ``flow`` on commit b5f0f49 (``signoff sim signoff/mercer_quad.toml flow --corner tt --samples 0 -j 1``, routed layout with its extracted parasitics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 0.368 ns
     - 1.831 ns
   * - worst hold slack
     - 0.273 ns
     - 0.096 ns
   * - power (OpenSTA, default activity)
     - 1.89 mW
     - 2.75 mW

Routing left no marker, check_antennas found no violation and the KLayout DRC no item, so violations is 0.
The cells take 11,989 um2 of a 161 um square die (25,820 um2).
The run took 8 min 15 s of wall time and 496 CPU-seconds on one core, with other jobs running beside it (load average about 7 on 8 cores).
