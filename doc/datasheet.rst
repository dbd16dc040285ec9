estero-subrange datasheet
=========================

estero-subrange converts a differential input of 0.8 V peak-to-peak into a 6-bit code at up to
80 MS/s. It runs from one 1.2 V supply, split into VDDA for the analog core and VDDD for the
controller and its boundary cells. The full scale is set by an internal band-gap reference, not
by the supply.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - VINP, VINN
     - in
     - Differential input, common mode 0.70 V +/- 25 mV, 0.8 V peak-to-peak differential full
       scale. Each pin loads the driver with about 5.8 pF while CLK is high (estimate from the
       drawn values: two 1.8 pF CDAC plates, the 1 pF coarse capacitor, the 1.2 pF boost
       capacitor that the bootstrap lifts onto the input, and the switch junctions). At slow
       transistors, 1.32 V and -40 C a common mode of 0.725 V fails the slow-ramp code row,
       with codes more than one off near both ends of the range, because the coarse thresholds
       move by up to 45.10 mV there (coarse bench, ``make crossed`` on the cells of 9190d9c,
       2026-12-23, schematic).
   * - CLK
     - in
     - Sample clock. The input is tracked while CLK is high and sampled on its falling edge.
   * - RST_N
     - in
     - Asynchronous reset, active low. Hold it low while the supplies rise.
   * - SLEEP
     - in
     - Sleep request, sampled on rising CLK edges and synchronous to CLK. It is ignored until
       VALID has risen once after reset, and for 100 clocks after each wake, so that the
       band-gap hold node is refreshed on every wake.
   * - DOUT[5:0]
     - out
     - Output code, straight binary, 0 for the most negative input.
   * - VALID
     - out
     - High while DOUT carries a valid code.
   * - VDDA, VDDD, VSS
     - supply
     - 1.08 to 1.32 V. VDDA and VDDD are one supply split for measurement.

Conversion
----------

The converter takes one sample each CLK period. DOUT and VALID change on the rising CLK edge two
periods after the sampling edge, so a sample taken on a falling edge appears one and a half
periods later. The code is DOUT = clip(4k + f - 2, 0, 63), where k is the number of coarse
comparators that fired and f the number of fine comparators that fired. The fine range spans
two coarse steps, so a coarse error up to 25 mV costs no code.

Start and calibration
---------------------

After RST_N rises the controller raises EN at once and closes the ladder one clock later. The
reference settles while the conversion clock is held off. The controller then starts the clock,
trims the seven fine comparators with their inputs shorted (four bits each, MSB first, three
decisions a bit with the majority kept) and raises VALID 86 clocks after the reset release. The
trim codes are kept through every sleep.

While CAL is high the input is not sampled: the bootstrapped switches stay off and the four
CDAC plates are shorted and held at the ladder's middle tap, so the trim codes do not depend on
what drives the input during the start. You can therefore leave the input running.

The CDAC reference VREFC carries the same charge at every conversion, because complement units
switch whenever a CDAC unit does not. While no conversion runs, an internal load draws that
charge from VREFC, so the reference sees no step when conversions begin: a resistor of 290 uA
before the clock starts, and under CAL two 1.9 pF MIM plates that charge from VREFC on the
CDAC's own strobe, one on each edge, so that their draw follows the CDAC's over the corners
(285, 313 and 258 uA at tt, ss and ff in a block run of the load alone, where the resistor
draws 290, 252 and 321 uA). This costs about 0.3 mW of the analog power at 80 MS/s.

Sleep and wake
--------------

Sleep is requested with SLEEP high. On the first rising CLK edge that sees it, VALID falls, the
ladder opens and the band-gap core is isolated from its hold node. On the second edge EN falls,
which turns off the reference, its buffers, the bootstrap boosters and the clock gate. CLK may
stop after that second edge, and must not stop before it.

To wake, take SLEEP low and run CLK. EN rises on the first edge, the ladder closes on the second,
and VALID rises with a valid code within 8 clocks. The band-gap core is reconnected to its hold
node 80 clocks after the wake, and SLEEP is ignored until 100 clocks after the wake.

