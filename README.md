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
names the bench that made it. All come from the CI runs of commits f4eed4b and 7179efa that
`doc/runs.rst` records (the same figures in both; the coarse rows from the second), except the
held-input wake rows, which come from `make wake-sweep` and a `signoff sim` of the wake deck. The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 85 C).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Sine near Nyquist, code error (sine) | 1 LSB | 1 | no figure (post fails, see below) | 1 |
| Slow ramp, code error of the 64 conversions on the ramp (ramp) | 1 LSB | 1 | 1 | 1 |
| Cold start to first valid code (ramp) | 96 clocks | 86 | 86 | 86 |
| Analog power, 80 MS/s (sine) | 1.2 mW | 1.165 | | |
| Wake to first valid code after a 1 ms sleep, input alternating at 62.1 / 1.9 LSB (wake) | 8 clocks | 6 | 6 | 6 |
| The same, input held at 62.1 LSB, 100 us sleep (make wake-sweep) | 8 clocks (project) | 6 | 6 | 6 |
| The same, input held at 62.1 LSB, 1 ms sleep (make wake-sweep at ff; signoff sim at tt, ss) | 8 clocks (project) | 6 | 6 | 6 |
| Analog sleep current, 1 ms sleep (wake) | 10 uA | | | 1.934 |
| Trim residual / offset before trim, 16 samples (trim) | 4 mV / printed | 2.25 / 9.75 worst | | |
| Least phase margin (loop) | 45 deg | 54.04 | 56.97 | 53.54 |
| Reference settling with refload (startup) | 1000 ns | 562 | 876 | 432 |
| Settling after a 50 ns / 300 ns EN drop (startup) | 1000 ns (project) | 505 / 414 | 489 / 697 | 412 / 306 |
| VREFC / VREFL step at HOLD release (hold) | 4.5 mV (project) | 0.34 / 0.35 | 0.48 / 0.49 | 0.18 / 0.19 |
| VREFC error after a 100 us wake, clocks 3 to 40 (refwake) | printed | 3.83 | 2.60 | 8.22 (13.7 after 1 ms) |
| Wrong VALID codes after wake / from cold start | 0 (project) | 0 / 0 | 0 / 0 | 0 / 0 |
| Fine decision to CLK rise (sine) | 0.5 ns (project) | 1.049 | -0.434 in the void ss post | 1.706 |
| CDAC settled before PHF (sine) | 0.1 ns (project) | 0.445 | 0.111 in the void ss post | 0.758 |
| Coarse sampling skew (sine) | 30 ps (project) | 44.3 | 55.7 in the void ss post | 31.4 |
| Differential input under CAL (sine) | 100 uV (project) | 734 | 15,583 in the void ss post | 29.4 |
| VREFC dip after PHD, code 0 / 15 (sine) | 2.5 mV (project) | 7.73 / 7.79 | 6.14 / 6.18 in the void ss post | 8.96 / 9.00 |
| Coarse threshold error at 0.675 / 0.725 V common mode (coarse, 20 mV grid) | 25 mV (project) | 10.1 / 10.1 | 20.1 / 10.1 | 20.1 / 20.1 |
| SNDR from the model, model agreement, logic, flow | | not built | | |

At ss the sine deck's post script exits with an error, because the plates move 6.4 mV in the
middle of a hold there and the sampling-delay read asks for 3.125 mV, so signoff takes none of
that run's figures; the ss figures marked above are read from its post log and stand for
nothing. The coarse errors are read on a 20 mV ramp grid, on which every odd comparator's
ideal threshold falls on a sample, so they carry +/-10 mV of grid error (`signoff/pending` row
coarse_bench_grid). No wrong VALID code follows any of the wakes above, and the codes read
from three of their records after the wake (tt and ss alternating, ff held for 1 ms) are within
one code of ideal. No sleep longer than 1 ms has been simulated.

The whole-converter decks integrate with gear at reltol 1e-3 (`benches/integration.inc`) and
hold their step near 250 ps while the converter is clocked with a step governor
(`benches/stepgov.inc`): a 350 MHz quadrature pair on nodes of its own, whose truncation error
sets the step without breakpoints. The convergence run (`make converge`, recorded in
`doc/runs.rst`) compares settings at reltol 1e-3 with gear and trap at reltol 1e-4 on a cut of
the ramp deck. At tt, on the design as it stands and with the governor, no VALID code of the
cut differs from trap at reltol 1e-4 (4 of 118 codes differ, all before VALID rises). At ss
the codes do not agree: on the design of that run 7 of the cut's 119 codes
were one off, because the fine outputs settle within a few hundred ps of CLK rise at ss and
PHF's edge moves with the integration error. The ss code figures above therefore do not stand
(`signoff/pending` row ss_convergence). Trap at reltol 1e-3 stopped the sine deck at tt, the
ramp deck at ss and the wake deck at ff with 'Timestep too small' once refgen held its state
through sleep (`doc/failures/sine-stall-trap-ringing.rst`), so the decks moved to gear; with a
hard 1 ns ceiling instead of the governor, gear stopped the ramp deck at ff.

Rows that are not met are listed, with their figures, in `signoff/pending`, which CI prints.

## Set-up on a fresh machine

Two commands do everything. The first builds the netlists and the controller, runs the whole
converter on a full-scale sine near Nyquist at the typical corner and prints its codes:

    make convert

The second runs the unit tests and then `signoff run` on each configuration in `signoff/`:

    make test

The sign-off run needs about 19,000 to 23,000 CPU seconds. `.ci/run` of commit 8ab07ae took
49.8 minutes on 8 cores, but that of commit 7179efa, with the same cells, took 65.4 minutes,
over the 60 minutes that CI must keep to (`signoff/pending` row deck_cpu_time), because signoff starts
the 100 MS/s ramp only after the first eight whole-converter runs: each whole-converter deck simulates about 3,300
transistors for over a hundred clock periods, the wake deck in 21 to 29 CPU minutes, the sine
deck in 21 to 29 and the ramp deck in 30 to 39 (24 to 33 at 100 MS/s). `make wake-sweep` runs the
wake with the input held near the top of the range (four runs of 20 to 31 CPU minutes), and
`make converge` the convergence comparison; both run outside CI, the latter one core for 30 to
90 minutes a setting. `make phases` converts 14 clocks with the analog core alone at tt, ss
and ff and prints the strobe margins (about 6 CPU minutes a corner), and `make crossed` runs
the block benches and the phases deck at the crossed corners of `doc/crossed-corners.rst`.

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
