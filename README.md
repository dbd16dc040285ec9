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
names the bench of `signoff/estero.toml` that made it, and all come from the CI run that
`doc/runs.rst` records. The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V,
85 C).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Sine near Nyquist, code error (sine) | 1 LSB | 1 | no figure (post fails, see below) | 1 |
| Slow ramp, code error of the 64 conversions on the ramp (ramp) | 1 LSB | 1 | 2 | 1 |
| Cold start to first valid code (ramp) | 96 clocks | 86 | 128 | 86 |
| Analog power, 80 MS/s (sine) | 1.2 mW | 1.175 | | |
| Wake to first valid code (wake) | 8 clocks | 6 | 6 | 6 |
| Analog sleep current (wake) | 10 uA | | | 1.757 |
| Trim residual / offset before trim, 16 samples (trim) | 4 mV / printed | 2.25 / 9.75 worst | | |
| Least phase margin (loop) | 45 deg | 53.69 | 56.37 | 53.34 |
| Reference settling with refload (startup) | 1000 ns | 1330 | 1827 | 1104 |
| Settling after a 50 ns / 300 ns EN drop (startup) | 1000 ns (project) | 1214 / 1301 | 1283 / 1668 | 976 / 1035 |
| VREFC / VREFL step at HOLD release (hold) | 4.5 mV (project) | 0.37 / 0.35 | 0.47 / 0.49 | 0.70 / 0.18 |
| Wrong VALID codes after wake / from cold start | 0 (project) | 0 / 0 | 0 / 1 | 0 / 0 |
| Fine decision to CLK rise (sine) | 0.5 ns (project) | 1.005 | -0.326 in the void ss post | 1.609 |
| CDAC settled before PHF (sine) | 0.1 ns (project) | 0.324 | 0.053 in the void ss post | 0.644 |
| Coarse sampling skew (sine) | 30 ps (project) | 39.6 | 52.1 in the void ss post | 27.5 |
| Differential input under CAL (sine) | 100 uV (project) | 711 | 16,578 in the void ss post | 32.9 |
| VREFC dip after PHD, code 0 / 15 (sine) | 2.5 mV (project) | 7.69 / 7.73 | 5.58 / 5.52 in the void ss post | 8.58 / 8.58 |
| Coarse threshold error at 0.675 V (coarse) | 25 mV (project) | 10.1 | no figure (deck stops) | 20.1 |
| SNDR from the model, model agreement, logic, flow | | not built | | |

At ss the sine deck's post script exits with an error, because the plates move 6.7 mV in the
middle of a hold there and the sampling-delay read asks for 3.125 mV, so signoff takes none of
that run's figures; the ss figures marked above are read from its post log and stand for
nothing.

The whole-converter decks integrate with trap at reltol 1e-3. The convergence run
(`make converge`, recorded in `doc/runs.rst`) compares that setting with gear and trap at
reltol 1e-4 on a cut of the ramp deck. At tt the codes agree. At ss they do not: 7 of the
cut's 119 codes are one off, because the fine outputs settle within a few hundred ps of CLK
rise at ss and PHF's edge moves with the integration error. The ss code figures above therefore
do not stand (`signoff/pending` row ss_convergence). Trap at reltol 3e-4 gave the converged
codes on the ss cut, but it stopped the ramp deck at tt with 'Timestep too small', as trap at
1e-3 stops the sine deck at tt with a 10-cycle input
(`doc/failures/sine-stall-trap-ringing.rst`). The sine deck stalls while the fine latches
regenerate on a PHF edge; the nodes of the ramp deck's stall were not saved.

The code rows judge what they name. The ramp row takes the 64 conversions sampled on the ramp
itself, and the sine row judges the codes at the sampling delay read from the plates' held
values, within 15 ps (`doc/failures/code-rows-measurement.rst`). The timing margins, the
calibration input, the coarse sampling skew and the VREFC dips come from the sine deck's own
saved nodes, with the real controller, plates and loads. They read worse than the block benches
that they replace, which had stand-in loads or skipped the first strobe under CAL.

Rows that are not met are listed, with their figures, in `signoff/pending`, which CI prints.

## Set-up on a fresh machine

Two commands do everything. The first builds the netlists and the controller, runs the whole
converter on a full-scale sine near Nyquist at the typical corner and prints its codes:

    make convert

The second runs the unit tests and then `signoff run` on each configuration in `signoff/`:

    make test

The sign-off run takes 71 minutes (26,000 CPU seconds) on 8 cores, because each whole-converter deck simulates about
3,300 transistors for over a hundred clock periods (half an hour to an hour of CPU time for the
sine, ramp and wake decks). `make converge` runs the convergence comparison outside CI; it
takes one core for 30 to 90 minutes a setting.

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