The reference loop keeps its state through sleep, so its output comes back within a few
millivolts at the wake (3.8, 2.6 and 8.2 mV at most from clock 3 to clock 40 after a 100 us
sleep at tt, ss and ff, 13.7 mV after 1 ms at ff, in a block run of the reference with its
load). The wake row is measured to hold (6 clocks, no wrong VALID code) after a 1 ms sleep at
every corner, with the input alternating at 62.1 and 1.9 LSB and held at 62.1 LSB, and after a
100 us sleep at every corner with the input held at 62.1 LSB. 1 ms is the longest sleep
simulated; at the first valid code after it VREFC stands 12.7, 11.5 and 2.6 mV below its level
before the sleep at tt, ss and ff.

Specifications
--------------

The figures are from the schematic, in the CI runs of commits f4eed4b and 7179efa that
``doc/runs.rst`` records (the same figures in both), except the wake rows with the input held at 62.1 LSB, which are from ``make
wake-sweep`` and the runs of the CI budget change.
The sine meets its code row at tt and ff and the slow ramp at tt, ss and ff. At the crossings
of supply and temperature the converter does not convert at slow transistors, 1.08 V and 85 C,
and fails the slow ramp at slow transistors, 1.32 V and -40 C with a 0.725 V common mode (the
Crossed corners page gives the rest). At ss the sine deck
gives no code error, and the ss codes of the whole-converter decks are not the converged ones;
``signoff/pending`` gives each open row with its figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
   * - Resolution
     -
     - 6 bits
   * - Sample rate
     -
     - 80 MS/s
   * - Analog supply power
     - tt, 1.2 V, 27 C, full-scale sine
     - 1.165 mW (limit 1.2 mW)
   * - Analog sleep current
     - ff, 1.32 V, 85 C, 1 ms sleep
     - 1.934 uA (limit 10 uA)
   * - Largest code error, sine near Nyquist
     - tt / ss / ff
     - 1 / no figure / 1 LSB (limit 1 LSB); at ss the plates move 6.4 mV during the hold, so
       no sampling delay is read
   * - Largest code error, slow ramp, 64 conversions on the ramp
     - tt / ss / ff
     - 1 / 1 / 1 LSB (limit 1 LSB)
   * - First valid code after reset release
     - tt / ss / ff
     - 86 / 86 / 86 clocks (limit 96)
   * - First valid code after a 1 ms sleep, input alternating at 62.1 and 1.9 LSB
     - tt / ss / ff
     - 6 / 6 / 6 clocks (limit 8), no wrong VALID code
   * - First valid code after a 100 us sleep, input held at 62.1 LSB
     - tt / ss / ff
     - 6 / 6 / 6 clocks (limit 8), no wrong VALID code
   * - First valid code after a 1 ms sleep, input held at 62.1 LSB
     - tt / ss / ff
     - 6 / 6 / 6 clocks (limit 8), no wrong VALID code
   * - VREFC error after a wake, clocks 3 to 40 (refgen, refcap, refload and the cdac cells)
     - tt / ss / ff, 100 us sleep; ff, 1 ms
     - 3.8 / 2.6 / 8.2 mV; 13.7 mV
   * - Fine offset after trim, 16 samples
     - tt
     - 2.25 mV worst (limit 4 mV); 9.75 mV worst before trim
   * - Reference settling after EN or a slow supply ramp
     - tt / ss / ff
     - 562 / 876 / 432 ns (limit 1000 ns), with the refcap parts and refload on VREFC
   * - Reference settling after a 50 ns / 300 ns EN drop
     - tt / ss / ff
     - 505 / 489 / 412 ns and 414 / 697 / 306 ns
   * - VREFC and VREFL step when HOLD falls after a wake
     - tt / ss / ff
     - 0.34 / 0.48 / -0.18 mV and 0.35 / 0.49 / -0.19 mV
   * - Least phase margin of the reference loops
     - tt / ss / ff
     - 54.0 / 57.0 / 53.5 deg (limit 45 deg)
