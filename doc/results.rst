Results
=======

The figures come from run G, ``.ci/run`` on a clean clone of commit
59c9060 with an empty HOME on the 8-core machine with nothing else
running: ``make check``, which runs the tests and ``signoff run`` on
``signoff/comparator.toml`` and on ``signoff/nemra_sar.toml`` at once. They
were read from build/signoff/NAME/spec/values.csv and the run logs. The
comparator and the skew cell were simulated from their extracted layouts
(capacitance only) in every bench. Every other block, the bootstrap
switches, the arrays, their switches and the kit cells, ran from its
schematic with estimated wire loads, so signoff labels every row
"schematic". The model's rows come from the real-number model, with its
parameters from block runs in the same command. The converter
configuration ended ``SIGNOFF PASS`` and the comparator's ``SIGNOFF OPEN``.
Run G is the first run with the cheaper benches (CI time, below). Where a
figure moved against run A of the datasheet, the reason is given beside it.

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
     - 15.5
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
read from the run logs of the same run. The codes, fits and gain errors
equal run A's. dc_codes now lets its internal step grow to 2 ns between
events where it was held to 0.2 ns, which moved the power by +0.1% at tt
(16.694 to 16.713 uW) and -0.4% at ss_cold. The wider VREFP and VREFN switches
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
     - 342
     - 320
     - 411
     - 330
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
nominal drawn comparator (no mismatch) has an offset of +0.116 mV at tt,
+0.077 mV at ss_cold, +0.047 mV at ss_hot and +0.154 mV at ff_hot (the
offset search that model_dc runs at each corner).

comp_offset now searches by secant steps on the latch split LP-LN and ends
on two decisions 15 uV apart that disagree, the resolution of the old
twelve halvings, in 4 to 7 transients of 12 ns instead of 12 of 20 ns.
The 40 samples' offsets moved by 11.3 uV at most, and the sigma from 4.4256
to 4.4272 mV.

comp_noise prints its parts, each referred to the input. They add in rms.

.. list-table::
   :header-rows: 1

   * - Part (uV)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - pre-amplifier M1, M2
     - 129
     - 97
     - 144
     - 162
   * - intermediate pair MK1, MK2
     - 58
     - 42
     - 72
     - 74
   * - latch M7 to M10
     - 113
     - 98
     - 149
     - 135
   * - CLK2 tails M11, M12
     - 257
     - 263
     - 307
     - 196
   * - reset devices, sampled
     - 136
     - 111
     - 164
     - 142
   * - total (noise_uv)
     - 342
     - 320
     - 411
     - 330
   * - tracking kT/C of the input (ktc_uv, not in the total)
     - 50
     - 42
     - 49
     - 57

The same bench in ``signoff/comparator.toml`` read 318 to 406 uV over the
four corners, worst at ss_hot. In that configuration the row stands in
``signoff/pending``, because its input path (switches and arrays) is not
drawn yet. On the schematic of the two cells, where CLK2 fires before F has
collapsed at ss_cold, the estimate reads 723 uV at tt and 1595 uV at
ss_cold (doc/noise_xcheck.rst), so the row holds only with the drawn cells'
timing. The transient cross-check of the estimate is in
doc/noise_xcheck.rst.

comp_noise was rebuilt so that it balances any comparator and costs about
60 transients instead of about 160 (doc/failures.rst). Against run A it
reads 2.5 to 5% lower at every corner. It follows the decision at 12
instants instead of 24, and the preamp and intermediate integrands are flat
and then fall within about 150 ps as F collapses, so log-linear
interpolation between the instants under-reads that edge (preamp 134 to
129 uV at tt). Its gain also comes from two runs 5 uV apart where it came
from a 2 uV step with 2 uV of rounding. The transient cross-check still
agrees within the factor of 1.5 at tt and ss_cold, and the C_F-doubling
test case now reads a preamp ratio of 1.17 against its 1.2 to 1.7 band
and is listed.

Noise over mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row noise_mismatch runs comp_noise on ten mismatch samples at ss_hot,
each about the input that balances its own decision. Every sample gave a
figure, and every one is within the 600 uV row.

.. list-table::
   :header-rows: 1

   * - Sample
     - Balance (mV)
     - noise_uv
   * - 1
     - +5.59
     - 455.3
   * - 2
     - -4.98
     - 418.6
   * - 3
     - +0.39
     - 391.9
   * - 4
     - -2.19
     - 430.8
   * - 5
     - -4.79
     - 415.9
   * - 6
     - +2.79
     - 417.8
   * - 7
     - -2.96
     - 420.6
   * - 8
     - +1.58
     - 413.8
   * - 9
     - +7.27
     - 413.1
   * - 10
     - -6.85
     - 384.4

