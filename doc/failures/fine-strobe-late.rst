Fine strobe too late for CLK rise
=================================

Seen in the whole converter at tt and in the timing bench: PHF rises 4.33 ns after CLK falls at
tt and 5.19 ns at ss. At 100 MS/s the last fine output settles 0.07 ns before CLK rises at tt,
and at ss PHF itself comes after the rise.

Cause
  Every window of the strobe chain is spent on a real wait, and the timing bench gives each of
  them at tt and ss:

  - PHC waits for coarse_front's input tie. At tt the tie closes 0.35 ns after CLK falls and
    SP-SN then settles with a time constant of about 0.12 ns, 7 mV short of its final value
    when PHC rises at 1.05 ns. At ss SP-SN is still moving 2 ns after the fall.
  - The slowest coarse decision ends 0.6 ns after PHC at tt and 1.2 ns at ss; PHD comes 1.2 and
    1.4 ns after PHC.
  - The CDAC plates take 1.6 ns at tt and 2.2 ns at ss after PHD to settle to 0.1 LSB; PHF comes
    2.1 and 2.4 ns after PHD.
  - The slowest fine output settles 0.8 ns after PHF.

  The chain after PHD therefore already matches the CDAC's settling at ss, with 0.16 ns to spare.

Fix
  None in clkgen. A first change drove E from 6 um series PMOS and took PHC two gates after E,
  which brought PHF 0.7 ns forward at ss, but PHC then rose 0.46 ns after the fall at tt, before
  the tie had moved SP-SN, and a full-scale input read code 33 for 63. clkgen was put back as it
  was. Meeting the 0.5 ns rule at 100 MS/s needs the budget's own numbers from the other cells:
  the input tie settled by 0.4 ns, coarse decisions within 1.0 ns and CDAC settling within
  1.5 ns, all at ss.

Taps tried with the repaired coarse path (2026-12-21)
  With the bootstrapped tie and the repaired coarse comparator, the timing deck at ss gives PHC
  1.432, PHD 2.840 and PHF 5.198 ns, the slowest coarse decision at 2.326 ns, the CDAC settled at
  5.057 ns and the last fine output at 6.223 ns: fine margin 0.02 ns. PHD and PHF were moved to
  earlier taps of the same chain in hand copies of that deck (the timing post script run on each
  record; a tap must keep the chain's parity, and PHC on D5 instead of D6 made a pulse, not a
  strobe). None of these is in the design.

  .. list-table:: Timing deck at ss, hand copies (schematic); margins in ns
     :header-rows: 1

     * - Taps (PHC, PHD, PHF), stages 19 and 20
       - PHF ns
       - coarse_margin
       - cdac_margin
       - fine_margin
     * - 6, 12, 24 (the design)
       - 5.198
       - 0.508
       - 0.141
       - 0.020
     * - 6, 10, 22
       - 4.974
       - 0.147
       - 0.198
       - 0.238
     * - 6, 10, 20
       - 4.622
       - 0.146
       - 0.076
       - 0.622
     * - 6, 10, 20, L 0.55 um
       - 4.704
       - 0.146
       - 0.098
       - 0.523
     * - 6, 10, 20, L 0.57 um
       - 4.739
       - 0.146
       - 0.102
       - 0.485
     * - 6, 10, 20, L 0.6 um
       - 4.790
       - 0.146
       - 0.124
       - 0.425

  The fine decision takes 1.00 to 1.02 ns after PHF in every copy. The time at which the timing
  deck reads the CDAC as settled moves with PHF: from L 0.55 to 0.57 um PHF came 35 ps later but
  the cdac margin grew by only 4 ps, which suggests that at ss the plates still creep near the
  0.1 LSB line when PHF rises. No copy met both the 0.1 ns cdac bound and the 0.5 ns fine bound
  at ss; the nearest were L 0.55 um (0.098 and 0.523 ns) and L 0.57 um (0.102 and 0.485 ns). The
  taps 6, 10, 20 with L 0.57 um gave fine margins of 1.603 and 2.188 ns and cdac margins of
  0.352 and 0.568 ns at tt and ff. The CDAC's settling tail at ss, or the fine decision, must
  get shorter before clkgen's taps can meet both bounds; the whole-converter decks have not run
  with any of these taps.
