Results
=======

The figures come from one run of ``make check`` (the tests, then
``signoff run`` on ``signoff/comparator.toml`` and on
``signoff/nemra_sar.toml``) in the working tree on the sources of commit
6bd21ef (build/signoff/NAME/report.json and spec/values.csv of that run).
The comparator and the skew cell were simulated from their extracted
layouts (capacitance only) in every bench. Every other block, the bootstrap
switches, the arrays, their switches and the kit cells, ran from its
schematic with estimated wire loads, so signoff labels every row
"schematic". The real-number model is not built, so no figure here comes
from it.

Whole converter
---------------

dc_codes converts the eight inputs (2k-7)·149.3 mV, k = 0 to 7, one per
conversion at 1 MS/s, with the SAR logic in d_cosim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Fit error (LSB)
     - Gain error (%)
     - Power (uW)
   * - tt
     - 46 179 312 445 578 711 844 977
     - 0.00
     - 4.39
     - 15.9
   * - ss_cold
     - 50 182 314 445 578 709 842 973
     - 0.68
     - 3.52
     - 14.9
   * - ss_hot
     - 50 182 314 446 577 709 841 973
     - 0.40
     - 3.46
     - 15.8
   * - ff_hot
     - 41 175 310 444 579 713 848 982
     - 0.31
     - 5.55
     - 22.7

The power row is judged at tt only. The codes and the other powers were
read from the run logs of the same run. At tt the eight codes are exactly
133 apart, so the straight line fits them with no error.

The positive gain error is the attenuation of the array steps by the
parasitic capacitance on each top plate. An .ac run of each part in hold
(signoff sim, comparator extracted, at tt) gave:

.. list-table::
   :header-rows: 1

   * - Part on TOPP
     - tt (fF)
     - ss_cold (fF)
     - ff_hot (fF)
   * - sampling switch, off
     - 4.9
     - 5.3
     - 4.6
   * - feedthrough dummy
     - 4.9
     - 5.3
     - 4.6
   * - comparator input, extracted, in reset
     - 35.2
     - 35.3
     - 35.5
   * - top-plate wire estimate of the array
     - 60
     - 60
     - 60
   * - array units and their bottom-plate wiring
     - 2788
     - 3477
     - 2204

At tt the parasitics add up to 105 fF, 3.8% of the array, against the
4.4% gain error of the fit. At ff_hot the array is smallest (cap corner
low) and the same parasitics give the largest gain error. The drawn
comparator's input is about 20 fF more than its schematic, because of the
input wiring across the pair row.

power_up gives the same code for the first and second conversion after a
supply ramp at ss_cold and ff_hot in the same run.

Comparator and skew cell
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - comp_offset offset sigma, 40 samples (mV)
     - 4.43
     -
     -
     -
   * - comp_delay decision_ns
     -
     - 2.28
     -
     -
   * - comp_noise noise_uv (estimate from .noise)
     - 370
     - 332
     - 427
     - 341
   * - skew_delay delay_ns
     - 0.91
     - 1.24
     - 1.26
     - 0.73
   * - skew_delay margin_ns
     - 0.23
     - 0.11
     - 0.37
     - 0.30

An empty cell is a corner at which the row is not judged. The offset row
(5 mV) is met and its 3 mV stretch row is missed. The noise row (600 uV) is
met at every corner and its 400 uV stretch row is missed at ss_hot. The
nominal drawn comparator (no mismatch) has an offset of +0.110 mV at tt
and +0.081 mV at ss_cold (signoff sim with ``--samples 0``).

comp_noise prints its parts, each referred to the input. They add in rms.

.. list-table::
   :header-rows: 1

   * - Part (uV)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - pre-amplifier M1, M2
     - 139
     - 103
     - 151
     - 168
   * - intermediate pair MK1, MK2
     - 69
     - 49
     - 81
     - 80
   * - latch M7 to M10
     - 119
     - 99
     - 152
     - 138
   * - CLK2 tails M11, M12
     - 281
     - 274
     - 322
     - 205
   * - reset devices, sampled
     - 142
     - 112
     - 162
     - 142
   * - total (noise_uv)
     - 370
     - 332
     - 427
     - 341
   * - tracking kT/C of the input (ktc_uv, not in the total)
     - 50
     - 42
     - 49
     - 57

