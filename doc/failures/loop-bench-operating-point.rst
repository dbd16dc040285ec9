Loop bench found no operating point at tt
=========================================

Seen in the loop bench after the second refgen pass: phase_margin_deg was missing at tt.

Cause
  With five refgen copies solved together, the default 100 iterations ran out, and the fallback
  transient settled in a wrong state, with the 1 F injection capacitor holding the VREFL feedback
  node at ground. The copy with the ladder switched off also left nodes set only by leakage.

Fix
  The deck raises itl1 to 400, gives starting values for the buffer nodes, ties the floating
  nodes of the disabled ladder to ground through 1 Gohm, and checks that every copy's feedback
  node sits within 20 mV of its hold node before it writes a loop gain. A copy in a wrong state
  now stops the run instead of giving a margin.
