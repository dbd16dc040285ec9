# estero-subrange

estero-subrange is a 6-bit, 80 MS/s subranging ADC IP for IHP SG13G2. It is meant for the
baseband of a duty-cycled ultra-wideband receiver, which sleeps between packets and needs valid
codes a few clocks after it wakes. The input is sampled by bootstrapped switches onto two
capacitive DACs and, at the same instant, onto a small coarse capacitor pair. A 4-bit flash takes
its 15 thresholds from a five-tap ladder by gate-weighted interpolation, the CDACs subtract the
coarse interval, and seven fine comparators interpolate between the two CDAC outputs by gate
weighting, so the fine stage needs no reference. All comparators are double-tail latches. A
SystemVerilog controller trims the fine comparators at cold start, corrects the redundancy and
sequences sleep and wake.

```
VINP/VINN -> bootswitch x2 -> CDAC_a top plates (P,N) ------------------+
                           -> CDAC_b top plates (P,N) ---------------+  |
                           -> coarse_front -> comp_coarse x15 <- ladder T0..T4
                                                   |                 |  |
                                      coarse_latch x15 -> CDAC unit drivers
                                                   |                 |  |
                         comp_fine x7 ((8-i):i gate weights, 4-bit trim) <-+
                                                   |
                                     estero_ctrl -> DOUT[5:0], VALID
refgen -> VREFC (CDAC), VREFL (ladder)     clkgen: PHS, PHC, PHD, PHF
```

## Results

Every figure below is from a transistor-level schematic simulation in ngspice with the kit's
models (no layout has been extracted yet, and the model-based rows are not built yet). Each
names the bench of `signoff/estero.toml` that made it. `doc/runs.rst` records the runs: the CI
run of the coarse tie and comparator repair, which ran every bench at every corner, and the
hand runs of the same state before it. The corners are tt (1.2 V, 27 C), ss
(1.08 V, -40 C) and ff (1.32 V, 85 C).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Sine near Nyquist, code error (sine) | 1 LSB | 1 | no figure (delay fit) | 1 | open at ss |
| Slow ramp, code error (ramp) | 1 LSB | 1 | 2 | 1 | missed at ss |
| Cold start to first valid code (ramp) | 96 clocks | 86 | 128 | 86 | missed at ss |
| Analog power, 80 MS/s (sine) | 1.2 mW | 1.175 | | | met |
| Wake to first valid code (wake) | 8 clocks | 6 | 6 | 6 | met |
| Analog sleep current (wake) | 10 uA | 0.062 | | 1.757 | met at ff |
| Trim residual, 16 samples (trim) | 4 mV | 2.5 worst | | | met on the schematic |
| Offset before trim, 16 samples (trim) | printed | 10.0 worst | | | |
| Least phase margin (loop) | 45 deg | 53.69 | 56.37 | 53.34 | met |
| Reference settling with refload (startup) | 1000 ns | 1330 | 1827 | 1103 | missed |
| Track gain of the plates against the source (sine) | printed | 0.9943 | 0.9704 | 0.9965 | |
| Coarse sampling skew (skew) | 30 ps (project bound) | 3.7 | 8.0 | 4.1 | met |
| VREFC dip after PHD at code 0 / code 15 (cdac) | 2.5 mV (project bound) | 2.33 / 1.35 | 1.46 / 0.33 | 2.86 / 2.09 | missed at code 0, ff |
| SNDR from the model, model agreement, logic, flow | | not built | | | open |

The whole converter meets its code rows at tt and ff. At ss the slow ramp has one code 2 LSB
off (34 for 32 at +11.5 mV) and 21 of its 63 judged codes one code off (15 low, mostly in the
lower third, and 6 high). The cause is not traced; the fine decision ends only 0.02 ns before
CLK rises at ss (W5 in `doc/design_review.rst`), and the plates track the source with a gain
of 0.970 there. The 2 LSB code also counts as a wrong valid code, which moves the cold start to
128 clocks, where the first valid code comes after 84. The
sine deck at ss gives no code error, because the codes fit best at a delay outside the window
of its delay fit (`signoff/pending` row delay_fit_centre).

The coarse path now works at ss. Its input tie is bootstrapped, and the coarse comparator's
first-stage units are 0.5 um by 0.5 um instead of 1 um by 0.25 um: with the wider units the
first stage emptied before the second stage was on at ss, so the comparators' decisions did not
follow the input there (`doc/failures/coarse-comparator-race.rst`). The sleep repair of VREFC and
the park of the VREFC buffer at its loaded level are each on their own branch with their note in
`doc/failures/`, because the merge of all repairs stopped the whole-converter decks at tt. The
reference settling row carries refload on VREFC, as the converter does through the cold start,
and misses at every corner. The block benches were also run at crossed corners outside CI
(`doc/crossed-corners.rst`, `make crossed`), on earlier cells.

Rows that are not met are listed, with their figures, in `signoff/pending`, which CI prints.

## Set-up on a fresh machine

Two commands do everything. The first builds the netlists and the controller, runs the whole
converter on a full-scale sine near Nyquist at the typical corner and prints its codes:

    make convert

The second runs the unit tests and then `signoff run` on each configuration in `signoff/`:

    make test

The sign-off run takes well over an hour on 8 cores, because each whole-converter deck
simulates about 3,300 transistors for over a hundred clock periods (half an hour to an hour of
CPU time for the sine, ramp and wake decks).

The project needs these tools on the path: ngspice 45 with XSPICE, xschem, Yosys (which
turns the controller RTL into the XSPICE gates that the decks simulate), Icarus Verilog (the
controller's testbench), tclsh 8.6, GNU make, and `signoff`, the sign-off command of this
machine. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.
`.ci/run` installs the Debian packages it calls and runs `make test`.

## Using the converter

See `doc/datasheet.rst` for the ports, timing and the rules for sleep and wake. In short, VALID
rises 86 clocks after `RST_N` rises and 6 clocks after a wake. SLEEP is sampled on rising CLK edges, and CLK must run for two rising edges after
SLEEP is seen before it may stop.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one xschem schematic each |
| `spice/` | The levels above them: `adc_core` and `estero_adc` |
| `rtl/` | The controller, `estero_ctrl.sv` |
| `benches/` | ngspice decks and the trim command bench |
| `scripts/` | Post-processing of bench records; `scripts/measure/` holds the measurement procedures |
| `tests/` | Unit tests of the measurement code and the controller's self-checking bench |
| `signoff/` | The configuration, the locked limits and the list of open items |
| `doc/` | Datasheet, design review table, design failure notes and run records |
