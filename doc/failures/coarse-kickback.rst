Coarse kickback collapsed the coarse_front nodes
================================================

Seen in a transient of bootswitch, coarse_front and the 15 comparators at tt, with the
first-cut comparator (clocked tail under the input units) and the plan's floating short of the
coarse input sides.

Cause
  When PHC rose, the tails of 15 comparators pulled their sources from about 0.35 V to ground
  and the input units formed their channels. About 60 fC came from each comparator-side node.
  With the input sides shorted but floating, the coarse capacitors sat in series with almost
  nothing, so the nodes fell by 0.3 V. The signal units then ran near cut-off while the
  reference units on the ladder taps did not, and all comparators decided on their references:
  comparators 1 to 7 always fired and 9 to 15 never did.

Fix
  Three changes together. The input sides of the coarse capacitors are tied to T2 after the
  switches open, so each capacitor holds the comparator-side common mode against a low
  impedance. The coarse capacitors are 1 pF. The comparator's first stage switches its drains
  instead of its tail: the input units keep their sources at VSS and their channels formed
  through the reset, so only the move from triode to saturation is left at PHC, and a
  clock-driven dummy of a third of the signal area cancels most of that. PHC now rises after the
  tie has settled. In a ramp at 20 mV resolution at tt, the 15 comparators then flipped within
  30 mV of their ideal thresholds. That ramp did not check the sign of each decision, which
  turned out to be wrong (see the note on the comparator's sign).

Cost
  The tie makes the comparator-side common mode follow T2 - alpha (Vcm - T2) instead of T2
  exactly, up to 20 mV at the edges of the input common-mode range. The coarse bench measures
  what that does at 0.675 and 0.725 V.
