CDAC units switch on the previous code
=====================================

Seen in the saved plates of the phases deck (``make phases``, commit 9190d9c cells) at ss: PHD
rises 2.87 to 2.88 ns after CLK falls, the slowest plate settles to 0.1 LSB 2.30 ns later, PHF
comes at 5.29 to 5.31 ns, and the last fine output changes 1.17 ns after PHF, 0.22 ns after CLK
rises. In a hand copy of the deck without its CAL pulse, the differential plate of CDAC_a
first moved 25 mV further from its final value in one conversion before it turned, and a
hand copy of the cells with unit drivers three times as wide swung 270 mV the wrong way and
settled no sooner.

Cause
  The unit enable (GB and G in cdac) is one NAND behind PHD, while the coarse latch that feeds
  each unit's data input takes three gates, the last of which drives 8 unit inputs through a
  NAND with a 0.3 um pull-up. Between the two, every unit switches on the code of the previous
  conversion, which the latch still holds, and then on the new one. With a slow ramp the code
  hardly changes between conversions, so the ramp deck does not show it. Near Nyquist the
  plates first travel towards the old code, and at ss about 0.5 ns passes before the real
  settling begins.

Repair tried, not in the design
  One attempt at the fine margin at ss (design review C8), on the cells of commit 9190d9c:

  - cdac: the enable NAND took PHD through two inverters, so the units were released after the
    latches had switched, and the unit drivers, the enable NAND and its inverter were twice
    as wide.
  - coarse_latch: the gated NANDs were twice and the set-reset NANDs three times as wide, and
    the output inverters twice.
  - clkgen: stage 12 and stages 21 and 22 of the chain took 0.3 um instead of 0.5 um length,
    and stages 23 and 24 were removed.

  ``signoff sim -j 3 signoff/estero.toml sine`` and the ramp at ss and 100 MS/s ran on hand
  copies of those cells, 14 runs sharing the 8 cores:

  .. list-table:: Sine deck, attempt (schematic); tt / ss / ff
     :header-rows: 1

     * - Figure
       - Attempt
       - Design (CI run of 7179efa)
     * - fine_margin_ns (at least 0.5)
       - 1.847 / 0.652 / 2.374
       - 1.049 / -0.434 / 1.706
     * - cdac_margin_ns (at least 0.1)
       - 0.471 / 0.209 / 0.649
       - 0.445 / 0.111 / 0.758
     * - coarse_margin_ns (at least 0.1)
       - 0.498 / 0.161 / 0.518
       - 0.719 / 0.617 / 0.745
     * - coarse_skew_ps, by size (at most 30)
       - 23.4 / 26.9 / 15.8
       - 44.3 / 55.7 / 31.4
     * - analog_mw (at most 1.2 at tt)
       - 1.329 / 1.119 / 1.620
       - 1.165 / 0.989 / 1.414
     * - code_error_max
       - 1 / no figure / 1
       - 1 / no figure / 1

  The ss figures come from the post log of a run that signoff voids, for the reason that voids
  the design's ss sine run too (the plates move 6.41 mV in the first hold after CAL). At ss and
  100 MS/s the ramp deck now saw PHF rise, 4.42 ns after the sampling edge, but the fine
  decisions ended 1.50 ns after it (fine_margin_ns -0.940), and code_error_max was 3 over 61
  codes seen. The wake deck at tt stopped at 0.998 us with 'Timestep too small'; at ss and ff it
  woke in 6 clocks with no wrong code. The ramp deck at the locked rate was stopped before it
  finished.

  The attempt was not kept: the wider drivers, enables and latches raise the analog power at tt
  from 1.165 to 1.329 mW, over the 1.2 mW limit, and the wake deck stalled at tt. A repair that
  delays the enable and speeds up the latch without widening the unit drivers has not been
  run.
