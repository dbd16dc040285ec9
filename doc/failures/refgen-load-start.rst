Reference start-up under refload
================================

Seen when the startup bench was given the load that the converter puts on VREFC through the cold
start: refload draws about 290 uA from VREFC while RUN and CAL are low, and the startup bench had
no load at all. With refload on, settle_ns at tt went from 1048 to 1330 ns. Scratch copies of the
bench with the same cell gave 1805 ns at ss and 1105 ns at ff (runs by hand on commit 4693724,
schematic). The start count of 84 clocks (1050 ns) was sized from the bench without the load, so
in the converter the trim search and the first conversions at ss run while VREFC is still about
1 % low.

Cause
  While the fast charger fills the reserve, the VREFC buffer's gate GC and the node ZC of its
  compensation (RZC 48 kohm in series with CCC 7 pF to VDD) sit at their no-load values, about
  0.83 V at tt. Under 290 uA the gate must settle near 0.62 V. When the charge ends, CCC
  discharges through RZC and pushes up to 3.7 uA into GC, which the amplifier's 6 uA tail must
  sink, so the amplifier runs near its limit and VREFC creeps up with the RZC times CCC time
  constant of about 340 ns. Without the load GC hardly moves, so the bench never showed it.

Attempts
  Each variant was a scratch netlist of refgen, run by hand in the startup bench with refload
  and in the loop bench (the least phase margin over its five loops; 45 degrees is the limit).

  ========================================  ===========================  =================
  Variant                                   settle with / without load   least margin
  ========================================  ===========================  =================
  cell as drawn                             1328 / 1048 ns (tt)          53.7 deg (tt)
                                            1805 / 872 ns (ss)           56.4 deg (ss)
                                            1105 / 968 ns (ff)           53.3 deg (ff)
  pass device and header three times wider  1029 / 934 ns (tt)           not run
  amplifier tail doubled                    1087 / 678 ns (tt)           not run
  CCC halved, RZC doubled                   1087 / 654 ns (tt)           not run
  CCC halved, RZC doubled, tail doubled     861 / 563 ns (tt),           22.1 deg (tt),
                                            1204 / 871 ns (ss),          23.1 deg (ss),
                                            629 / 434 ns (ff)            23.2 deg (ff)
  wider pass device, tail doubled           816 / 647 ns (tt),           19.4 deg (tt),
                                            1117 / 871 ns (ss),          17.2 deg (ss),
                                            675 / 642 ns (ff)            22.0 deg (ff)
  ========================================  ===========================  =================

  Every variant that settles in time does it with more small-signal gain, and the 290 uA loop
  then loses most of its phase margin. None was adopted.

Still open
  The startup bench now carries refload, as the converter does, and the startup row stands in
  signoff/pending with the figures of the cell as drawn. A repair must slew the buffer's gate
  and its compensation node without raising the loop's small-signal gain, for example a slew
  boost that acts only on a large error, or a charger that hands over to the buffer at the
  loaded gate voltage.
