Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run
that made them, and all come from schematic simulation unless said
otherwise.

Converter and logic
-------------------

SAR logic hung ngspice
  The first d_cosim wrapper put all 49 logic outputs in one port. ngspice
  stopped at the first output event and never returned (100 s time-out on a
  3 us run). A sweep of port widths in a scratch deck hung at 33 bits and ran
  at 32. The wrapper now has three output ports of at most 18 bits, which the
  d_cosim instance lists in one vector, port after port and MSB first. A
  scratch deck with constant port values showed that order.

Inputs of the logic reversed
  With the clock on the first node of the input vector, the logic saw the
  comparator result as its clock. d_cosim maps the first node to the MSB of
  the port, so the input vector is now listed as cmp, rst_n, clk.

Model and transistor codes 2 LSB apart
  The first model_dc runs (``signoff sim`` at tt and ss_cold, drawn
  comparator and skew cell) read code_error_lsb = 2 at both corners, against
  the 1 LSB row. At tt the model gave 48 180 313 445 578 710 843 975 and the
  transistors 46 179 312 445 578 711 844 977. Replaying the transient's top
  plates through the model's charge equations agreed within 0.28 LSB at
  every decision, so the array and Q_p(V) were modelled well. The
  transistor comparator instead decided against the settled difference by up
  to 3 mV, always towards the sign of the input, so the converter's gain was
  about 0.4% above the model's. The kickback of the comparator's input pair
  on each top plate settles through the bottom-plate switches, and with
  WP = 12 um the VREFP path of group 8 has about three times the
  resistance of its VREFN path. The plate whose large groups sat on VREFP
  was kicked further, so the error grew with the input. Each try below is one
  run at the corners named:

  * WP four times wider (48 um for group 8), dc_codes at tt: 50 182 314 446
    577 709 841 973, 2 LSB the other way from the model.
  * WP twice as wide: 1 LSB at tt and ss_cold (dc_codes against the model
    codes above), but 2 LSB at ss_hot and ff_hot (model_dc), where the
    transistors now gave the smaller gain.
  * WP four times and WN twice as wide, so that both reference paths settle
    well inside the integration time: model_dc reads 1 LSB at each of the
    four corners (transistor codes 48 181 313 445 578 710 842 975 at tt).

  The last sizing is kept. The drivers now draw about 1 uW more from VDD.

Comparator and skew cell
------------------------

Intermediate pair in series above the latch pfets
  The first topology put MK1 and MK2 in series above the latch pfets. The
  decision came out with the wrong sign and the outputs hung near 0.86 V at
  ss_cold, because coupling from F through MK's gate-drain capacitance
  outweighed its conduction. The topology was dropped.

Intermediate pair between latch pfet and output
  With MK between the latch pfet and the output the sign was again reversed
  at +-1 mV and +-0.1 mV, since coupling and conduction oppose each other
  there. The comparator now follows the unbalanced-clock paper (Varshney and
  Nagaria, Sec. 2), with MK discharging the sources of the latch nfets.

Integration longer than the skew delay
  In the first cut of that form every offset search of comp_offset ended at
  its +-30 mV limit. T_int was 1.06 ns against a skew delay of 1.25 ns at
  ss_cold, and the CLK2 tails then pulled the latch sources to ground and cut
  MK off, so the latch decided on its own mismatch. An lvt input pair, a
  2 um tail, 2 um latch nfets and 1/0.5 CLK2 tails brought T_int to 0.60 ns
  at ss_cold.

Noise estimate with no latch gain
  The first comp_noise held its latch copy at the peak F level with CLK2 low.
  There MK sits in subthreshold and the latch pfets are nearly off, so the
  gain from F was 0.43 and fell off above 100 MHz, and the integral to
  1/(2 T_latch) summed noise where the gain had gone. The bench read 1185,
  5055, 1535 and 618 uV at tt, ss_cold, ss_hot and ff_hot. It also divided a
  noise referred to one F node by a gain on the F difference, and took the
  gain from the F peak although F has collapsed by the CLK2 edge at every
  corner. The latch part now uses the LP-LN split at the CLK2 edge per mV of
  input, measures the latch's output noise in two held copies (MK only, and
  with the CLK2 tails on), and integrates to 10/(2 pi tau) with the latch
  time constant from the same transient. On the unchanged first cut it reads
  306, 466, 357 and 412 uV.

Noise bench transient
  The held copies stopped the transient with "timestep too small" on some
  runs while they were kept in reset. They are now unpowered during the
  transient and biased for .noise only.

