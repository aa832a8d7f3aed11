mercer-quad datasheet
=====================

mercer-quad is a 3.2 GHz integer-N charge-pump PLL on SKY130 at 1.8 V.
A complementary LC oscillator with a six-bit capacitor bank runs at 32 times a 100 MHz reference, and a CML divide-by-two hands four quadrature phases at 1.6 GHz to the lane spines.
A replica amplifier in the pump holds UP and DN equal across the tuning window, and a flop clocked at 1.6 GHz retimes the divided clock, so the phase against the reference repeats after every power-up.

pll_ctrl, a synthesisable SystemVerilog block on the reference clock, calibrates the band with counter races, holds the loop while it does, and judges lock by phase.

Every figure below names the run that made it.
All circuit figures are from schematics with junction areas and estimated wire loads, because no block is drawn yet.
Figures of the loop (lock time, bandwidth, peaking, jitter, spur, summed power) come from the edge-by-edge model with parameters that block benches measured at the same corner, and say so.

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
     - UP and DN differed for longer than the lock threshold (0.37 to 0.62 ns over the corners) in the collecting cycle
   * - above, below
     - out
     - vctrl above vdd/2 + 0.4 V, or below vdd/2 - 0.4 V
   * - vctrl
     - out
     - tuning voltage, for test

Registers
---------

The register table is ``rtl/registers.toml``, from which ``scripts/registers.py`` generates the RTL header, the C header and the cocotb bench's table.
Registers are 8 bits wide on the APB.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields (reset)
   * - 0
     - CTRL
     - start (pulse), band_override (0), auto_relock (0)
   * - 1
     - BAND
     - code (32), the band used under band_override
   * - 2
     - LOOP
     - icp (4), pump current 75 uA x (icp + 1); rsel (4), filter resistor
   * - 3
     - STATUS
     - lock, lol (write 1 to clear), cal_done, cal_fail, ref_present (1), busy
   * - 4
     - BAND_FOUND
     - code, the band chosen by the last search
   * - 5
     - COUNT
     - value, the last race's count less 512, signed

Blocks
------

- **bias** is a constant-gm core of res_high_po with a start-up kick. ib_vco and ib_cml source 20 uA and ib_buf 120 uA for the six converters. ib_cp is vdd/2 forced across 45 kohm of the filter's own resistor by an amplifier, so Icp times the filter resistor stays at two thirds of vdd over temperature and resistor corner.
- **vco** is a cross-coupled NMOS and PMOS pair on the 2.0 nH coil (Q of 10, a pi model outside the drawn circuit) with a 2.5 mA tail, pfet_01v8 accumulation varactors between the tank and vctrl, and a binary bank of 63 units of about 19 fF of cap_mim_m3_1 switched by nfets.
- **cml_div2** is a master-slave pair of CML latches with res_high_po loads, clocked through MIM coupling capacitors from the tank.
- **cml2cmos** is a differential stage, a self-biased inverter and a three-stage taper. One cell serves the four spines, the divider clock and the dummy on Q.
- **tspc_div2**, **tspc_cnt8** (a self-correcting four-stage Johnson counter) and **retime_ff** divide the 1.6 GHz I clock by 16. The retiming flop samples on the rising 1.6 GHz edge with over 190 ps of setup and hold margin at every corner.
- **pfd** has two dynamic flops and a reset delay that keeps UP and DN both high for about 210 ps at tt (271 ps at ss_hot, 164 ps at ff_cold), with matched UP and DN output paths.
- **cp** steers cascoded 75 uA units between vctrl and a dummy node that a unity buffer holds at vctrl. A replica branch and its amplifier trim the source so that UP equals DN at the present vctrl.
- **lf** is C2 = 0.38 pF from vctrl, and R in series with C1 = 10 pF, all cap_mim_m3_1 and res_high_po. The hold switch ties vctrl to a vdd/2 divider.
- **lock_win** holds two detectors of the time that UP and DN differ, which take turns on clr, and **vwin** compares vctrl with a res_high_po ladder.
- **pll_ctrl** runs in three clock domains (APB, reference, fb) with their own reset synchronisers. It waits for fb, searches the band by binary races of 512 reference cycles and keeps the nearer of the last two, releases hold and pfd_en, and asserts lock after 256 clean reference cycles. A watchdog on the reference divided by four drops lock and raises hold when the reference stops.

Results
-------

The table below is generated by ``python3 -m mercer.results`` from the values.csv of a whole sign-off run; its first line names the run.
It gives the least and greatest value of each row of the specification at each corner, from schematics, and from the loop model on parameters measured at that corner for the model rows.
The jitter row is an estimate from .noise and the impulse sensitivity.

.. results table, generated

.. end of generated table

