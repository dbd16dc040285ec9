VREFC loop state lost in sleep
==============================

Seen in the wake deck with the input held at 62.1 LSB (0.37625 V), the low part of a bin near
full scale, where a VREFC error after the wake reads as a code two off. On the design before
this repair the deck gave 9 clocks and 2 wrong VALID codes at ff after a 100 us sleep
(``signoff sim`` of the wake deck under trap at reltol 1e-3, commit 3270430 netlists). The
alternating input that the wake row used before (61.4 and 2.6 LSB) read the same VREFC error as
one code off, so that row passed.

Cause
  In sleep the buffer's tail is off and its gate switch open, so the amplifier output and the
  mirror gate float towards the supply. In a copy of the refwake bench without the cdac cells
  they sat at 1.19 V and 1.11 V at the end of a 100 us sleep at tt, against 0.62 V and 0.75 V
  before it. At EN the tail pulls equal currents from both sides of the amplifier while the
  mirror gate slews back down, so the amplifier sinks current from the pass gate until the
  mirror has settled, the gate falls below its held level and VREFC overshoots. At ff the park
  switches leak the gate and ZC from RP, which floats to the supply in sleep, and the
  step-down unit drivers drain VREFC, so after 1 ms ZC is 0.49 V higher and VREFC 0.23 V lower
  than before the sleep, and the pass device is off at the wake.

Fix
  refgen
    - The gate switch stays closed except while the gate is parked, so the amplifier output
      sits on the held gate through sleep.
    - A thick-oxide header cuts the mirror source in sleep, and the tail switch is thick oxide,
      so the mirror gate keeps its bias and the pair draws picoamperes at ff, where a thin
      4/1 um switch tried first leaked 30 nA.
    - The park switches are T switches whose inner halves are in super cut-off while not
      parking.
    - The pass header and the fast charger are two devices in series with the middle grounded
      in sleep, the bleed switch two with the middle lifted, and the reset discharge is thick
      oxide. The enable inverter is four times wider, so the headers cut within a nanosecond.
    - The park replica parks the gate at its level under refload (repair of the note on the
      reference start-up under refload). Without it, a sleep entered at ss while the cold-start
      charge still runs holds the no-load gate level, and the wake deck read the alternating
      input two codes off at ss.
  cdac
    The step-down units take their pull-up supply through a shared 64/0.13 um header whose gate
    is 0.4 V above VREFC in sleep. An 8 um header first tried dropped the sine deck's track gain
    from 0.994 to 0.987 at tt and the CDAC margin from 0.32 to 0.13 ns, because the shared node
    let the bottom plates follow the top plate in track.

Results
  The refwake bench (refgen with refcap, refload and the eight cdac cells, sleep entered
  1.18 us after EN) prints the largest VREFC error from clock 3 to clock 40 after EN. Schematic,
  ``signoff sim signoff/estero.toml refwake`` on commit ef03b34.

  ====== ============ ============ ============ =============
  Corner entry step   sleep drift  wake error   ZC drift
  ====== ============ ============ ============ =============
  tt     +4.0 mV      -0.15 mV     3.8 mV       +0.04 mV
  ss     +3.5 mV      -0.05 mV     2.6 mV       -0.11 mV
  ff     +4.6 mV      +0.79 mV     8.2 mV       +3.0 mV
  ff 1ms +4.6 mV      +7.5 mV      13.6 mV      +34 mV
  ====== ============ ============ ============ =============

  The cells before the repair, in the same bench on the same commit with the previous refgen
  and cdac netlists, gave a wake error of 45.9, 31.2 and 22.0 mV at tt, ss and ff, a sleep drift
  of -24.0 mV at ff, and after 1 ms at ff a drift of -231 mV with VREFC between 0.42 and 0.62 V
  after the wake. After the repair the error at ff after 100 us is an overshoot 5 clocks after
  EN: the step-down bottom plates recharge from VREFC at EN (about 3 pC, 18 mV), and the loop
  overshoots as it recovers. After 1 ms at ff the mirror gate has risen 110 mV and ZC 34 mV, so
  VREFC sags 14 mV about 20 clocks after EN and then recovers.

  The whole-converter figures follow under the second cause and its fix.