Offset sigma over 5 mV
  Each attempt ran comp_offset at tt (signoff sim, schematic), with the
  number of fixed-seed samples given.

  1. First cut, input pair nfet_01v8_lvt 8/0.5 nf=4: 6.4 mV (8 samples),
     then 5.60 mV (40 samples).
  2. MK 4/0.5, M9 and M10 2 um wide, latch nfets L 0.5, pair 16 um, MIM 3x3
     on F: 10.5 mV (8 samples) and decision 2.47 ns at ss_cold. Larger latch
     devices loaded the latch nodes, so less of the pre-amplified difference
     arrived before CLK2. Reverted.
  3. Pair 16/0.5 nf=8 with latch nfets 4 um and CLK2 tails 2 um: the skew
     delay rose to 1.81 and 1.93 ns at ss_cold and ss_hot, over the 1.5 ns
     row, because the wider tails loaded the last skew stage. Dropped.
  4. Pair 16/0.5 nf=8 with latch nfets 4 um: latch gain at the CLK2 edge 1.48
     at ss_cold and noise 805 uV there. Dropped.
  5. Pair 16/0.5 nf=8 alone: 5.27 mV (40 samples). Kept until attempt 8.

  A sensitivity run at tt (10 mV on one gate) gave 10.0 mV of input offset
  for M1, 2.37 for MK1, 2.57 for M7, 1.43 for M11, 0.31 for M9 and 0.07 for
  M13. Weighted by the kit's mismatch coefficients, MK1 and MK2 (lvt pfets,
  the worst-matched devices of the kit) carried about 5 mV and the pair
  2.7 mV. F fell to ground within 0.5 ns of CLK1 because the pair ran at high
  overdrive, so the pre-amplified difference was lost before the latch took
  it and the gain that divides MK's offset was only about 3.6.

  The next attempts were screened with fixed gate shifts at tt in scratch
  decks, then confirmed with comp_offset.

  6. Tail M5 1/0.15: MK's share fell but the split at the CLK2 edge fell
     from 18.8 to 7.5 mV, so the CLK2 tails took over (estimate 4.3 mV).
     With the tails at 2/1 to match, the skew delay rose to 2.06 ns at tt.
     Dropped.
  7. Tail M5 1/0.15, MK 6/0.35, pair 24/0.5 nf=12: the split at the CLK2
     edge turned negative at ss_cold (-1.6 mV), so the latch would no longer
     see the pre-amplified sign in time. Dropped.
  8. Tail M5 1.5/0.15, MK 6/0.35, pair 24/0.5 nf=12: 2.50 mV (16 samples)
     and 2.80 mV (40 samples), with the split at the CLK2 edge 3.1 mV per mV
     at ss_cold. Kept. The row (5 mV) and the stretch row (3 mV) are met.

Noise figure lost at ff_hot
  With the larger gain of attempt 8 the latch split was already 93 mV at the
  CLK2 edge at ff_hot, past the VDD/32 level where comp_noise starts its
  measure of the latch time constant, so the run gave no figure. In that
  case only, the transient is now repeated at 0.1 mV input to measure the
  time constant (75 ps, with the split linear at 9.3 mV). The gain still
  comes from the 1 mV run, and the figure is still void if the split is past
  VDD/32 even then.

Skew delay over 1.5 ns on the real clock path
  Once the comparator benches drove sar_core itself, CLK1 came from the kit
  clock buffer with its wire estimate and CLK2 carried the 3 fF estimate of
  sar_core. skew_delay then read 1.23, 1.64, 1.72 and 1.00 ns at tt,
  ss_cold, ss_hot and ff_hot (signoff sim, schematic), over the 1.5 ns row
  at both slow corners. The last stage drove the two CLK2 tails through a
  W 0.42 um, L 1 um starving pair, so its slow edge set most of the delay
  and moved with every femtofarad on CLK2. Stage 4 now starves through
  1/0.5 devices, stages 1 to 3 through L 0.8 um, and the inner nodes carry
  0.5 fF wire estimates until drawing. CLK2 in sar_core went to 4 fF. With
  the schematic cells that gave 0.77, 1.04, 1.06 and 0.63 ns.

