Design review
=============

Before design work the plan was checked against the requirements alone, by
working concrete cases through it, and only faults that could be shown were
kept. A second check of the plan later added DR13 to DR16. The table keeps
each failing case, its severity, the fix, and the run or test that covers
it. Where a part is not built yet, the row says so and names the entry of
``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Timing the decision to the first output crossing VDD/2 reports about
       2 ns even for a comparator with no effective input or the wrong sign,
       because both precharged outputs fall while the latch is undecided.
     - blocks a row
     - comp_delay times CLK1 at 50% to the SR latch output crossing VDD/2
       towards the expected value, latch preset opposite, at +1 mV and
       -1 mV, reports the larger, and gives no figure for a wrong or
       unsettled decision.
     - comp_delay at every corner (decision_time row at ss_cold). The bench
       cases at 0 mV, with the intermediate pair cut and with the outputs
       swapped are not built yet (``comp_delay-cases`` in pending).
   * - DR2
     - With CLK1 high, F+ and F- have no DC path, so a plain ``.noise`` has
       no operating point, and a pre-amplifier-only figure leaves out the
       latch.
     - blocks a row
     - comp_noise holds the pre-amplifier at its integration point with
       bench bias, integrates to 1/(2 T_int) with T_int from a transient at
       the same corner, refers to the input and adds the latch's noise
       divided by the pre-amplifier gain. Both parts are printed.
     - comp_noise at every corner. The known-answer stage and the planted
       half-width latch come with the comparator fault
       (``fault-comparator`` in pending).
   * - DR3
     - Noise is worst at ff_hot, so a comparator sized for 400 uV at
       ss_cold reads 680 to 730 uV at ff_hot.
     - blocks a row
     - Noise target 400 uV at ff_hot, offset target at tt, decision-time
       target at ss_cold, with skew margin and decision time rechecked at
       ss_cold after C_F is set.
     - comp_noise at every corner, comp_delay and skew_delay at ss_cold.
   * - DR4
     - A stacked pfet diode, resistor and nfet diode bias has no headroom at
       ss_cold, so CLK2 comes late or spreads 8x over corners.
     - blocks a row
     - Starving gates at the rails or one nfet diode through res_high_po
       with a pfet mirror. The stacked branch is not used.
     - skew_delay rows (delay 0.5 to 1.5 ns, margin over T_int) at every
       corner and at the crossings (doc/crossings.rst).
   * - DR5
     - With its n-well at VDD, the VREFP pfet barely conducts at ss_cold.
     - blocks a row
     - pfet_01v8_lvt in a well tied to VREFP, settling to 0.25 LSB in 25 ns
       at ss_cold and ss_hot.
     - cdac_settle row at ss_cold and ss_hot, dc_codes at ss_cold.
   * - DR6
     - A noisy model compared to a noiseless transient fails the 1 LSB row
       by chance in about 9% of runs.
     - degrades margin
     - model_dc runs the model with both noise terms at zero, model_sndr
       keeps them, C_p from the top-plate charge at the sampling instant.
     - Not covered yet: the model is not built (``model`` in pending).
   * - DR7
     - About 1,150 devices made one whole-converter run 15 to 30 minutes.
     - risk to CI time
     - One cdac_switch instance per group with width parameters, no
       planted fault on a whole-converter row.
     - The recorded time of dc_codes in doc/results.rst.
   * - DR8
     - The first conversion after power-up samples through a switch whose
       bootstrap capacitor never charged. An asynchronous release of rst_n
       can split the sequencer across cycles.
     - degrades margin
     - Reset holds sample low with the plates at VCM, and rst_n is released
       through two flops, so the first conversion has a full tracking phase.
     - power_up row at ss_cold and ff_hot (supply ramp from 0 V, reset
       released two cycles after the clock starts, first code equal to the
       second), and boot_ron reads the bootstrap voltage at the first
       tracking phase after a supply ramp. The Icarus reset test is not
       built yet (``nemra_sar:spec:logic_reset``).
   * - DR9
     - up and dn of one group raised together join VREFP to VREFN, and
       every row still passes while the references burn about 20 uW.
     - latent fault
     - The switch decodes both-high to VCM, VCM breaks before a reference
       makes, and the logic never raises both.
     - The planted logic fault and the logic bench are not built yet
       (``fault-logic``, ``nemra_sar:spec:logic_bench``).
   * - DR10
     - No run at the crossings of process against passives and supply.
     - degrades margin
     - A make target runs each block's shortest bench at the crossings and
       records the results.
     - ``make crossings`` runs comp_delay, skew_delay, cdac_settle and
       boot_ron at both crossings, outside CI, and doc/crossings.rst records
       the results.
   * - DR11
     - The tracking budget left out the VCM path, so tracking settled in
       about 57 ns.
     - degrades margin
     - Tracking budget (200 ohm + Ron) C_total + R_vcm C_group, VCM path
       sized for both.
     - tracking row at every corner: sar_core tracks a 2.4 V differential
       step through 200 ohm with every plate on the VCM path, and the time to
       0.1 LSB must stay under 280 ns.
   * - DR12
     - A drawn block's analog configuration with no locked limits of its
       own name lets its row be eased.
     - degrades margin
     - The comparator's analog configuration includes a locked
       comparator.limits.toml once it is drawn.
     - Not covered yet: the comparator is not drawn
       (``comparator-layout`` in pending).
   * - DR13
     - A full-scale channel change at ff_hot puts about 2.5 V between the
       sampling switch's boosted gate and a top plate that still holds the
       last sample, and no row measured it.
     - blocks a row
     - The boosted gate rises through a weak device (MI), so the top plate
       follows it, and the gate discharge is split over two cascodes.
       boot_stress reports the largest terminal-pair voltage of every device
       with full-scale steps both ways, at a 2 ps step.
     - boot_stress row at ff_hot (1.936 V). Runs of the same bench at the
       other corners, outside CI, gave at most 1.842 V.
   * - DR14
     - The offset and decision-time rows are labelled extracted but are
       judged in the models configuration on the schematic, so wiring that
       stretches the decision past 4 ns would not be seen.
     - blocks a row
     - The comparator's analog configuration must judge offset_sigma (40
       samples) and decision_time beside noise, on the extracted comparator
       and skew cell.
     - Not built yet (``comparator-analog`` in pending).
   * - DR15
     - One constant C_p in the model hides the distortion of the top plate's
       voltage-dependent capacitance, which can take SNDR under 55 dB.
     - blocks a row
     - The model takes the top-plate charge against input voltage over 0.3
       to 1.5 V at each corner, and the SNDR budget gets the term.
     - Not built yet (``model`` in pending).
   * - DR16
     - No mismatch run covers the capacitor array, so its 0.1 LSB budget is
       never checked.
     - degrades margin
     - A short fixed-seed run extracts the group capacitances of both
       arrays, feeds them to the model, and the worst SNDR and fit error
       are held to the specification.
     - Not built yet (``array-mismatch`` in pending).
