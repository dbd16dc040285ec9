Bootstrap gate PMOS never turned off
====================================

Seen in the first transient of bootswitch with its real loads at tt.

Cause
  The PMOS that joins the boosted plate to the switch gates had its gate pulled to VDD for the
  hold phase. Its source sits at VIN + VDD, so it stayed on, and the pull-down had to discharge
  the boost capacitor through it. The switches opened 0.4 ns after PHS fell, long after the
  coarse comparator side was released.

Fix
  Its gate is now lifted to the boosted plate by a PMOS driven from the switch gate, and pulled
  low in track through a cascoded NMOS. The gate pull-down is 10 um. The switches open about
  0.15 ns after PHS falls.

A second fault followed from the first fix: the new lift PMOS fought the pull-down at the start
of track and held the gates low for 4.5 ns. The pull-down was made four times stronger than the
lift PMOS.