Drawn comparator offset
  With both drawn cells extracted, the nominal comparator (no mismatch)
  read -11.9 mV at ss_cold in comp_offset (signoff sim with --samples 0),
  against -0.007 mV on the schematic. The extracted comparator with the
  schematic skew cell read
  -3.38 mV, and the extracted skew cell with the schematic comparator
  -0.007 mV. The drawn skew cell was slower (1.25 ns against 1.04 ns at
  ss_cold), so F had collapsed 0.48 ns before CLK2 and the latch resolved
  on its own asymmetries with little pre-amplifier gain behind it. Two
  changes brought it down:

  1. C1 and C2 grew from 4 um to 5.5 um a side, so T_int at ss_cold rose
     from 0.77 to 1.12 ns against 1.24 ns of skew: -1.71 mV at ss_cold.
  2. Equalising one group of extracted couplings at a time in a copy of the
     extracted netlist showed that the latch cross-coupling tracks set the
     offset (LN saw 0.23 fF from the F lines, LP 0.04 fF). The latch
     cross-coupling now twists at the axis and the input pair's gate and F
     buses swap halves the same way: +0.081 mV at ss_cold and +0.110 mV at
     tt, with the decision at ss_cold in 2.28 ns.

Comparator noise over 600 uV
  The old comp_noise read 442 uV at ss_cold, but a transient estimate with
  every device's noise injected read 1066 uV there. comp_noise became the
  time-varying estimate of doc/noise_xcheck.rst. Each attempt below ran
  comp_noise at the four corners (signoff sim).

  1. The real input path, the re-centred skew cell and C1/C2 at 5.5 um, with
     both cells simulated from their schematics: 764, 1724, 834 and 744 uV
     at tt, ss_cold, ss_hot and ff_hot. At ss_cold the schematic skew cell
     fired CLK2 at 1.04 ns, before F collapsed at 1.12 ns, so the CLK2 tails
     M11 and M12 fed noise into SP and SN while little of the input had
     reached the latch (tail part 1551 uV).
  2. The same sizes with both cells drawn and extracted: CLK2 at 1.24 ns
     and T_int 1.13 ns at ss_cold, and 370, 332, 427 and 341 uV. The row is
     met at every corner. The stretch row (400 uV) is missed at ss_hot, and
     the tails are still the largest part at every corner.

  The figure depends on CLK2 coming just after F has collapsed. The skew
  margin is 0.11 ns at ss_cold, so a change that moves the skew delay or
  T_int must be followed by comp_noise at every corner.

Offset search clipped at its range
  comp_offset returned the end of its +-30 mV range for an offset beyond it
  (a planted 40 mV gate shift read -29.99 mV), which would have shrunk the
  sigma row. The deck now prints no figure when the final bracket touches
  the range, and checks its CLK1 edge.

Decision-time bench fooled by its own preset
  Each timed copy started with its SR latch holding the opposite of the
  right answer. The latch state loads the comparator a little unevenly, so
  in a noiseless run a comparator with 0 mV input, or with its intermediate
  pair cut, flipped both copies and read 2.1 ns. Two held copies with the
  same presets and the opposite inputs must now keep their state, and both
  cases give no figure (tests/comp_delay.test).

Bootstrap switch
----------------

Bottom plate below ground at the start of tracking
  boot_stress read 2.45 to 2.47 V on MPU and MK and 2.02 V on MI at ff_hot.
  The gate charge was drawn from the bootstrap capacitor while its bottom
  plate floated, so that plate and MTG's gate fell to about -0.55 V. A
  second capacitor (C2) from the bottom plate to VSS absorbs the charge and
  holds the dip to -0.02 to -0.17 V.

Gate lagging the capacitor at the end of tracking
  MI and MPD saw 1.97 V between gate and the bottom plate at ff_hot, because
  the bottom plate was pulled down faster than the gate discharged. MCB was
  made minimum size and C2 slows the plate, which brought the two devices to
  1.82 V and 1.91 V.

Cascode drain-source voltage
  MG1 saw 2.16 V at ff_hot while MG2 pulled the discharge node to about 1 V
  with the gate still at 3.1 V. MG1 became an lvt device of 2 um and MG2 was
  lengthened to 0.5 um, which gave 1.94 V at ff_hot. It still reads 2.10 to
  2.21 V at tt and at the slow corners, because a cascode gated at VDD
  cannot hold that node high enough when the threshold is high.

Control nodes over the rails
  SB, SI, MTG's gate and the discharge node overshoot the rails by 0.05 to
  0.13 V at the fast edges of the buf_2 driver, which leaves no room under
  1.95 V at 1.89 V. Larger INV1 and MXP brought boot_stress at ff_hot from
  2.07 V to 2.00 V, but these figures came from the faulty bench below.

