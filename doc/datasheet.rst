mercer-quad datasheet
=====================

mercer-quad is a 3.2 GHz integer-N charge-pump PLL on SKY130 at 1.8 V.
A complementary LC oscillator with a six-bit capacitor bank runs at 32 times a 100 MHz reference, and a CML divide-by-two hands four quadrature phases at 1.6 GHz to the lane spines.
A replica amplifier in the pump holds UP and DN equal across the tuning window, and a flop clocked at 1.6 GHz retimes the divided clock, so the phase against the reference repeats after every power-up.

Every figure below names the run that made it.
All circuit figures are from schematics with junction areas and estimated wire loads, because no block is drawn yet.
No figure here comes from the loop model, which is not built yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
     - Coil
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - 2.0 nH
   * - ss_hot
     - ss
     - 1.71 V
     - 100 C
     - high
     - +3 %
   * - ff_cold
     - ff
     - 1.89 V
     - -20 C
     - low
     - -3 %

The reference runs from 97.5 to 102.5 MHz, so the oscillator must span 3.12 to 3.28 GHz.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - en
     - in
     - enables the bias
   * - rstb
     - in
     - resets the feedback divider, active low
   * - ref
     - in
     - 100 MHz reference
   * - pfd_en
     - in
     - releases the phase detector, low holds it in reset
   * - hold
     - in
     - ties vctrl to vdd/2
   * - b5 to b0
     - in
     - band code, 0 is the fastest band
   * - i2 to i0
     - in
     - pump current, 75 uA x (code + 1)
   * - r2 to r0
     - in
     - filter resistor, 15 to 50 kohm in 8 steps
   * - clr
     - in
     - toggled by the logic after each falling edge of ref
   * - ph0, ph90, ph180, ph270
     - out
     - quadrature phases at the far end of each 250 fF spine
   * - fb
     - out
     - divided clock, 100 MHz
   * - wide
     - out
     - an UP or DN pulse longer than 0.5 ns was seen in the collecting cycle
   * - above, below
     - out
     - vctrl above vdd/2 + 0.4 V, or below vdd/2 - 0.4 V
   * - vctrl
     - out
     - tuning voltage, for test

Blocks
------

- **bias** is a constant-gm core of res_high_po with a start-up kick. ib_vco and ib_cml source 20 uA and ib_buf 120 uA for the six converters. ib_cp is vdd/2 forced across 45 kohm of the filter's own resistor by an amplifier, so Icp times the filter resistor stays at two thirds of vdd over temperature and resistor corner.
- **vco** is a cross-coupled NMOS and PMOS pair on the 2.0 nH coil (Q of 10, a pi model outside the drawn circuit) with a 2.5 mA tail, pfet_01v8 accumulation varactors between the tank and vctrl, and a binary bank of 63 units of about 19 fF of cap_mim_m3_1 switched by nfets.
- **cml_div2** is a master-slave pair of CML latches with res_high_po loads, clocked through MIM coupling capacitors from the tank.
- **cml2cmos** is a differential stage, a self-biased inverter and a three-stage taper. One cell serves the four spines, the divider clock and the dummy on Q.
- **tspc_div2**, **tspc_cnt8** (a self-correcting four-stage Johnson counter) and **retime_ff** divide the 1.6 GHz I clock by 16. The retiming flop samples on the rising 1.6 GHz edge with over 190 ps of setup and hold margin at every corner.
- **pfd** has two dynamic flops and a reset delay of about 200 ps, with matched UP and DN output paths.
- **cp** steers cascoded 75 uA units between vctrl and a dummy node that a unity buffer holds at vctrl. A replica branch and its amplifier trim the source so that UP equals DN at the present vctrl.
- **lf** is C2 = 0.38 pF from vctrl, and R in series with C1 = 10 pF, all cap_mim_m3_1 and res_high_po. The hold switch ties vctrl to a vdd/2 divider.
- **lock_win** holds two pulse-width detectors that take turns on clr, and **vwin** compares vctrl with a res_high_po ladder.

Results
-------