The same bench in ``signoff/comparator.toml`` read 329 to 436 uV over the
four corners, worst at ss_hot. In that configuration the row stands in
``signoff/pending``, because its input path (switches and arrays) is not
drawn yet. On the schematic of the two cells, where CLK2 fires before F has
collapsed at ss_cold, the estimate reads 744 to 1724 uV (doc/noise_xcheck.rst),
so the row holds only with the drawn cells' timing. The transient cross-check
of the estimate is in doc/noise_xcheck.rst.

Against the stand-in capacitor of the previous run, the comparator benches
moved as follows once they drove sar_core (each run a ``signoff sim`` while
designing, schematic cells, before the skew cell and C1/C2 changed): the
decision at ss_cold went from 2.18 to 2.63 ns, and the skew delay from 1.25
to 1.64 ns at ss_cold and from 1.33 to 1.72 ns at ss_hot, because CLK1 now
comes from the kit clock buffer with its wire and CLK2 carries its wire
estimate. The skew cell was then re-centred (doc/failures.rst).

Array and switches
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - array_mismatch inl_lsb, mean + 3 sigma of 20 samples
     - 0.112
     -
     -
     -
   * - array_mismatch group_deviation_pct, range of 20 samples
     - 0.23 to 0.87
     -
     -
     -
   * - cdac_settle settle_ns
     -
     - 10.22
     - 11.04
     -
   * - tracking tracking_ns
     - 58.8
     - 71.3
     - 95.3
     - 50.8
   * - boot_ron ron_max_ohm
     -
     -
     - 190.2
     -
   * - boot_stress vmax_v
     -
     -
     -
     - 1.933
   * - boot_thd worst_harmonic_dbc
     - -85.6
     - -88.2
     - -85.8
     - -90.2

The bootstrap-switch benches now load the switches with sar_core and its
real arrays. boot_ron moved from 194.9 to 190.2 ohm, and boot_stress, now
one tracking phase from hold, from 1.936 to 1.933 V. boot_thd runs at a
1 ns step, which read 3 dB worse than a 100 ps step at tt
(doc/failures.rst), and every corner stays more than 15 dB under its row.

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC
     - LVS
   * - comparator
     - 27.9 by 28.7 (GDS bounding box)
     - 799.2
     - clean
     - match
   * - skew_cell
     - 10.2 by 7.2 (GDS bounding box)
     - 73.3
     - clean
     - match

The areas and checks come from the same run (KLayout deck and Magic's full
rules, Netgen). The comparator follows the plan's matching rules with two
exceptions. MK1 and MK2 are drawn side by side (AB) with end dummies, not
interdigitated, because each has one finger, and they share their n-well
with the other pfets. CLK2 runs between the gates of M11 and M12 about
0.7 um from SP and SN with no ground line between. The nominal offset of the
drawn cell (+0.08 mV at ss_cold) shows that the remaining asymmetry is
small.

Planted faults
--------------

Both faults were caught in the same run. ``comparator_mk_uncrossed`` left
comp_delay with no figure at ss_cold, so decision_time failed, while LVS
still matched. ``layout_pair_finger`` failed LVS of the comparator.

Run time
--------

The last clean-clone run of ``.ci/run`` (commit ebbbdc1, an empty HOME and
nothing beside the clone, on the 8-core machine with nothing else running)
took 1499 s and ended ``SIGNOFF OPEN`` on both configurations. Its figures
equal those above within 0.1 uV of noise, the only change being the 50 ohm
source on sample in the comparator benches. An earlier clean-clone run on
commit 2072fa5 took 1841 s while other jobs shared the machine, about 7
minutes of tests, 5 minutes of the comparator configuration and 19 minutes
of the converter configuration, whose longest benches are boot_stress and
the 40 offset samples.

The ``make check`` run that gave the figures above took 2048 s in the
working tree, with a cross-check of the noise estimate running beside it on
one core.