boot_stress read low
  At a 50 ps time step ngspice's trapezoidal integration rang at about 40 ps
  on the control nodes and hid their real overshoot. On the circuit of the
  previous entry at ff_hot the bench read 2.000 V at 50 ps, 2.053 V at 5 ps,
  2.055 V at 2 ps and 2.055 V at 1 ps. Gear at 50 ps read 1.940 V, which
  understates the peak. The bench now caps the step at 2 ps. The converged
  figures of that circuit were 2.125 V at tt, 2.223 V at ss_cold, 2.165 V at
  ss_hot and 2.053 V at ff_hot.

MTG and MCT at ss_cold
  At the end of tracking MTG turned off early at ss_cold, where the pfet
  threshold is near 1.1 V, while the capacitor's top was still boosted, so
  MTG and MCT saw 2.15 V. A wider MCB (attempt 2 below) now grounds the
  bottom plate fast enough that CT falls with the gate.

Stress over 1.95 V
  The attempts below ran a copy of the cell at a 5 ps step, each building on
  the one before unless dropped. Figures are boot_stress vmax_v.

  1. Cascode split in two, MG1 gated by CT and a new MG3 gated by VDD:
     2.052 V at ff_hot (MG2, kicked by X) and 2.073 V at ss_cold (MG1 and
     MTG, because the gate fell while CT was still boosted).
  2. MCB widened to 1 um, then 2 um, so the bottom plate is grounded within
     about 1 ns and C1 pulls the gate and CT down together: 2.025 V at
     ff_hot and 1.882 V at ss_cold.
  3. MIP narrowed to 0.42 um for a slower SB edge: 1.978 V at ff_hot (MPD
     and MK, P kicked above VDD).
  4. INV2 at L 0.35 um: 2.134 V from SI undershoot. Dropped.
  5. MG1 regular and MG3 lvt: 1.978 V, MG3 no longer the worst.
  6. MIN narrowed to 0.42 um: 1.971 V at ff_hot, 1.826 V at ss_cold.
  7. MIP2 at L 0.3 um and MXP at 0.42 um: 2.016 and 2.026 V. Dropped.
  8. 8 fF MIM from P to VDD (C5): 1.960 V.
  9. 8 fF MIM on X (C6) and on SI (C7): 1.936 V at ff_hot.

  Through signoff at a 2 ps step the final cell reads 1.842, 1.805, 1.756
  and 1.936 V at tt, ss_cold, ss_hot and ff_hot, and the row is met.

Sampled distortion at ss_hot
  The first boot_thd run (bin 31 of 64 at 1 MS/s, -1 dBFS) read -66.58 dBc
  at ss_hot against -70 dBc, with the 3rd harmonic worst at every corner
  (-70.14, -73.97 and -70.21 dBc at tt, ss_cold and ff_hot). At 15.6 kHz the
  same bench read -81.6 dBc, so the error grew with input slope. The
  turn-off instant moved with VIN: at ss_hot the gate reached VIN + 0.6 V
  2.73 ns after SAMPLE fell at 0.3 V and 0.96 ns at 1.5 V. Once CB was
  grounded, MPD still held P low against the minimum-size MPU, so MTG kept
  the gate on C1 and the current-limited discharge stack had to pull down
  all of C1 at low inputs. The attempts were screened in plain ngspice with
  signoff's decks and corner headers.

  1. MPD at L 1 um: -82.99 dBc at ss_hot, stress unchanged. Dropped, less
     margin than attempt 2 and a slower path from CB to P while tracking.
  2. MPU widened from 0.42 to 1 um: -85.29 dBc at ss_hot. Kept. P now rises
     as soon as SI falls, so MTG releases the gate right after CB is
     grounded for every input.
  3. MPD at L 1 um with MG2 at 1 um: -89.06 dBc, but boot_stress rose to
     1.945 V at ff_hot. Dropped.
  4. MPD at L 1 um with MPU at 1 um: -84.84 dBc. Dropped, no gain over 2.

  Through signoff the kept cell reads -87.49, -86.95, -85.53 and -87.74 dBc
  at tt, ss_cold, ss_hot and ff_hot, and boot_stress and boot_ron are
  unchanged.