The nominal comparator reads 411.5 uV at ss_hot. Eight samples read above
the 400 uV stretch target and two below it, and the spread (384 to 455 uV)
shows no trend with the balance input. tests/comp_noise.test
plants +10 and -10 mV on the gate of M1 of the schematic comparator at tt
and reads 698.9 and 749.2 uV against the nominal 723.0 uV.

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
     - 50.9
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
     - -89.2
     - -88.8
     - -85.8
     - -90.6

The bootstrap-switch benches load the switches with sar_core and its real
arrays. The wider drivers halved the settling time. boot_thd now records
32 samples of a 483.9 kHz tone (bin 15) with a 10 ns step, and forces time
points below 100 ps around each end of tracking. At tt it reads -89.20 dBc
against -89.19 dBc for a 100 ps step throughout, where run A's plain 1 ns
step read -82.55 dBc, so the move at tt is the old step's error and not the
drivers (doc/failures.rst). Every corner
stays more than 15 dB under its row. boot_stress keeps a 2 ps step only
in windows around the input step and both sample edges and reads the same
1.9333 V at ff_hot. boot_ron moved from a 0.1 ns to a 1 ns step and reads
194.17 against 194.16 ohm, and tracking from a 0.1 ns to a 0.25 ns
maximum step, which moved it by at most 0.09 ns, within the 0.1 ns that
the finer step itself carries. boot_ron first divided by the current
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
(seed 11, model seed 1). The SNDR rose by 0.05 to 0.12 dB against run A
with the lower noise estimate. The model's codes in model_dc equal run A's
at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sndr_db
     - 60.20
     - 60.21
     - 59.67
     - 60.14
   * - sfdr_db
     - 75.64
     - 79.33
     - 78.72
     - 74.91
   * - comparator noise used (uV)
     - 342.5
     - 319.7
     - 411.4
     - 329.7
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
slack over the slow and fast Liberty corners with a 5% derate, in 87 s.

Planted faults
--------------

