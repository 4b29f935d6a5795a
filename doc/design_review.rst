Design review
=============

Before design work the plan was checked against the requirements alone, by
working concrete cases through it, and only faults that could be shown were
kept. A second check of the plan later added DR13 to DR16, and the check
of the first landing and of the updated plan added DR17 to DR25. DR26 to
DR29 came from the check of the landing that drew the comparator and skew
cell and added the model, and DR30 to DR34 from a check of the plan's
layout entries and its CI budget. The table keeps each failing case, its
severity, the fix, and the run or test that covers it. Runs named by letter
are those of the datasheet's Runs table.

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
       swapped give no figure, and 0.1 mV reads longer than 1 mV
       (tests/comp_delay.test).
   * - DR2
     - With CLK1 high, F+ and F- have no DC path, so a plain ``.noise`` has
       no operating point, and a pre-amplifier-only figure leaves out the
       latch.
     - blocks a row
     - comp_noise holds the pre-amplifier at its integration point with
       bench bias, integrates to 1/(2 T_int) with T_int from a transient at
       the same corner, refers to the input and adds the latch's noise
       divided by the pre-amplifier gain. Both parts are printed.
     - comp_noise at every corner, rebuilt as the time-varying estimate of
       DR25. Its tests (tests/comp_noise.test) include the kT/C of a switched
       capacitor and the C_F-doubling case. That case read a ratio of 1.12
       in an earlier run and was a listed miss. Once a clash of variable
       names in the test file was mended, it read 1.24 in run A of the
       datasheet, inside its 1.2 to 1.7 band. With the 12-instant estimate
       of DR28 it reads 1.17 and is listed again (tests/listed_misses).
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
     - model_dc at every corner: the model runs with both noise terms at
       zero and its charge from Q_p(V) of the same run, and the largest code
       difference is 1 LSB at every corner (doc/datasheet.rst).
       tests/model.test shows that two model seeds give the same noiseless
       codes, and that a C_p planted 1% of the array too large moves the
       end codes by more than 1 LSB while 0.1% stays within it.
   * - DR7
     - About 1,150 devices made one whole-converter run 15 to 30 minutes.
     - risk to CI time
     - One cdac_switch instance per group with width parameters, no
       planted fault on a whole-converter row.
     - dc_codes took 278 to 314 s a corner in run A, and the clean-clone CI
       run with every fault is recorded in doc/results.rst (Run time). The
       four planted faults aim at comp_delay, LVS, model_sndr and the logic
       bench.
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
       tracking phase after a supply ramp. The logic's reset test
       (logic_reset row) asserts rst_n in every cycle of a conversion,
       releases it on and between clock edges, and counts unknown outputs.
   * - DR9
     - up and dn of one group raised together join VREFP to VREFN, and
       every row still passes while the references burn about 20 uW.
     - latent fault
     - The switch decodes both-high to VCM, VCM breaks before a reference
       makes, and the logic never raises both.
     - The logic bench (logic_bench row) checks that up and dn of one group
       are never high together, and the planted fault
       ``logic_group2_both`` (up and dn of group 2 together) fails it in the
       faults check. The model also reports any such pair.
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
     - ``signoff/comparator.toml`` includes the locked
       comparator.limits.toml, and its lock check passes.
   * - DR13
     - A full-scale channel change at ff_hot puts about 2.5 V between the
       sampling switch's boosted gate and a top plate that still holds the
       last sample, and no row measured it.
     - blocks a row
     - The boosted gate rises through a weak device (MI), so the top plate
       follows it, and the gate discharge is split over two cascodes.
       boot_stress reports, for every device, the largest voltage between
       any two of gate, drain and source (pairs with the body are not
       included), with full-scale steps both ways and a 2 ps step around
       the fast edges.
     - boot_stress row at ff_hot: 1.933 V with the switches loaded by
       sar_core and one tracking phase from hold (doc/results.rst). The
       earlier form of the bench, on the stand-in load, gave at most
       1.842 V at the other corners outside CI. That was not rerun on the
       real load.
   * - DR14
     - The offset and decision-time rows are labelled extracted but are
       judged in the models configuration on the schematic, so wiring that
       stretches the decision past 4 ns would not be seen.
     - blocks a row
     - Both drawn cells have their layout key in the converter
       configuration, so offset_sigma, decision_time and every other bench
       simulate them extracted. The analog configuration adds DRC, LVS and
       the noise row.
     - offset_sigma (4.43 mV) and decision_time (2.28 ns) with the
       comparator and skew cell extracted (doc/results.rst). The blocks of
       the input path are still schematic, so the noise row of the analog
       configuration stands in pending (``comparator:spec:noise``).
   * - DR15
     - One constant C_p in the model hides the distortion of the top plate's
       voltage-dependent capacitance, which can take SNDR under 55 dB.
     - blocks a row
     - The model takes the top-plate charge against input voltage over 0.3
       to 1.5 V at each corner, and the SNDR budget gets the term.
     - model_sndr and model_dc take Q_p(V) from benches/model_charge.sp,
       sar_core with its plates swept over 0.3 to 1.5 V at the corner.
       model_sndr reads 59.62 to 60.13 dB over the four corners.
   * - DR16
     - No mismatch run covers the capacitor array, so its 0.1 LSB budget is
       never checked.
     - degrades margin
     - A short fixed-seed run extracts the group capacitances of both
       arrays, feeds them to the model, and the worst SNDR and fit error
       are held to the specification.
     - array_inl (0.11 LSB, mean + 3 sigma of 20 samples) and
       array_units_drawn at tt. model_sndr takes the group capacitances of
       one fixed-seed sample of both arrays at each corner, and the planted
       ``array_msb_column`` fault takes it under 55 dB.
   * - DR17
     - The comparator benches took their inputs from a plain 2.9 pF
       capacitor, and fed through the off sampling switch the top plates
       had no DC path, so the offset search ran to its limit and no
       decision was made.
     - blocks a row
     - Every comparator bench drives sar_core itself (benches/comp_stage.inc)
       with every plate on VCM through its own switch, sample held high
       through its kit buffer in the operating point and dropped 4 ns before
       the first CLK1 edge. The bootstrap-switch benches load the switches
       with the same sar_core.
     - comp_offset, comp_delay, comp_noise and skew_delay at their corners.
       tests/comp_offset.test reads a 1 mV input offset as 1 mV through
       this path.
   * - DR18
     - The top-plate parasitic attenuates every DAC step, so the gain error
       is about +4% and the codes clip near +-1.15 V.
     - degrades margin
     - The top-plate parasitic is recorded by part and the usable input
       range is measured and stated in the datasheet.
     - doc/results.rst gives the parasitic by part, and the datasheet's
       input-range table gives the range without clipping at each corner
       from model_dc.
   * - DR19
     - With dout and eoc updated on the same edge, a reset while eoc is high
       lets a host read a cleared word.
     - latent fault
     - dout changes one cycle before eoc rises and only while eoc is low.
     - The logic bench asserts rst_n in every cycle of a conversion, eoc
       high included, and checks that no unconverted or changing word stands
       under a rising eoc (logic_bench row). dc_codes, power_up and model_dc
       take dout on the rising edge of eoc.
   * - DR20
     - After reset the first eoc would carry a word that was never
       converted.
     - latent fault
     - A valid flag, set at the first bit-0 capture, gates dout and eoc.
     - The logic bench checks that the first eoc comes at least 17 cycles
       after the release and that the eoc count equals the completed
       conversions, and the reset test counts unknown outputs (logic_bench
       and logic_reset rows).
   * - DR21
     - A comparator fault planted in the schematic alone only changes the
       LVS reference once the cell is drawn, and a half-width latch cannot
       push the noise past its row.
     - latent fault
     - The planted slip (MK1 and MK2 wired uncrossed) is made alike in the
       schematic and the layout script and is aimed at the decision-time
       row.
     - The faults check with ``comparator_mk_uncrossed``
       (tests/faults/comparator_mk_uncrossed.patch).
   * - DR22
     - signoff loads the mismatch section only for rows with samples, so a
       model fed from one sample in the SNDR bench would get the nominal
       array.
     - latent fault
     - model_sndr loads the corner's mismatch section itself with a printed
       seed and fails if every group comes out nominal. The array-mismatch
       bench and its weights procedure (scripts/array_weights.tcl) are the
       measure that it will call.
     - model_sndr prints its seed and the largest group deviation at every
       corner (0.26 to 0.29% with seed 11) and fails when it is zero.
   * - DR23
     - The skew delay scales with the load on each stage, and a CLK2 wire
       across the comparator pushes it past 1.5 ns at ss_hot.
     - blocks a row
     - Wire estimates on CLK2 (sar_core) and the inner nodes went into the
       schematic before drawing, and the starving length was re-centred.
       The last stage is now only lightly starved, so CLK2 rises fast and
       the delay hardly moves with the CLK2 load. The drawn skew cell could
       not sit between M11 and M12, because the intermediate pair fills the
       axis there. It abuts above the comparator, and its CLK2 stub of
       about 4 to 8 um stays as the 4 fF estimate in sar_core until the top
       level is drawn.
     - skew_delay rows at every corner on the extracted cells.
   * - DR24
     - A clock stopped for 20 us in tracking leaves the boosted gates
       floating, and at ff_hot the held difference moves by about 0.25 LSB.
     - degrades margin
     - The datasheet states the longest clock stop in tracking after which
       the code still holds at ff_hot, measured.
     - ``make clock-stop`` (benches/clock_stop.sp at ff_hot, outside CI),
       recorded in the datasheet: the code holds after a 30 us stop and
       moves by one LSB after 40 us.
   * - DR25
     - comp_noise held its latch copies at one bias with a fixed bandwidth
       and left out the reset devices' sampled noise. A transient estimate
       read 298 uV at tt and 1066 uV at ss_cold, where comp_noise read 211
       and 442 uV.
     - blocks a row
     - comp_noise follows one decision through sar_core: each device
       group's drain-noise density from ``.noise`` at the bias of 24
       instants, weighted by the measured sensitivity of the split to a
       charge injected at that instant, plus the reset devices' sampled
       noise, with every part printed. The comparator was then resized
       (C1 and C2 at 5.5 um, skew cell re-centred) so that F collapses
       close to the CLK2 edge at ss_cold.
     - comp_noise at every corner in both configurations, and the transient
       cross-check recorded in doc/noise_xcheck.rst.
   * - DR26
     - A clean-clone ``.ci/run`` took 32 minutes and 195 core-minutes on 8
       cores and failed, because comp_noise reached its 10-minute time-out
       while the tests and both configurations shared the cores. On two
       cores it would need far more than the 120 minutes that CI is given.
     - blocks landing
     - Every bench was made cheaper without dropping a row, corner, sample,
       fault or test (comp_noise 150 s to under 55 s a run, boot_stress
       467 s to 37 s, dc_codes 174 s to about 75 s), and ``make check``
       gives its three jobs their own shares of the cores, so on two cores
       the jobs ask for three cores at most.
     - The itemised CI table in doc/results.rst from run G (12.3 minutes
       and 59.3 core-minutes on 8 cores), and the two-core run H (45.2
       minutes and 59.5 core-minutes).
   * - DR27
     - The noise follows where CLK2 falls against the collapse of F, and
       C1 and C2 follow the cap corner while the skew delay does not, so
       the worst noise lies outside the locked corners (498 uV at sf_hot).
     - degrades margin
     - comp_noise joins the crossings runs, and the skew delay is made to
       follow the cap corner.
     - Not yet covered. The skew cell's tracking of the cap corner and the
       crossings runs of comp_noise come with the comparator's margin work,
       before the input path is drawn.
   * - DR28
     - comp_noise gave no figure for seven of twelve mismatch samples at
       ss_cold and ss_hot: a negative gain from an input that moved in 1 uV
       steps, and operating points that fell back to a transient.
     - latent fault
     - The differential input has sources of its own, the balance is a
       secant search on the LP-LN split, the operating point gets 1000
       iterations, and the post script gives no figure on a fallback
       operating point (doc/failures.rst).
     - tests/comp_noise.test plants +10 and -10 mV of offset and reads the
       nominal noise within 4%; the row noise_mismatch runs ten mismatch
       samples at ss_hot in every CI run (run G); the transient cross-check
       agrees within the factor of 1.5 (doc/noise_xcheck.rst).
   * - DR29
     - Extraction of a drawn array may merge a group's units into fewer
       devices that share one mismatch draw, and bottom-plate wires under
       the top plate add to their group's weight.
     - degrades margin
     - Each unit stays its own device, and array_mismatch runs on the
       extracted array.
     - Not yet covered. It comes with the drawn cdac, whose MIM device count
       and array_mismatch run will be recorded.
   * - DR30
     - Bottom-plate wiring under the top plate gives each group a different
       weight (about 47 aF per um), enough to fail array_inl and take the
       model's SNDR to about 53 dB.
     - blocks a row
     - One identical stub per unit, trunks outside the grid or under a
       grounded shield, and the dummy ring away from the top plate.
     - Not yet covered. It comes with the drawn cdac (nominal extracted INL
       under 0.1 LSB, C_p by part).
   * - DR31
     - The CI budget was about twice over before any further cell was
       drawn, and drawing adds DRC, LVS and extraction of a 512-unit cell
       and coupling capacitors in every sar_core run.
     - risk to CI time
     - The budget is kept as an itemised table in doc/results.rst, and each
       landing that adds a drawn cell shows a two-core clean-clone run under
       90 minutes.
     - The table and the two-core run H (45.2 minutes) for this landing.
       The drawn cells' own costs are added with them.
   * - DR32
     - A drawn sar_core that holds the logic's routed block fails LVS,
       because sar_core's netlist has no logic.
     - blocks a row
     - sar_core is drawn as its netlist, and the logic's block sits beside
       it in a separate macro cell with its own DRC and LVS.
     - Not yet covered. It comes with the top level.
   * - DR33
     - Once a block is drawn, benches that probe it by device name break,
       and boot_ron reads the switch current by device name.
     - blocks a row
     - No bench of a drawn block probes a device by name, and probed nets
       are labelled in sar_core's top cell.
     - Not yet covered. boot_ron moves to a port current with the drawn
       bootstrap switch.
   * - DR34
     - Each new extraction redraws the comparator's 40 offset samples, and
       at 4.43 mV sigma a fresh estimate exceeds 5 mV about one time in
       eight.
     - latent fault
     - The comparator's offset sigma is brought to 3.9 mV or below before
       more cells are drawn.
     - Not yet covered. It comes with the comparator's margin work, before
       the input path is drawn.