Second cause: the load handover at CAL
  In the whole converter (wake deck, input held at 62.1 LSB, 100 us sleep, schematic, gear at
  reltol 1e-3, steps capped at 2 ns, commit 68ba0d1) the repair above gave 6 clocks and no
  wrong VALID code at tt and ss, and 9 clocks with 3 wrong codes at ff. The saved VREFC showed
  why: refload's resistor stopped at the clock edge where CAL falls, about 8 ns before the
  first CDAC draw, so VREFC ramped 13 mV before that draw at every corner, and over whole
  clocks the converting CDACs drew 0.97, 1.18 and 0.83 times the resistor's current at tt, ss
  and ff. A resistor's current follows the sheet resistance, the CDAC's follows the MIM
  capacitance, and the two move apart over the corners. At ff VREFC therefore stood 10 to
  15 mV high for the first VALID codes, which already read 60 and 61 for 62 before the sleep,
  and the sleep held that level.

Fix of the second cause
  refload keeps its resistor for the time before the clock phases start (EN high, RUN low),
  and while the converter is clocked and calibrating (EN, RUN and CAL high) two 36 x 36 um MIM
  plates, each about 1.9 pF, charge from VREFC on PHD: plate A at each PHD rise and plate B at
  each PHD fall, each emptied in the other half period, as the CDAC units draw on both edges.
  Their draw thus follows the MIM capacitance and VREFC as the CDAC's does, and the handover
  at CAL's fall comes on the CDAC's own strobe. A first cut with one 51 x 51 um plate and a
  16 um pull-up charged only to 0.82 V at ss in a half period (280, 283 and 256 uA at tt, ss
  and ff); a 32 um pull-up without a buffer was slower still, because the NAND could not swing
  its gate. With two plates, each behind a two-inverter buffer, each plate reaches VREFC within
  its half period at every corner. The refload bench (refload alone on an ideal 0.9 V VREFC,
  ``signoff sim signoff/estero.toml refload``) prints 285.4, 312.9 and 257.7 uA while
  calibrating at tt, ss and ff, against 290.3, 252.0 and 321.1 uA for the resistor, and
  0.04 nA once conversions run.

Results in the whole converter
  The pre-run of the refload repair (run records; schematic, gear at reltol 1e-3): with the
  input held at 62.1 LSB and a 100 us sleep, 6 clocks and no wrong VALID code at tt, ss and ff,
  the codes reading 61, 62 and 61 before and after the sleep (62 is ideal); at ff they read 60
  and 61 before this fix. With the alternating input, 6 clocks and no wrong code at every
  corner, and 1.911 uA of sleep current at ff. At tt the post script refused the held-input
  record because two timepoints after the sleep were printed with the same time; its reading
  of the record with the repeated time dropped gives the figures above, and the wake deck now
  prints 16 digits. The 1 ms wake at ff did not finish within the bench's 120-minute time-out
  in that run; a second run with a longer time-out gave 6 clocks and 0 wrong codes,
  codes 61 before the sleep and 61 and 62 after it.

  The runs of the CI budget change (run records), with the wake deck's step held by a
  quadrature pair instead of breakpoints: after a 1 ms sleep with the input alternating at
  62.1 and 1.9 LSB, 6 clocks and no wrong VALID code at tt, ss and ff (the deck as CI runs it);
  with the input held at 62.1 LSB, 6 clocks and no wrong code after 100 us at every corner and
  after 1 ms at every corner (``make wake-sweep`` and a ``signoff sim`` of the deck). VREFC at
  the first valid code after 1 ms stands 12.7, 11.5 and 2.6 mV below its level before the sleep
  at tt, ss and ff.

Still open
  VREFC moves by 4 to 5 mV at sleep entry, because the pass device still delivers for a moment
  after the load stops. The wake deck enters sleep 1.2 us after reset, before the reference has
  fully settled at ss and ff, so the level it holds is a few millivolts off its final value.
  No sleep longer than 1 ms has been simulated.
