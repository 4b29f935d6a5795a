Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run
that made them, and all come from schematic simulation unless said
otherwise.

Converter and logic
-------------------

SAR logic hung ngspice
  The first d_cosim wrapper put all 49 logic outputs in one port. ngspice
  stopped at the first output event and never returned (100 s time-out on a
  3 us run). A sweep of port widths in a scratch deck hung at 33 bits and ran
  at 32. The wrapper now has three output ports of at most 18 bits, which the
  d_cosim instance lists in one vector, port after port and MSB first. A
  scratch deck with constant port values showed that order.

Inputs of the logic reversed
  With the clock on the first node of the input vector, the logic saw the
  comparator result as its clock. d_cosim maps the first node to the MSB of
  the port, so the input vector is now listed as cmp, rst_n, clk.

Bootstrap switch
----------------

Bottom plate below ground at the start of tracking
  boot_stress read 2.45 to 2.47 V on MPU and MK and 2.02 V on MI at ff_hot.
  The gate charge was drawn from the bootstrap capacitor while its bottom
  plate floated, so that plate and MTG's gate fell to about -0.55 V. A
  second capacitor (C2) from the bottom plate to VSS absorbs the charge and
  holds the dip to -0.02 to -0.17 V.

Gate lagging the capacitor at the end of tracking
  MI and MPD saw 1.97 V between gate and the bottom plate at ff_hot, because
  the bottom plate was pulled down faster than the gate discharged. MCB was
  made minimum size and C2 slows the plate, which brought the two devices to
  1.82 V and 1.91 V.

Cascode drain-source voltage
  MG1 saw 2.16 V at ff_hot while MG2 pulled the discharge node to about 1 V
  with the gate still at 3.1 V. MG1 became an lvt device of 2 um and MG2 was
  lengthened to 0.5 um, which gave 1.94 V at ff_hot. It still reads 2.10 to
  2.21 V at tt and at the slow corners, because a cascode gated at VDD
  cannot hold that node high enough when the threshold is high.

Control nodes over the rails
  SB, SI, MTG's gate and the discharge node overshoot the rails by 0.05 to
  0.13 V at the fast edges of the buf_2 driver, which leaves no room under
  1.95 V at 1.89 V. Larger INV1 and MXP brought boot_stress at ff_hot from
  2.07 V to 2.00 V. The row (1.95 V) is still missed, and the case stays in
  ``signoff/pending``.

MTG and MCT at ss_cold
  At the end of tracking MTG turns off early at ss_cold, where the pfet
  threshold is near 1.1 V, while the capacitor's top is still boosted, so
  MTG and MCT see 2.15 V. Not fixed yet. A pfet in series with MPU, gated by
  the switch gate, would keep MTG on until the gate has fallen.

Capacitor array and switch
--------------------------

lvt pfet length
  The VREFP devices at L = 0.15 um gave "could not find a valid modelname".
  The kit's pfet_01v8_lvt starts at 0.35 um, which the devices now use.

Switch parameters missing from the netlist
  The first netlist of cdac_switch had no WP, WN or WM on its .subckt line,
  so instances with widths did not run. xschem writes the symbol's format
  tokens on a top-level .subckt line, so the defaults now stand there.
