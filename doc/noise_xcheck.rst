Comparator noise: estimate and transient cross-check
====================================================

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the comparator's noise row is judged on an estimate that
comp_noise builds from ``.noise``. The estimate is compared here with a
transient in which the devices of the pre-amplifier, the intermediate pair
and the latch carry seeded noise currents, at tt and ss_cold.

The estimate
------------

comp_noise follows one decision of the comparator as sar_core drives it,
with the input at the value that balances the decision (the drawn
comparator has an offset of its own). Along that decision it measures two
things at 24 instants from the CLK1 edge to ``t_obs``, the time at which a
2 uV input has carried the LP-LN split to 1 mV:

- the sensitivity of the split at ``t_obs`` to a small differential charge
  on FP/FN, SP/SN or LP/LN, from two transients per node pair and instant
  (the charge with each sign), with the charge rescaled until the split
  stays between 0.2 and 20 mV;
- the drain noise density of every device at 1 GHz, from ``.noise`` on a
  copy of the comparator whose nets are all held at the transient's values
  at that instant. Seven sums of the hold sources' currents separate the
  pair, the intermediate pair, M7, M9, the CLK2 tails and the reset devices.

scripts/comp_noise.tcl integrates density times squared sensitivity over
time for each group and refers the result to the input through the split's
gain to the top-plate difference. The reset devices add the noise that they
leave on F, S and L when CLK1 rises, taken from ``.noise`` in the reset
state and weighted by the split's gain to each pair at the first instant.
The tracking kT/C of the two top plates is printed on its own (ktc_uv) and
is not part of noise_uv.

The transient cross-check
-------------------------

benches/noise_xcheck.sp runs the same comparator and input path with a
current source across each of M1 to M4, MK1, MK2 and M7 to M14. Each source
is a unit Gaussian stepped every 20 ps (trrandom), scaled by a PWL envelope
of that device's density from the comp_noise run at the same corner, from
0.5 ns before the reset state's snapshot to 1 ns after ``t_obs``. The
decision is the sign of LP-LN 1 ns after ``t_obs``. We count positive
decisions out of 50 at four inputs, the balance point plus -1.5, -0.5, 0.5
and 1.5 times the estimate, and scripts/noise_xcheck.tcl fits an erf by
maximum likelihood. The 95% interval of sigma is where the profile
likelihood stays within 1.92 of its peak. The random stream is the nominal
run's fixed seed, and the runs follow each other without a reset, so every
decision draws fresh values and a rerun repeats exactly.

Results
-------

Both methods were run on the schematic of the comparator and skew cell. The
estimate's parts are in uV at the input. The reset part is almost all
sampled noise, since the reset devices' own noise after release adds a few
uV at most.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - comp_noise preamp_uv
     - 171.3
     - 124.1
   * - comp_noise intermediate_uv
     - 107.9
     - 131.3
   * - comp_noise latch_uv
     - 227.8
     - 470.4
   * - comp_noise tail_uv
     - 622.8
     - 1551.5
   * - comp_noise reset_uv
     - 320.0
     - 556.7
   * - comp_noise noise_uv
     - 763.7
     - 1723.6
   * - transient sigma, uV
     - 782.0
     - 2048.5
   * - 95% interval, uV
     - 641.2 to 977.8
     - 1679.6 to 2625.6
   * - transient over estimate
     - 1.02
     - 1.19

The positive decisions out of 50 were:

.. list-table::
   :header-rows: 1

   * - Input (balance plus)
     - tt
     - ss_cold
   * - -1.5 times the estimate
     - 5
     - 6
   * - -0.5 times the estimate
     - 14
     - 21
   * - 0.5 times the estimate
     - 36
     - 35
   * - 1.5 times the estimate
     - 47
     - 46

The two methods agree within the factor of 1.5 at both corners, and the
transient reads higher at both. The fitted offsets of the transient (-38
and -297 uV) are small against its sigma.

At both corners most of the estimate comes from the CLK2 tails M11 and M12.
The split's sensitivity to charge on SP and SN peaks in the first 100 to
200 ps after the CLK2 edge, just as the tails turn on. With C1 and C2 at
5.5 um, F is still near 1 V at tt when CLK2 fires, so little of the input
has reached the latch by then.

Extracted cells
---------------

The same two steps were repeated with the comparator and skew cell
simulated from their extracted layouts (the sources of commit 6bd21ef,
signoff sim without ``--schematic``, outputs in
build/noise_xcheck/ext_estimate.CORNER and ext_decisions.CORNER). The
drawn skew cell fires CLK2 after F has collapsed, so both methods read far
less than on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - comp_noise noise_uv
     - 370.2
     - 332.4
   * - transient sigma, uV
     - 288.5
     - 375.9
   * - 95% interval, uV
     - 236.6 to 360.7
     - 300.6 to 481.8
   * - transient over estimate
     - 0.78
     - 1.13

The two methods agree within the factor of 1.5 here too. At tt the
estimate lies 28% above the transient, just over the top of its interval,
which errs on the safe side for the row.

Commands
--------

The runs were made on the schematic netlists in the working tree on top of
commit 860f680 (``Name the run of the power-up codes``), with C1 and C2 at
5.5 um by 5.5 um (build/spice/comparator.spice, md5 a9681f13). For each
CORNER of tt and ss_cold:

.. code-block:: sh

   signoff sim build/noise/xcheck.toml comp_noise_estimate --corner CORNER \
       --schematic --out build/noise/final/estimate.CORNER
   tclsh scripts/noise_xcheck.tcl sources \
       build/noise/final/estimate.CORNER/spec/comp_noise_estimate/CORNER/estimate.txt \
       build/noise_xcheck/sources.inc
   signoff sim build/noise/xcheck.toml noise_xcheck --corner CORNER \
       --schematic --out build/noise_xcheck/decisions.CORNER

These estimates were made while comp_noise injected each charge with one
sign only. The deck as it stands, with both signs, gave the same figures
within 0.05% (763.7 uV at tt and 1723.6 uV at ss_cold, in
build/noise/final2).

build/noise/xcheck.toml includes the sign-off configuration and adds the
two benches with their post scripts. ``make noise-xcheck`` writes the same
configuration to build/noise_xcheck/noise_xcheck.toml and runs the same
three steps. A cross-check takes about 12 minutes of one core, and the
corners run one after the other because the deck includes the one sources
file.

Limits
------

- Both methods use the thermal density at 1 GHz. Flicker noise, which moves
  slowly against a decision of about a nanosecond, is left out of both.
- The tail M5 is left out of both. Its noise is common to both sides and
  does not move the split of a balanced comparator.
- comp_noise injects a differential charge, so it assumes that each side's
  sensitivity mirrors the other's. The cross-check makes no such assumption.
- The cross-check uses comp_noise's densities, so an error in a density
  would show in both. It checks the sensitivities, their integration and the
  sampled part.
