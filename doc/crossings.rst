Runs at the crossings
=====================

The locked corners move the passives with the transistors. We also ran each
block's shortest bench once at the two crossings that the specification's
ranges allow, with ``make crossings`` (configuration
``benches/crossings.toml``, which adds the two corners to the sign-off
configuration). These runs are outside CI. The comparator and skew cell
ran from their extracted layouts, every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss, -20 C, 1.71 V, res and cap low
     - ff, 85 C, 1.71 V, res and cap high
   * - comp_delay decision_ns
     - at most 4 ns
     - 2.29
     - 1.64
   * - skew_delay delay_ns
     - 0.5 to 1.5 ns
     - 1.25
     - 0.88
   * - skew_delay margin_ns
     - at least 0 ns
     - 0.30
     - 0.35
   * - cdac_settle settle_ns
     - at most 25 ns
     - 6.90
     - 8.90
   * - boot_ron ron_max_ohm
     - at most 500 ohm
     - 146.8
     - 145.4

Every block works at both crossings and meets its row, so no case was added
as a row. The runs were made with the comparator and skew cell simulated
from their extracted layouts (C1 and C2 at 5.5 um, the latch and input
wiring twisted at the axis), the comparator and switch benches driving
sar_core itself, and the bootstrap switch loaded by the real arrays. The
skew cell has no resistor, because its starving gates sit at the rails. At
the first crossing the margin over T_int is larger than at ss_cold (0.30
against 0.11 ns), because the low cap corner shortens T_int through C1 and
C2 while the delay does not move. The comparator's offset and noise benches
and the whole-converter benches were not run at the crossings.
