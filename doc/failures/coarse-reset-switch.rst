Coarse comparator side did not return to T2
===========================================

Seen in the coarse path at tt: the comparator-side nodes sat 60 to 100 mV under T2 at the end of
the track phase.

Cause
  The reset switch was a single NMOS with its source at T2 (0.70 V), so its overdrive fell to
  about 0.15 V as the node approached T2. After each conversion's kickback it could not restore
  the node within the track phase.

Fix
  Each reset is a transmission gate (2 um NMOS, 4 um PMOS) with a local PHS complement.
