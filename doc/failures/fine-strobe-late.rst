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
