Code rows that judged the wrong conversions
===========================================

Two whole-converter measurements could pass while the converter was wrong.

The ramp
  The post script took the first 64 conversions flagged VALID. VALID rises 84 to 86 clocks
  after reset, and the ramp starts at clock 92, so 6 to 11 of the judged codes were the held
  bottom input and the top 6 to 11 codes of the ramp were never judged.

  Fix: the script finds the ramp in the record's input (the held level before it, the straight
  part, the held level after it) and judges only the conversions sampled on the straight part,
  each of which must carry VALID. It prints ``ramp_conversions`` and ``codes_seen`` (an ideal
  converter shows 63 codes on this ramp, which climbs 1.0125 LSB a sample) and gives no
  ``code_error_max`` when fewer than 64 conversions were judged. ``tests/test_ramp.tcl`` holds a
  record whose VALID rises before the ramp.

The sine
  The code delay was the one within 150 ps of the plates' track delay, less the switch phase's
  lag, that gave the smallest worst error. Near a zero crossing the input moves 93 mV/ns, so a
  free delay absorbs up to 1.1 LSB; the chosen delay sat 105 ps (tt) and 160 ps (ss) from the
  plates' own.

  Fix: the delay is read from the simulation. For each plate, the held value is read after PHS
  falls and before the plate moves at PHD, and the instant at which the source, times the
  plate's fitted track gain, had that value gives the sample's delay from its CLK fall. Only
  samples where the source moves at least half as fast as its fastest are used, and the delay
  is their mean over both plates. The codes are judged within 15 ps of it (0.11 LSB at the
  zero crossing). The first tt record read 154.0 ps (20 samples, spread 48.6 ps) and one
  code off, where the old search had settled at 129.1 ps. ``tests/test_delay.tcl`` and
  ``tests/test_converter_post.tcl`` hold a pair of codes one off near a crossing, which the old
  search read as 0, and a 3 % gain error.