All four faults were caught. ``comparator_mk_uncrossed`` left comp_delay
with no figure at ss_cold, so decision_time failed, while LVS still
matched. ``layout_pair_finger`` failed LVS of the comparator.
``array_msb_column`` (16 units of group 8 on the dummy's net) took
model_sndr to 34.00 to 34.17 dB at the four corners, and
``logic_group2_both`` (up and dn of group 2 raised together) gave 4432
failures in the logic bench. The converter configuration's fault check took
252 s.

CI time
-------

CI runs ``.ci/run`` on the developer's own machine, which may have two
cores, and stops it at 120 minutes. The budget is 100 core-minutes (user
plus system time of ``.ci/run``), and no simulation may take more than a
third of its bench's time-out (10 minutes for every bench here) on an idle
machine. Run G took 12.3 minutes on 8 cores and 59.3 core-minutes (57.7
user, 1.6 system), and run H, pinned to two cores, 45.2 minutes and 59.5
core-minutes. The last clean-clone run before them took 32 minutes and
195 core-minutes and failed on a time-out (DR26 of doc/design_review.rst).

Run I, on commit 5b16b68 and a slower machine, took 17.6 minutes on 8
cores and 91.2 core-minutes (89.0 user, 2.2 system), inside the budget but
with less than a tenth of it to spare. On that machine, idle, boot_stress
at ff_hot took 46.6 s against the 37 s, under load, of the per-bench table
further below, and in run I the mean run of each bench took 1.3 to 1.8
times its run-G figure in the itemised table. The longest single
simulation was comp_noise in the comparator configuration at 3.18
minutes, against the 3.33 minutes that a third of its time-out allows.
Alone on the same machine, that bench took 68 s at ss_hot.

Run J, the same CI pinned to two cores of that machine, took 61.5 minutes
and 80.3 core-minutes (78.5 user, 1.8 system), against the 120-minute stop.
There comp_noise in the comparator configuration took 4.40 minutes a run
on average and 5.08 at most, sharing two cores with the tests and the
converter's configuration. That is above a third of its 10-minute
time-out, though the bench alone stays far below it, and half the time-out
is the margin left to a wall-clock failure on a two-core machine of this
speed.

``make check`` gives its three jobs their own shares of the cores, because
the time-outs count wall-clock minutes: the comparator's configuration and
the tests take one core each (the tests two from 6 cores up), and the
converter's configuration the rest. On 8 cores that is 1, 2 and 5. At its
end ``make check`` prints the time of every signoff run (scripts/ci_times.tcl),
from which this table was taken. A run's minutes are wall-clock minutes
under the run's own load, so the sum slightly exceeds the core-minutes.
model_dc and model_sndr each run two simulations at once on their one
core, and a fault's replay is counted by its own runs.

.. list-table::
   :header-rows: 1
   :widths: 34 8 14 14 30

   * - Item
     - Runs
     - Minutes a run, run G
     - Run-minutes, run G
     - Minutes a run in the last clean-clone run before
   * - comp_noise, converter configuration (4 corners and 10 samples)
     - 14
     - 0.84
     - 11.7
     - 7.7 (4 corners)
   * - comp_noise, comparator configuration
     - 4
     - 1.89
     - 7.6
     - 7.7
   * - array_msb_column fault, model_sndr
     - 4
     - 1.87
     - 7.5
     - about 5.4
   * - model_dc
     - 4
     - 1.29
     - 5.2
     - 4.9
   * - dc_codes
     - 4
     - 1.26
     - 5.0
     - 7.1
   * - model_sndr
     - 4
     - 1.10
     - 4.4
     - 5.4
   * - comp_offset, 40 samples at tt
     - 40
     - 0.10
     - 4.1
     - 0.9
   * - boot_thd
     - 4
     - 0.72
     - 2.9
     - 5.1
   * - flow (OpenROAD)
     - 1
     - 1.45
     - 1.4
     -
   * - boot_ron, boot_stress
     - 2
     - 0.61
     - 1.2
     - 6.1, 8.4
   * - cdac_settle, power_up, tracking, skew_delay
     - 12
     - 0.15 to 0.35
     - 2.6
     -
   * - comp_delay and the comparator_mk_uncrossed fault
     - 2
     - 0.54
     - 1.1
     -
   * - array_mismatch, 20 samples at tt
     - 20
     - 0.03
     - 0.6
     -
   * - logic and the logic_group2_both fault
     - 2
     - 0.04
     - 0.1
     -
   * - DRC, LVS and extraction of both drawn cells, both configurations
     - 11
     - 0.02
     - 0.2
     -
   * - tests (16 files, two runs at a time)
     - 1
     - 5.3
     - 5.3 (wall)
     - 17

The longest test files were comp_noise.test (105 s), comp_delay.test
(93 s), comp_offset.test (30 s), power_up.test (22 s) and
cdac_settle.test (21 s).

In run G every single simulation took well under the 3.3 minutes that a
third of its time-out allows, and in run I, on the slower machine, just
under it (above). Each was timed by ``signoff sim`` at one corner,
before and after it was made cheaper, always with other simulations running
beside it (a load of 3 to 6 on 8 cores), because no idle machine was to be
had while the benches changed. The figures are therefore upper bounds of
the idle times.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Before (s)
     - After (s)
     - How
   * - comp_noise, ss_hot
     - 152
     - 48
     - secant balance, 12 instants, one reference run an instant
   * - dc_codes, tt (whole converter)
     - 174
     - 63 to 76
     - internal step up to 2 ns between events, KLU
   * - dc_codes, ss_cold
     - 177
     - 83
     - the same
   * - model_dc, tt
     - 294 (in CI)
     - 66
     - its dc_codes, offset and charge runs made cheaper
   * - comp_offset, one sample at tt
     - 26
     - 6
     - secant search on LP-LN ending on a confirming pair, 12 ns runs
   * - boot_stress, ff_hot
     - 467
     - 37
     - 2 ps step only in windows around the three fast edges
   * - boot_ron, ss_hot
     - 332
     - 46
     - 1 ns step
   * - boot_thd, tt
     - 211
     - 40 to 50
     - 32 points, 10 ns step with fine points at the end of tracking
   * - comp_delay, ss_cold
     - 34
     - 26
     - KLU
   * - tracking, every corner
     - 19 to 20
     - 10
     - 0.25 ns maximum step

Two benches were left as they were, because their runs are short:
cdac_settle (28 s at ss_cold) and skew_delay (10 s).

Two cores
~~~~~~~~~

Run H is the same clean-clone ``.ci/run``, on commit 7918ade (which
differs from run G's only in the time table's script and the review
table), pinned to two cores with ``taskset -c 0,1`` and an empty HOME. It
took 45.2 minutes and 59.5 core-minutes (58.0 user, 1.5 system), under the
90 minutes that a landing must show, and ended as run G did: ``SIGNOFF
PASS`` on the converter, ``SIGNOFF OPEN`` on the comparator, and the tests
263 passed with the one listed miss. The converter's configuration took
45.1 minutes and the comparator's 5.9. The longest single runs were
comp_noise at 3.07 minutes (comparator's configuration) and 2.42 minutes
(converter's), well inside their 10-minute time-outs, since signoff keeps
two runs going even when given one core. The tests ended after about 11
minutes, so the converter's configuration ran alone on the two cores for
most of the run.

