Coarse comparator decided with the wrong sign
=============================================

Seen in the whole converter at tt: a sine near Nyquist gave codes up to 50 LSB off, with large
inputs of one sign read as codes of the other.

Cause
  The drain-switched first stage emptied both of its outputs in about 75 ps, before the local
  inverter had turned on the second stage's tail. The second stage then started from two equal
  outputs and resolved on what was left of the first stage's transient, which came out with the
  opposite sign every time. The earlier threshold ramp had only looked for flips, so it found the
  thresholds in the right places and missed the inverted sign.

Fix
  Each first-stage output carries 20 fF more (a 2/0.8 um MOS capacitor), which stretches its
  discharge past the tail's turn-on, and the kick dummies get an inverter of their own, so the
  tail's inverter turns on without their load. A direct check with the references at T2 now reads
  OUTP high for +1 mV and OUTN high for -1 mV at tt.
