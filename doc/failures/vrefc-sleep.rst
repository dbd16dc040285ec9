VREFC drained in sleep
======================

Seen in the vrefc_sleep bench, which holds refgen, its four refcap, refload and the eight cdac
instances at their sleep levels for 100 us after VREFC starts at 0.9 V. Before the fix the net
current out of VREFC was 42 nA at ff (85 C, 1.32 V), and VREFC fell 25 mV over the 100 us.
The limit is 10 nA.

Cause
  The units that step down at PHD (HI9 to HI15, DN and the half unit) hold their bottom plates
  at VREFC in track and in sleep, with an off NMOS stack across VREFC. At ff the complement
  instances give half of the 56 HI stacks a high decision whatever the code, so the cdac cells
  drew 64 nA from VREFC in all.

  refgen pushed 22 nA the other way. Its buffer header sat at a gate-source voltage of zero
  with the pass device on behind it, because the buffer gate is held near its running level
  through sleep, so the header's leakage flowed from VDD straight into VREFC. The bleed switch
  (MN27C) leaked from VREFC to VSS.

Fix
  The cdac cell has a new input, EN. Its step-down units take their pull-up supply from a
  header PMOS whose gate goes to VDD in sleep, and a minimum NMOS on each of their bottom plates
  pulls it low in sleep. Every driver output is then low, and the header sits in super cut-off
  with its gate 0.42 V above VREFC at ff. The header only carries the track-phase restore of
  those units, so the step at PHD is as fast as before.

  refgen's buffer header is two PMOS in series, each twice the old width, and their middle node
  is grounded in sleep, so the lower one is in super cut-off. The bleed switch is two NMOS in
  series, and their middle node is lifted to VDD in sleep.

Result
  The net current out of VREFC in sleep, from the bench's probes on every block, and the change
  of VREFC over the 100 us. A negative current flows into VREFC.

  ====== ====================== ======================
  Corner Before                 After
  ====== ====================== ======================
  tt     1.53 nA, -0.86 mV      0.31 nA, -0.18 mV
  ss     0.32 nA, -0.17 mV      0.11 nA, -0.07 mV
  ff     42.5 nA, -24.6 mV      -2.06 nA, +1.19 mV
  ====== ====================== ======================

  At ff refgen now pushes 2.11 nA into VREFC, the cdac cells together push 0.07 nA into it and
  refload draws 0.12 nA. Most of refgen's share comes from the fast-charge PMOS (MP33,
  8/0.3 um), which sits between VDD and VREFC with its gate at VDD in sleep. A copy of the ff
  deck without MP33 gave 0.79 nA out of VREFC in all, 0.76 nA of it into refgen.

  At ss and -40 C the bench needs dynamic gmin stepping (``gminsteps=1``) for its operating
  point. With the project's 50-step gmin ladder, gmin and source stepping both fail with every
  block disabled, and the transient fallback starts VREFC near 0 V, which the bench refuses.
  The before and after figures above were both taken with dynamic gmin stepping.

  The cdac bench at tt gives nearly the same figures with and without the header. The plates'
  held levels after PHD at code 0 differ by 0.25 mV at most.

  ===================== ====== =====
  Figure                Before After
  ===================== ====== =====
  vrefc_dip_k0_mv       2.33   2.37
  vrefc_dip_k8_mv       0      0
  vrefc_dip_k15_mv      1.35   1.36
  mos_share_max_pct     44.95  44.94
  ===================== ====== =====

Cost
  The step-down bottom plates, about 3.4 pF over the eight cdac cells, are recharged from VREFC
  when EN rises, which takes about 3 pC, or 17 mV of the 178 pF on VREFC, in the first clock
  of a wake. This was not simulated in the wake deck. The supply current of the bench's blocks
  in sleep at ff rises from 0.26 to 0.32 uA. The new path runs from VDD through refgen's upper
  header into the grounded middle node.

In the design
  This repair was first merged with the bootstrapped coarse tie and the loaded park of refgen
  (branch merged-repairs, see the run records), where the sine and ramp decks stopped at tt
  under trap. It came into the design with the repair of the VREFC loop's sleep state (note on
  the VREFC loop state lost in sleep), with one change: the step-down units of a cdac cell
  share one 64/0.13 um header, since an 8 um header per cell lowered the sine deck's track gain.
  The decks now run gear, under which the merged design runs at tt. The vrefc_sleep bench
  stayed on branch vrefc-sleep-drivers; the refwake bench prints the VREFC drift through a
  sleep with these cells (-0.15, -0.05 and +0.79 mV over 100 us at tt, ss and ff, and +7.5 mV
  over 1 ms at ff, schematic, commit ef03b34).