Runs at the crossings
=====================

The locked corners move the passives with the transistors. We also ran each
block's shortest bench once at the two crossings that the specification's
ranges allow, with ``make crossings`` (configuration
``benches/crossings.toml``, which adds the two corners to the sign-off
configuration). These runs are outside CI. All figures are from the
schematic.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss, -20 C, 1.71 V, res and cap low
     - ff, 85 C, 1.71 V, res and cap high
   * - comp_delay decision_ns
     - at most 4 ns
     - 2.16
     - 1.37
   * - skew_delay delay_ns
     - 0.5 to 1.5 ns
     - 1.25
     - 0.93
   * - skew_delay margin_ns
     - at least 0 ns
     - 0.66
     - 0.58
   * - cdac_settle settle_ns
     - at most 25 ns
     - 6.72
     - 8.86
   * - boot_ron ron_max_ohm
     - at most 500 ohm
     - 152.6
     - 149.5

Every block works at both crossings and meets its row, so no case was added
as a row. The skew cell has no resistor, because its starving gates sit at
the rails, so its delay at the first crossing equals that at ss_cold. The
comparator, skew and array runs were made on the comparator of commit
"Comparator offset: wider input pair and intermediate pair, slower tail", and
the boot_ron runs on the bootstrap switch with the stronger MPU. The
cdac_settle runs were made with the top plate loaded by the off sampling
switch and the comparator. The
comparator's offset and noise benches and the whole-converter benches were
not run at the crossings.