Benches too slow on the real load
  With sar_core in place of the 2.9 pF stand-in, the bootstrap benches
  simulate about 400 MOS devices instead of 35, and a 60 ns slice of
  boot_stress at its 2 ps step took 79 s against 17.6 s for 200 ns before
  (ff_hot, signoff sim, schematic bootstrap switch). The whole bench would
  have run close to an hour. KLU gained
  10% and bypass nothing. boot_stress now starts in hold with the
  bootstrap capacitors charged by the operating point and the top plates
  at the last samples (0.3 V and 1.5 V by .ic), steps the inputs to the
  other ends and runs one tracking phase, so both step directions and both
  ends of tracking are seen in 420 ns: 1.933 V at ff_hot against 1.936 V
  on the old bench. boot_thd moved from a 100 ps to a 1 ns step after a run
  at tt on the real load read -88.54 dBc at 100 ps (37 minutes) and
  -85.56 dBc at 1 ns (6 minutes).

Capacitor array and switch
--------------------------

lvt pfet length
  The VREFP devices at L = 0.15 um gave "could not find a valid modelname".
  The kit's pfet_01v8_lvt starts at 0.35 um, which the devices now use.

Switch parameters missing from the netlist
  The first netlist of cdac_switch had no WP, WN or WM on its .subckt line,
  so instances with widths did not run. xschem writes the symbol's format
  tokens on a top-level .subckt line, so the defaults now stand there.

Verification
------------

CI over its time budget
  A clean-clone ``.ci/run`` with an empty HOME took 32 minutes and 195
  core-minutes on 8 cores and failed, because comp_noise at tt in the
  comparator's configuration reached its 10-minute time-out while the tests
  and both configurations shared the cores. Pinned to two cores it failed
  after 173 minutes. Three causes stood out when each bench was timed alone
  at one corner: comp_noise made about 160 transients a run (150 s at
  ss_hot), boot_stress ran at a 2 ps step (467 s at ff_hot) and dc_codes at
  a 0.2 ns step (174 s at tt), and every configuration and the tests asked
  for every core at once, so on two cores each simulation ran at a third of
  its speed against a wall-clock time-out. The benches were made cheaper
  without dropping a row, corner, sample, fault or test (doc/results.rst,
  CI time), and ``make check`` now gives each of its three jobs its own
  share of the cores. Run G of the datasheet then took 12.3 minutes and
  59.3 core-minutes on 8 cores.

Noise estimate void on comparators with offset
  Over six mismatch samples each at ss_cold and ss_hot, seven comp_noise
  runs gave no figure. Two faults were found in the deck:

  * The input was set by altering vp and vn to 0.9 V plus half the input,
    and an altered value keeps six digits, so each source moved in 1 uV
    steps. That is as large as the 2 uV test input that set the gain, and
    the breakpoints of the injection sources moved the split at t_obs by a
    further 0.5 mV, so the balanced run could sit several millivolts of split
    away from balance and the gain came out negative. The bisection's
    ±10 mV bracket was not checked either, and on a copy with 10 mV of
    offset the old deck stopped at 9.985 mV and read a gain of about 520
    against 2200 without an error.
  * The ``.noise`` and ``ac`` analyses solve the operating point without the
    ``.ic`` on the SR latch, and with any input off zero Newton needs more
    than 100 iterations there. ngspice then fell back to a transient
    operating point, which at a 1 kHz start runs 100 us and never finished
    in time. On a copy with C1 and C2 doubled it read a sampled part of 35 V
    from the fallback state.

  The differential input now sits in sources of its own, the balance is a
  secant search on the continuous LP-LN split, the operating point gets
  1000 iterations, and scripts/comp_noise.tcl gives no figure when run.log
  shows a transient operating point, failed stepping, a timestep too small
  or a singular matrix. A test plants ±10 mV of offset and gets the nominal
  noise within 4%, and the row noise_mismatch holds ten mismatch samples at
  ss_hot, whose balances ran from -6.9 to +7.3 mV in run G of the
  datasheet.

Sampled distortion read through the time step
  boot_thd ran at a 1 ns step since the real load made a 100 ps step too
  slow (Bootstrap switch, above), and read -82.55 dBc at tt. With time
  points forced below 100 ps only around the end of tracking and a 10 ns
  step elsewhere, a 32-point record reads -89.20 dBc at tt against
  -89.19 dBc for a 100 ps step throughout (868 s, ``signoff sim`` at tt).
  The 1 ns record's spectrum was full of spurs at -89 to -98 dBc in the odd
  bins, so most of the old tt figure was step error.
