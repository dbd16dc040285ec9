Controller co-simulation traps
==============================

Each was met while the controller was put into ngspice through d_cosim with Icarus.

- An adc_bridge whose input and output vectors differed in length crashed ngspice. Every bridge
  vector is counted.
- A wrong port count on d_cosim only warns ("mismatched XSPICE/co-simulator input counts") and
  runs on with wrong results. Run logs are searched for that warning.
- A reset variable set to 0 at its declaration gave no falling edge, so the asynchronous reset
  never fired. The bench drives RST_N from X to 0; decks hold RST_N low from time zero.
- The kit buffer's port order is X A VDD VSS, output first.
- The compiled controller is read from build/rtl, so `make rtl` must run before any bench.
