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
with the input at the value that balances the decision (every comparator
has an offset of its own, up to about 18 mV over mismatch). The balance is
found by secant steps on the LP-LN split, which is continuous in the input.
Each step pairs the last two transients and takes their zero at the latest
instant where both splits are still within 50 mV, so every step sees more of
the regeneration than the last. Four to ten transients are usual, and the
search gives up after 14 or beyond 40 mV. ``t_obs`` is the first instant
after CLK2 at which the last pair's split has a gain of 2000 to the input,
and the pair gives that gain.

Along the balanced decision the deck measures two things at 12 instants from
the CLK1 edge to ``t_obs``. Half of their placement is even in time and half
follows the swing of TAIL, F, S and L, so they crowd where the devices
switch:

- the sensitivity of the split at ``t_obs`` to a small differential charge
  on FP/FN, SP/SN or LP/LN, from one transient per node pair and instant,
  taken against a reference transient that carries the same injection
  breakpoints at zero current. The charge aims at 15 mV of split and is
  rescaled once if the split falls outside 2 to 90 mV. The latch is linear
  well past that (a 90 mV response reverses its sign with the charge to
  0.1%);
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

A few details keep the estimate sound for any comparator:

- The differential input sits in sources of its own (vdp, vdn). An altered
  source value keeps six significant digits, so 0.9 V plus half the input
  moved in steps of 1 uV and the input in steps of 2 uV, as large as the
  test step with which the earlier deck measured the gain.
- Breakpoints alone move the split at ``t_obs`` by about 0.5 mV, so every
  injection is compared with a reference that has the same breakpoints.
- The ``.noise`` and ``ac`` analyses solve the stage without the ``.ic`` on
  the SR latch. With any input off zero, Newton needs more than ngspice's
  default 100 iterations there, and ngspice then falls back to a transient
  operating point after gmin and source stepping fail. The deck raises
  ``itl1`` to 1000, and scripts/comp_noise.tcl fails a run whose log shows a
  transient operating point, failed source stepping, a timestep too small or
  a singular matrix.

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

Both methods were run on the schematic of the comparator and skew cell, by
``make noise-xcheck`` on the working tree on top of commit 46beb74, with C1
and C2 at 5.5 um by 5.5 um (build/spice/comparator.spice, md5 a9681f13).
The estimate's parts are in uV at the input. The reset part is almost all
sampled noise, since the reset devices' own noise after release adds a few
uV at most.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - comp_noise preamp_uv
     - 152.6
     - 111.3
   * - comp_noise intermediate_uv
     - 87.1
     - 104.0
   * - comp_noise latch_uv
     - 220.5
     - 464.5
   * - comp_noise tail_uv
     - 588.4
     - 1419.4
   * - comp_noise reset_uv
     - 311.5
     - 539.2
   * - comp_noise noise_uv
     - 723.0
     - 1595.1
   * - transient sigma, uV
     - 638.0
     - 1992.2
   * - 95% interval, uV
     - 523.1 to 817.7
     - 1593.4 to 2553.5
   * - transient over estimate
     - 0.88
     - 1.25

The positive decisions out of 50 were:

.. list-table::
   :header-rows: 1

   * - Input (balance plus)
     - tt
     - ss_cold
   * - -1.5 times the estimate
     - 4
     - 5
   * - -0.5 times the estimate
     - 19
     - 16
   * - 0.5 times the estimate
     - 39
     - 38
   * - 1.5 times the estimate
     - 49
     - 42

The two methods agree within the factor of 1.5 at both corners. The
estimate lies inside the transient's interval at tt and just above its
lower end at ss_cold. The fitted offsets of the transient (-164 and -17 uV)
are small against its sigma.

The earlier deck, which bisected the balance and injected at 24 instants
with both signs, read 763.7 uV at tt and 1723.6 uV at ss_cold on the same
netlists, and its transients gave 782.0 and 2048.5 uV. The present deck
reads 5% and 7% lower. Most of the difference is in the preamp and
intermediate parts, whose integrands are flat and then fall within about
150 ps as F collapses, and 12 instants leave that edge to log-linear
interpolation, which under-reads it.

At both corners most of the estimate comes from the CLK2 tails M11 and M12.
The split's sensitivity to charge on SP and SN peaks in the first 100 to
200 ps after the CLK2 edge, just as the tails turn on. With C1 and C2 at
5.5 um, F is still near 1 V at tt when CLK2 fires, so little of the input
has reached the latch by then.

Extracted cells
---------------

The earlier deck was also run with the comparator and skew cell simulated
from their extracted layouts (the sources of commit 6bd21ef,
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

The two methods agreed within the factor of 1.5 there too. At tt the
estimate lay 28% above the transient, just over the top of its interval.
This pair has not been repeated with the present deck, which reads 342.5 uV
at tt and 319.7 uV at ss_cold on the extracted cells.

Commands
--------

``make noise-xcheck`` writes a configuration for each corner that includes
the sign-off configuration and adds the two benches with their post
scripts, and a copy of benches/noise_xcheck.sp that includes that corner's
own sources file. The two corners then run side by side, each in three
steps (CORNER is tt or ss_cold):

.. code-block:: sh

   signoff sim build/noise_xcheck/noise_xcheck.CORNER.toml comp_noise_estimate \
       --corner CORNER --schematic --out build/noise_xcheck/estimate.CORNER
   tclsh scripts/noise_xcheck.tcl sources \
       build/noise_xcheck/estimate.CORNER/spec/comp_noise_estimate/CORNER/estimate.txt \
       build/noise_xcheck/sources.CORNER.inc
   signoff sim build/noise_xcheck/noise_xcheck.CORNER.toml noise_xcheck \
       --corner CORNER --schematic --out build/noise_xcheck/decisions.CORNER

Each corner's output goes to build/noise_xcheck/CORNER.log.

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
