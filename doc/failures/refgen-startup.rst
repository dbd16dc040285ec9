Reference start-up settled late
===============================

This repair was tried and is not in the design: see the last section.

Seen in the startup row: settle_ns was 958.1, 878.9 and 1026.6 at tt, ss and ff with an ideal
200 pF on VREFC, so ff missed the 1000 ns limit. With the four refcap parts on VREFC the same cell
gave 1048.2, 870.2 and 967.9 ns.

Cause
  The hold node was charged from VBG through the thick-oxide switch, which barely conducts below
  0.8 V. The node drew its charge from VBG, and VBG sagged by up to 0.14 V while the fast-charge
  comparator used it as its reference, so the charge stopped at 0.80 V at tt and 0.74 V at ff.
  The buffer slewed the rest, its compensation capacitor wound up, and VREFC overshot by 13 mV
  at tt and 17 mV at ff. Only the 9 uA bleed pulls VREFC down, at about 45 mV/us. The
  comparator's output low level also sat next to the inverter threshold, so its trip point moved
  with the corner. The band-gap core itself overshoots by about 7 % after the kick and settles
  with a 90 ns tail, and the VREFL buffer cannot start before the hold node passes about 0.8 V,
  because of its thick-oxide input pair.

Fix
  - While the reserve charges, the hold node follows VREFC through a thick-oxide pair and the core
    switch stays open, so VBG is not loaded. The core switch closes when the charge ends.
  - The charger mirrors the VBG-side branch of a skewed pair. It gives up to 1 mA far from the
    target and tapers as FBC nears VBG, and it sits behind the VREFC header, so it adds no sleep
    leakage.
  - The comparator has diode loads, a mirrored output and a 10 uA tail boost while charging. Its
    trip point no longer depends on an inverter threshold. After the charge a restart needs 110
    to 145 mV of droop.
  - The core capacitor is 0.06 pF instead of 0.6 pF, which shortens the start-up tail of VBG to
    about 300 ns.
  - The VREFL Miller capacitor is halved (0.96 pF, 40 kohm zero resistor), so VREFL slews twice as
    fast once the hold node is up.
  - The boost and charger tails have their enables above the current sources. With the enables
    below, the internal node floated when off and the loop bench found no operating point at tt.
  - The startup and loop benches load VREFC with the four refcap parts instead of an ideal
    capacitor.

Figures
  Every run was made with the refcap load. First in band is the time after EN at which VREFC first
  comes within 0.5 % of its final value.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Before (tt, ss, ff)
       - After (tt, ss, ff)
     * - settle_ns
       - 1048.2, 870.2, 967.9
       - 384.5, 633.3, 607.2
     * - VREFC first in band (ns)
       - 416, 697, 354
       - 372, 460, 216
     * - phase_margin_deg
       - 53.69, 56.37, 53.34
       - 52.66, 50.87, 52.33
     * - refgen_ua
       - 73.6, 62.9, 85.8
       - 74.4, 63.3, 87.1

  The least margin is now the VREFL loop with the ladder open. At tt vrefc_load_mv stays 2.43 and
  the hold bench gives hold_droop_mv -1.70, hold_step_mv 20.2 and sleep_ua 0.0021, as before. A
  startup run takes about 100 s of CPU time and a loop run 8 to 27 s.

Still open
  The 400 ns aim is met only at tt. At ss VREFL is last, because the hold node passes 0.8 V late
  and VREFL then overshoots by about 29 mV. At ff the charge ends while VBG is still above its
  final value, VREFC follows the hold node up by 9 mV, and the bleed brings it back. The
  comparator pair is 1/1 um and its random offset, which was not simulated, moves the end of the
  charge. The loop bench converged for the cell as drawn, but for one of three shuffled device
  orders at tt it found no operating point, while the previous cell converged for all four orders
  tried.

Not adopted
  In the whole converter the reworked cell left VREFC at 0.80 V for most of the cold start: the
  wake deck at tt with a 52-clock start count read 0.775, 0.801 and 0.811 V at 0.3, 0.5 and
  0.7 us, so the first codes came with VREFC 10 % low (``signoff sim signoff/estero.toml wake
  --corner tt``, post script refused with vrefc_wake_v 0.749). The startup bench has no refload
  on VREFC, while in the converter refload draws 290 uA through the whole cold start, and the
  charger's taper and the buffer's small excess current leave VREFC short under that load. The
  previous cell reached 0.89 V at 1.1 us in the same fixture. refgen.sch is back to the previous
  cell and the start count back to 84 clocks; the startup and loop benches keep the refcap load.
  The next attempt must run the startup bench with refload on, as in the converter.
