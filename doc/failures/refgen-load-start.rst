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

Repair
  The park replica now holds the gate and ZC at their level under refload, so the buffer takes
  over at the loaded gate voltage and CCC has almost no charge to move. MP48 shrank from
  240/0.3 um to 12/0.3 um. MN48 sinks about 64 uA at tt (not the 24 uA that its old label gave).
  The width was chosen in simulation: at the end of the charge RP sits within about 25 mV of the
  loaded gate voltage at tt and ss. The replica runs at a higher current density than the pass
  device to make up for the drop across the header stack and for VBN, which is still rising at
  ss. During the charge the pass device then carries the load, and the charger fills the reserve
  alone.

  Two details of the park were needed as well. The ZC switch (MN52, MP52) is 8 um wide instead
  of 2 um, because at ss the 2 um switch left ZC 60 mV above RP near the end of the charge.
  MN58 is now driven by PARK instead of CHG. With CHG, the replica's sink turned off two gate
  delays before the park switches opened, RP rose towards VDD, and ZC was lifted by 16 mV in one
  ss run.

  The park devices are off while the buffer runs, so the loop is unchanged. None of them sits on
  VREFC, and in sleep their gates are at the rails as before. The vrefc_sleep bench was not run.

  Results of the signoff benches (settle_ns from the startup bench, the least phase margin from
  the loop bench). At ss the loop bench stops on a wrong operating point, before and after this
  change, so the ss margins are from a copy of that deck that holds only the two VREFC loops
  (idle and 290 uA).

  ==========================  ===========================  ===========================
  Figure                      before (tt, ss, ff)          after (tt, ss, ff)
  ==========================  ===========================  ===========================
  settle_ns                   1329, 1824, 1103             562, 878, 432
  settle_ramp_ns              377, 1116, -568              -553, -29, -801
  VREFC alone, settle         1329, 1822, not run          434, 571, 367
  phase_margin_deg            53.70, none, 53.35           53.70, none, 53.35
  VREFC loops at ss           56.37                        56.38
  refgen_ua                   73.16, 62.39, 85.43          73.16, 62.39, 85.43
  vrefc_load_mv               2.442, 2.457, 2.625          2.442, 2.457, 2.620
  ==========================  ===========================  ===========================

  The VREFC figures alone are from scratch copies of the enable case of the startup bench with
  the same cell. The settle figure at tt and ss is now set by VREFL, whose buffer this repair did
  not change. hold_droop_mv at tt is -1.760 before and after.

Still open
  VREFL at ss takes about 878 ns, so the 800 ns target is met by VREFC at every corner but not
  by the startup figure at ss.

  The park level is now fitted to refload. A start without refload parks the gate about 200 mV
  below its no-load level, and VREFC overshoots to 0.95 V and settles with the old time constant
  from above: 1963 ns at tt in a scratch copy of the enable case with refload removed (1059 ns
  with the old park). In the hold bench, which has no refload, VREFC is still 0.9 mV above its
  final value 3 us after EN (vrefc_wake_shift_mv went from -0.25 to -0.87 mV). The converter
  always has refload on through the cold start. A charge that restarts in operation, after
  60 mV of droop with only the CDAC load, would see the same overshoot. This was not run.

  At tt the charge now ends while the band-gap is still on its plateau near 0.81 V. VREFC then
  follows the hold node up with about 10 mV of overshoot.

In the design
  The loaded park was first merged with the bootstrapped coarse tie and the sleep repair
  (branch merged-repairs, see the run records), where the sine and ramp decks stopped at tt
  with 'Timestep too small' under trap. It came into the design with the repair of the VREFC
  loop's sleep state (note on the VREFC loop state lost in sleep), and the decks now run gear
  at reltol 1e-3 with capped steps. The startup bench gives 562, 876 and 432 ns at tt, ss and
  ff, and 505, 489 and 412 ns after a 50 ns EN drop and 414, 697 and 306 ns after a 300 ns
  drop (schematic, the pre-run of the refload repair in the run records).