Wake record read past its end
=============================

Seen in the post script tests on a synthetic wake record, with the clock stopped for 100 us. No
simulation was run. The reader found 18 conversions, all before the sleep, and wake_clocks failed
with no output events.

Cause
  Each code was read a quarter of the capture-to-update interval after its update edge. For the
  sample taken just before the clock stops, the capture edge lies before the pause and the update
  edge after it, so the read fell 25 us after the wake, past the end of the record. The reader
  stopped at that conversion and never reached those after the wake.

Fix
  The read now follows the update edge by a quarter of the median clock period. A test in the
  record tests places a 1 us pause between a capture and its update.
