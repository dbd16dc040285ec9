Wake deck stalls under trap
===========================

Seen in the full run with trap integration: the wake deck stopped with 'Timestep too small' at
ff at 4 ns, during the supply ramp, and at ss at 1.19 us, near the sleep entry. The sine and
ramp decks ran to their ends at every corner with the same options.

Cause
  The wake deck alone sets a 50 ns ceiling on the time step, so that the 100 us sleep is taken
  in long steps. Trap with a 100 ps first step and that ceiling took steps at power-up that it
  could not recover from at ff. Hand runs of the ff deck to 80 ns passed with a 10 ps first
  step, with a 2 ns ceiling and with gear; a 10 ps first step also passed at tt and ss.

Fix
  The deck starts with 10 ps steps. That carries ff through the supply ramp, but the ss run
  with it still stopped, at 101.36 us, just after the wake (``signoff sim signoff/estero.toml
  wake`` on the commit that made the change). Still open: the gear runs of the earlier full run
  passed at every corner with the same ceiling, so the next attempt is gear for this deck alone,
  at about a third more CPU time.