Unless a line says otherwise, the figures are from the sign-off run that ``.ci/run`` made on a clean clone of commit fada15d, on schematics.
The rows of the specification that it judged are in the README.
Figures by corner:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_hot
     - ff_cold
   * - lowest and highest frequency, 64 bands over the window (vco)
     - 2.878 to 3.516 GHz
     - 2.698 to 3.363 GHz
     - 3.054 to 3.648 GHz
   * - worst overlap of adjacent bands (vco)
     - 3.17 steps
     - 2.31 steps
     - 3.87 steps
   * - band step (vco)
     - 6.9 to 12.4 MHz
     - 7.1 to 13.5 MHz
     - 6.6 to 11.0 MHz
   * - Kvco over the window, all bands (vco)
     - 40.0 to 71.8 MHz/V
     - 24.5 to 69.1 MHz/V
     - 46.1 to 71.6 MHz/V
   * - tank amplitude, differential peak (vco)
     - 1.23 V
     - 1.12 V
     - 1.34 V
   * - static phase error, worst of five points (pfdcp)
     - 14.3 ps
     - 22.6 ps
     - 18.2 ps
   * - static phase error span (pfdcp)
     - 14.5 ps
     - 16.7 ps
     - 17.4 ps
   * - UP and DN at mid-window, code 3 (pfdcp)
     - 308.1 / 308.4 uA
     - 262.2 / 262.7 uA
     - 368.7 / 368.9 uA
   * - phase error, nominal, worst phase (quad)
     - 0.26 deg
     - 0.31 deg
     - 0.16 deg
   * - duty cycle, nominal (quad)
     - 49.84 to 49.87 %
     - 49.41 to 49.45 %
     - 50.45 to 50.48 %
   * - band and lock point of the loop (loop)
     - 27, 0.906 V
     - 12, 0.933 V
     - 46, 0.990 V
   * - Kvco at the lock point (loop)
     - 62.6 MHz/V
     - 57.7 MHz/V
     - 57.4 MHz/V
   * - settling from 1 ns, to within 10 ps for 20 cycles (loop, behavioural oscillator and dividers)
     - 0.98 us
     - 1.30 us
     - 1.10 us
   * - oscillator frequency over the pre-roll (loop, transistors)
     - 3.1984 GHz
     - 3.1953 GHz
     - 3.2000 GHz
   * - fb against ref, 50 ps step less plain run, last edge (loop, transistors)
     - 31.2 ps
     - 34.2 ps
     - 26.6 ps
   * - Icp R spread from -20 to 100 C (bias)
     - 0.25 %
     - 0.30 %
     - 0.21 %
   * - lock_win threshold (lockwin)
     - 0.496 ns
     - 0.660 ns
     - 0.388 ns

Under 20 mismatch samples at tt the quad bench reads a worst phase error of 2.01 degrees and duty from 49.35 to 50.25 %.
Under 10 mismatch samples at tt the pfdcp bench reads a worst static phase error of 29.9 ps, with a sigma of 7.3 ps over the 50 values (``signoff sim`` of the same bench, same seeds).
The 50 ps step response of the whole transistor loop at tt is in ``plots/step_tt.png``, the settling run in ``plots/settling_tt.png`` and the band curves in ``plots/tuning_tt.png``, all made by ``python -m mercer.plots`` from the folders of that run.

Power at typical
----------------

The power row of the specification is summed by the model bench, which is not built yet.
Until then, the block benches give these figures at tt, on schematics:

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Run
   * - vco core
     - 4.53 mW
     - vco bench, sign-off run
   * - cml_div2
     - 3.49 mW
     - quad bench, sign-off run
   * - four spine converters
     - 13.47 mW
     - quad bench, sign-off run
   * - divider clock and dummy converters
     - 4.14 mW
     - quad bench, sign-off run
   * - pfd and cp
     - 1.12 mW
     - pfdcp bench, sign-off run
   * - bias, with 120 uA into the converters
     - 0.46 mW
     - bias bench, sign-off run
   * - tspc_div2, tspc_cnt8, retime_ff
     - 0.19 mW
     - divider bench, run by hand (``python -m mercer.bench.divider``)
   * - vwin and lock_win
     - 0.05 mW
     - vwin and lockwin benches, run by hand
   * - sum
     - 27.5 mW
     - against the specification's 35 mW

The converters take 17.6 mW against the 14 mW that the architecture planned, because a smaller first stage failed the quadrature sigma (see ``notes/cml2cmos-mismatch.md``).

Known limits
------------

- The Kvco of the bands in use falls to about 35 MHz/V at the top of the window at ss_hot, below the planned 40 MHz/V (``notes/vco-varactor-linearity.md``).
- vwin's thresholds are fixed fractions of vdd, so they sit up to 26 mV from vdd/2 +- 0.4 V at the supply ends (``notes/vwin-ladder-fraction.md``).
- Under mismatch, the pfdcp bench reads up_ua and dn_ua in a deck of its own, which draws other device values than the phase decks, so those two figures do not describe the sample's phase error (``notes/cp-bench-sample-draw.md``).
- Nothing is drawn yet. Every figure is from schematics, and the layout rows of the divider and converters stand in ``signoff/pending``.
