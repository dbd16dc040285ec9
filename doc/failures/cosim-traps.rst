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

Since then the decks no longer use d_cosim. Yosys turns the unchanged RTL into XSPICE gates and
d_dff flip-flops (``scripts/ctrl_logic.tcl``), which roll back with a rejected timepoint, so no
run is voided by 'time reversal'. The note on trtol still applies, because the gates are XSPICE
devices too.
