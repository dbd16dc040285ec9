VREFC followed the code pattern
===============================

Seen in the saved VREFC of the sine deck at tt, after the coarse front was mended: VREFC sat
at 0.903 V through calibration, fell to 0.862 V within 13 conversions and then swung between
0.862 and 0.900 V with the 400 ns period of the sine's code pattern. The end codes came out up
to 3 codes low where VREFC was lowest.

Cause
  The charge that the unit drivers take from VREFC depends on the code. At PHD a P-plate
  unit below the coarse code steps up and a unit above it comes back up at the next track,
  so a conversion at either end of the range moves about 15 units on each pair of plates and
  one in the middle moves one. The VREFC buffer closes its loop near 1 MHz, so it follows
  neither the step when conversions start after calibration (the units stay in their track
  state under CAL) nor a pattern that repeats every 32 samples. A DC load test cannot show
  either effect.

Fix
  Four complement cdac instances with their top plates at VSS take the opposite decisions of
  the four real plates, so every unit that does not switch in a CDAC switches in its
  complement, at the same phase. VREFC then carries the same charge at every conversion. A new cell, refload, draws that current from VREFC
  while EN is high and no conversion runs (RUN low or CAL high), so the buffer sees no step
  when conversions start. The 200 pF reserve moved out of the cdac cell into refcap, four of
  which sit at the CDAC drivers, so the complements add no capacitance and the start-up time
  of VREFC is unchanged. The first version of refload drew 110 uA, the real plates' draw at an end code. The next
  sine run at tt showed VREFC fall 11.6 mV in the second clock after CAL fell, which on
  190 pF is 176 uA more: with the complements every cell draws like an end code, about
  290 uA at 80 MS/s. refload now draws 290 uA, and the VREFC loop keeps 54.8 to 57.1 degrees
  of phase margin at that load at tt, ss and ff.

Cost
  About 0.29 mW more from VDDA at 80 MS/s (1.145 mW in all at tt), twice the CDAC driver
  area, and 416 more transistors in every whole-converter deck.
