Results
=======

The figures come from one run of ``make check`` (the tests and
``signoff run`` on ``signoff/comparator.toml`` and on
``signoff/nemra_sar.toml``, all at once) in the working tree on the sources
committed with this page, before two changes that move no figure here: the
benches of ``signoff/nemra_sar.toml`` were put in another order, and
boot_thd's post script took its decibels from the spectrum measure. The
boot_ron bench was then changed to divide by the switch's own current, so
its figure below comes from its own later run (boot_ron row). The
figures were read from build/signoff/NAME/spec/values.csv and the run logs.
The comparator and the skew cell were simulated from their extracted
layouts (capacitance only) in every bench. Every other block, the bootstrap
switches, the arrays, their switches and the kit cells, ran from its
schematic with estimated wire loads, so signoff labels every row
"schematic". The model's rows come from the real-number model, with its
parameters from block runs in the same command. The converter
configuration ended ``SIGNOFF PASS`` and the comparator's ``SIGNOFF OPEN``.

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
     - 48 181 313 445 578 710 842 975
     - 0.39
     - 3.89
     - 16.7
   * - ss_cold
     - 51 183 314 446 577 709 840 971
     - 0.46
     - 3.17
     - 15.6
   * - ss_hot
     - 52 183 314 446 577 709 840 971
     - 0.46
     - 3.10
     - 16.5
   * - ff_hot
     - 44 178 311 445 578 712 845 979
     - 0.31
     - 4.80
     - 23.7

The power row is judged at tt only. The codes and the other powers were
read from the run logs of the same run. The wider VREFP and VREFN switches
of the drivers (doc/failures.rst) lowered the gain error from 4.39% to 3.89%
at tt, because the comparator's kickback no longer shifts its decisions in
proportion to the input.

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

These parts come from an earlier run, before the drivers were widened. At
tt they add up to 105 fF, 3.8% of the array, against the 3.9% gain error of
the fit. The model's charge sweep, which holds the whole sar_core on each top
plate, reads 110.5 fF a side at 0.9 V at tt in run A. At ff_hot the array is smallest (cap corner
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
     - 358
     - 333
     - 422
     - 347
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
nominal drawn comparator (no mismatch) has an offset of +0.110 mV at tt,
+0.081 mV at ss_cold, +0.051 mV at ss_hot and +0.154 mV at ff_hot (the
offset search that model_dc runs at each corner).

comp_noise prints its parts, each referred to the input. They add in rms.

.. list-table::
   :header-rows: 1

   * - Part (uV)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - pre-amplifier M1, M2
     - 134
     - 103
     - 149
     - 173
   * - intermediate pair MK1, MK2
     - 65
     - 49
     - 79
     - 81
   * - latch M7 to M10
     - 116
     - 99
     - 149
     - 140
   * - CLK2 tails M11, M12
     - 271
     - 275
     - 317
     - 210
   * - reset devices, sampled
     - 139
     - 112
     - 164
     - 143
   * - total (noise_uv)
     - 358
     - 333
     - 422
     - 347
   * - tracking kT/C of the input (ktc_uv, not in the total)
     - 50
     - 42
     - 49
     - 57

The same bench in ``signoff/comparator.toml`` read 330 to 432 uV over the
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
     - 5.50
     - 5.62
     -
   * - tracking tracking_ns
     - 58.8
     - 71.3
     - 95.3
     - 50.8
   * - boot_ron ron_max_ohm (switch's own current)
     -
     -
     - 194.2
     -
   * - boot_stress vmax_v
     -
     -
     -
     - 1.933
   * - boot_thd worst_harmonic_dbc
     - -82.6
     - -88.1
     - -85.1
     - -91.0

The bootstrap-switch benches load the switches with sar_core and its real
arrays. The wider drivers halved the settling time. boot_thd at tt moved
from -85.6 to -82.6 dBc with them, and no run has yet split that change
between the drivers' bottom-plate load and the bench's 1 ns step, which
read 3 dB worse than a 100 ps step at tt (doc/failures.rst). Every corner
stays more than 12 dB under its row. boot_ron first divided by the current
in the 200 ohm source, which also feeds MI, the bootstrap capacitor and the
other side's dummy, so it read 3 to 4% low (190.2 ohm at ss_hot in run A).
It now divides by the main switch's own drain current.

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

Model
-----

model_dc and model_sndr each simulate their blocks at the corner, write
the model's parameters and run the model in Icarus. model_dc compares the
noiseless model with its own sar_core transient on the eight dc_codes
inputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model codes
     - Transistor codes
     - Largest difference (LSB)
   * - tt
     - 48 180 313 445 578 710 843 975
     - 48 181 313 445 578 710 842 975
     - 1
   * - ss_cold
     - 51 183 314 446 577 709 840 972
     - 51 183 314 446 577 709 840 971
     - 1
   * - ss_hot
     - 51 183 314 446 577 709 840 972
     - 52 183 314 446 577 709 840 971
     - 1
   * - ff_hot
     - 43 177 311 445 578 712 846 980
     - 44 178 311 445 578 712 845 979
     - 1

model_sndr converts 4096 points of a 497.8 kHz sine at -1 dBFS with the
comparator's noise, kT/C and one fixed-seed mismatch sample of both arrays
(seed 11, model seed 1).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sndr_db
     - 60.13
     - 60.09
     - 59.62
     - 60.04
   * - sfdr_db
     - 75.81
     - 79.35
     - 78.62
     - 74.86
   * - comparator noise used (uV)
     - 358.4
     - 333.1
     - 422.2
     - 347.1
   * - kT/C, differential (uV)
     - 53.5
     - 44.1
     - 52.5
     - 65.4
   * - largest group deviation (%)
     - 0.274
     - 0.259
     - 0.259
     - 0.291

Logic
-----

The logic command (scripts/logic.tcl) ran the self-checking testbench
(1295 conversions, 96 reset cases, no failure) and the reset test (no
unknown output). The flow command (flow/sar_logic.tcl) routed sar_logic on
sky130hd with no violation, 0.358 ns of setup slack and 0.087 ns of hold
slack over the slow and fast Liberty corners with a 5% derate, in 89 s on
two cores.

Planted faults
--------------

All four faults were caught. ``comparator_mk_uncrossed`` left comp_delay
with no figure at ss_cold, so decision_time failed, while LVS still
matched. ``layout_pair_finger`` failed LVS of the comparator.
``array_msb_column`` (16 units of group 8 on the dummy's net) took
model_sndr to 34.0 to 34.2 dB at the four corners, and
``logic_group2_both`` (up and dn of group 2 raised together) gave 4432
failures in the logic bench. The converter configuration's fault check took
341 s.

Run time
--------

The clean-clone run of ``.ci/run`` on commit 00b4d59 (an empty HOME and
nothing beside the clone, on the 8-core machine with nothing else running)
took 1578 s and ended ``SIGNOFF PASS`` on the converter configuration and
``SIGNOFF OPEN`` on the comparator's. Its tests passed 238 cases with no
listed miss. The converter's spec check took 1249 s and its fault check
327 s, and every figure equalled run A's, except boot_ron, which equalled
its own later run (194.164 ohm). The ``make check`` run A took 1742 s in
the working tree, with the power split running beside it on one core and
the benches in their old order, with boot_stress started last.
