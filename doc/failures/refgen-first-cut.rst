Reference: first-cut faults
===========================

Each was met while refgen was built and its loop and start-up benches were run at tt, ss and ff.

- The rppd body node floated and the matrix went singular. Every resistor's body is tied to VSS.
- A 120 um single-finger MOS carried less current than a 10 um one. Wide devices use fingers of
  5 um at most.
- Two internal nets of the buffers shared names with the core's, so one amplifier tail fed both.
  The nets were renamed.
- The current-mode core has a second state in which the diodes do not conduct, and a slow
  supply ramp found it. One input device is 12 % wider, which pushes the core off that state.
- A tail mirrored from the core current closed a local positive loop. The tail is a resistor.
- The pass-device gate wound up during the fast charge and VREFC overshot. The compensation
  capacitor goes to VDD, and gate and capacitor are parked on a replica level while charging.
- The fast-charge comparator's sleep pull-ups made a path from VDD through its input pair to
  VSS, so the sleep current was 12.5 uA at ff. Its tail is gated and no pull-up sits on a pair
  drain in sleep (0.10 uA now).
- Thin-oxide gates and a thin-oxide switch on the hold node let it fall 0.28 V in 20 us at ff.
  The hold node sits at 0.9 V behind thick-oxide input pairs and a thick-oxide PMOS switch.
- Cascodes with their gates on the feedback node stayed off while the output was low, so VREFL
  never started. They were removed.

Still open: the start-up ends 10 to 65 mV short after the fast charge and then overshoots 6 to
12 mV, which only the 9 uA bleed pulls back, so settle_ns is 1027 ns at ff. The thick-oxide input
gates trade channel charge with the hold node at sleep entry (20 mV step, up to 12 mV drift at
ff), and leakage lifts VREFC by 10 mV over a 100 us sleep at ff.
