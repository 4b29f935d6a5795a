Results
=======

The figures come from one run of ``signoff run signoff/nemra_sar.toml`` on
the sources of commit 30154a2 in a clean clone, as CI runs it
(build/signoff/nemra_sar/spec/values.csv of that run). Every block was simulated from its schematic with estimated wire
loads. Nothing is drawn or extracted yet, and the real-number model is not
built, so no figure here is extracted or from the model.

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
     - 12.0
   * - ss_cold
     - 51 183 314 446 577 709 840 972
     - 0.31
     - 3.23
     - 11.2
   * - ss_hot
     - 52 183 315 446 577 708 840 971
     - 0.43
     - 3.05
     - 12.1
   * - ff_hot
     - 44 178 311 445 578 712 845 979
     - 0.31
     - 4.80
     - 18.7

The power row is judged at tt only. The codes and powers of ss_cold, ss_hot
and ff_hot were read from the logs of the same run. The positive gain error
is the attenuation of the array steps by the parasitic capacitance on the
top plates (about 3% of the array), which the straight-line fit removes.

power_up gives the same code for the first and second conversion after a
supply ramp at ss_cold and ff_hot in the same run. The codes themselves
(709 and 712) were read from signoff sim runs at commit bb3c2a8, before the
last change to the bootstrap switch.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - comp_offset offset sigma, 40 samples (mV)
     - 2.80
     -
     -
     -
   * - comp_delay decision_ns
     -
     - 2.18
     -
     -
   * - comp_noise noise_uv (estimate from .noise)
     - 211
     - 442
     - 239
     - 271
   * - skew_delay delay_ns
     - 0.95
     - 1.25
     - 1.33
     - 0.78
   * - skew_delay margin_ns
     - 0.51
     - 0.56
     - 0.76
     - 0.50
   * - cdac_settle settle_ns
     -
     - 10.04
     - 11.0
     -
   * - tracking tracking_ns
     - 58.8
     - 71.3
     - 95.3
     - 50.8
   * - boot_ron ron_max_ohm
     -
     -
     - 194.9
     -
   * - boot_stress vmax_v
     -
     -
     -
     - 1.936
   * - boot_thd worst_harmonic_dbc
     - -87.5
     - -87.0
     - -85.5
     - -87.7

An empty cell is a corner at which the row is not judged, so the sign-off
run does not simulate it. Runs of the comparator and switch benches at the
other corners, made with ``signoff sim`` while designing, are in
doc/failures.rst with the attempts that they belong to. The noise stretch
row (400 uV) is missed at ss_cold and gates nothing.

The comparator draws 6.4 uA from VDD at tt with a decision every clock
cycle (comp_delay, signoff sim while designing), about 7 uW at ten
decisions a microsecond. That is over its 5 uW share of the power budget,
because the wider input and intermediate pairs that hold the offset add
charge on F. The whole converter stays at 12.0 uW against the 120 uW limit.

Run time
--------

The whole-converter transient (dc_codes, 8.45 us of 427 MOS devices, 1,036
MIM capacitors and 36 wire estimates) runs on one ngspice thread. Timed with
``signoff sim signoff/nemra_sar.toml dc_codes --corner CORNER`` on commit
10726d6, four corners at once on the 8-core machine, it took 178 s at tt,
183 s at ss_cold, 178 s at ss_hot and 180 s at ff_hot, under the 4 minutes
that the plan allows. The whole sign-off run took 335 s.
