Coarse input tie too weak at ss
===============================

Seen in the full run at ss (1.08 V, -40 C): the skew bench gave coarse_skew_ps 160.08 and alpha
0.4872 against 8.56 and 0.7838 at tt, and the coarse bench gave err_max_cm675_mv 140.12 and
err_max_cm725_mv 160.12. A rerun of the skew bench at ss with the same cell gave the same
figures (8 min 43 s of CPU).

Cause
  After the switches open, the input sides of CCP and CCN are tied to T2, and the comparator
  side moves by alpha times the held input. The tie was a transmission gate with its NMOS gate
  at VDD and its source at T2 (0.69 V), so at ss the NMOS had 0.39 V of gate drive, below its
  threshold, and the PMOS half only 0.69 V. The input sides were about 60 % settled when PHC
  rose, so the coarse sample was both short (alpha 0.49) and late.

Fix
  The tie is now two 8 um NMOS switches (MTP, MTN) on one bootstrapped gate TG referenced to
  T2, and the PMOS halves are gone. CBT (0.5 pF) is charged to VDD during track. When SH rises,
  MPK pulls the gate of MBS onto the bottom plate, MBS joins the top plate to TG, and MBB and
  MBK lift the bottom plate onto T2, so TG sits at T2 plus 0.85 to 0.88 VDD at every corner.
  MPD then holds the MBS gate at the bottom plate, so MBS sees VDD and no more. When tracking
  starts, MPU lifts the MBS gate to VDD, MGC and MGD pull TG down, and MBC empties the bottom
  plate once D2 has risen. One booster drives both switches, so their charge injection is
  the same. The port list is unchanged.

  In transients of the skew deck (five conversions, internal nodes saved) the input sides
  settle to T2 about 0.8 ns after PHS falls at ss, 0.5 ns at tt and 0.4 ns at ff, with PHC at
  1.15, 0.85 and 0.65 ns. The switches see at most 0.96, 1.05 and 1.13 V between gate and
  either terminal. Booster devices exceed VDD by up to 0.07 V for a few tens of picoseconds
  while the bottom plate moves.

Hazards met on the way
  - Without MPU the MBS gate followed the bottom plate below VSS at the start of track. MBS
    stayed on, and the TG pull-down fought MBT through it for several nanoseconds. In the coarse
    deck at ss that state ended in 'timestep too small' at 1.668 us.
  - Without MBK the bottom plate followed the top plate down to -0.25 V while TG first charged,
    and MPK and MPU saw 1.23 V at ss.
  - With MBC on SHB instead of D2, the transient operating point of the timing deck failed at
    ss. On D2 it passes at tt, ss and ff (the operating point alone, run by hand).

Results
  Skew and coarse benches with ``signoff sim``, before and after the change. After: the skew
  bench in a helper's clone with the tie alone, the coarse bench at tt there and at ss on commit
  4693724; the coarse bench at ff was not run with the tie alone.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Before (tt, ss, ff)
       - After (tt, ss, ff)
     * - coarse_skew_ps
       - 8.56, 160.08, 7.41
       - 4.0, 8.8, 4.5
     * - alpha (skew bench)
       - 0.7838, 0.4872, 0.7741
       - 0.798, 0.815, 0.777
     * - err_max_cm675_mv
       - 20.13, 140.12, 10.07
       - 20.13, no figure (ten comparators without a single threshold), not run
     * - err_max_cm725_mv
       - 10.13, 160.12, 10.07
       - not recorded, no figure (seven comparators without a single threshold), not run

  In the run of the merged repairs, which carried this cell, the coarse bench gave 20.13 mV at
  both common modes at tt, 10.07 mV at ff and no figure at ss, and the skew bench 4.38, 8.98 and
  5.41 ps.

  The held coarse sample now matches the plates at every corner. Alpha at tt rose 1.8 % with
  the settled tie, so a ladder that follows alpha would take a step of 76.9 mV instead of
  75.5 mV. The coarse bench at tt meets its goal without that change.

Next fault at ss
  With the tie settled, alpha at ss is 0.82 in the coarse bench, and the comparator side swings
  by up to 165 mV about T2 (0.70 V). The coarse bench at ss then ran to its end, but its post
  script found no threshold for ten comparators at 0.675 V and seven at 0.725 V common mode:
  comparators 1 to 5 read 1 at the most negative inputs, and comparators 12 to 15 read 0 at the
  most positive ones. This note first put that down to too little overdrive in the comparators'
  first stage. Saved nodes of one comparator showed another cause: its first stage emptied
  before its second stage was on, so at ss its decisions did not follow the input. The note on
  the coarse comparator race has the waveforms and the repair (0.5 um by 0.5 um units).

Cost
  T2 now supplies the charge of the booster's bottom plate as well as the common-mode charge of
  the input sides. At the start of hold the T2 tap dips by about 120 mV (48 mV before) and is
  back within 30 mV of its settled value when PHC rises at ss.

In the design
  The merged repairs stopped the whole-converter decks at tt (see the run records), and the tie
  was first kept out of the design for that reason. With the tie alone the sine deck met its row
  at tt (code_error_max 1, analog_mw 1.1729). The tie is now in the design together with the
  comparator repair, and the other two repairs of that merge stay on their branches; the run
  records give the whole-converter figures of this state.
