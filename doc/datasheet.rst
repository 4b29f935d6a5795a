nemra-sar datasheet
===================

nemra-sar is a 10-bit, 1 MS/s fully differential SAR ADC, delivered as hard
IP for SKY130 wearable chips that share one converter between biopotential
and PPG channels. It runs from one 1.71 to 1.89 V supply and a bench
reference, with no trim, so every figure below is untrimmed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Resolution
     - 10 bits, offset binary
     -
   * - Sample rate
     - 1 MS/s from a 16 MHz clock, 16 cycles a conversion
     -
   * - Full scale
     - ±1.2 V differential, one LSB is 2.34 mV
     -
   * - SNDR at 497.8 kHz, -1 dBFS
     - 60.2 dB at tt, 59.7 dB at ss_hot
     - model
   * - Power at 1 MS/s, with reference current, without logic
     - 16.7 uW at tt
     - extracted
   * - Walden figure of merit, without logic
     - 20 fJ per conversion step at tt
     - extracted and model
   * - Comparator offset sigma
     - 4.43 mV at tt (40 samples)
     - extracted
   * - Area of the drawn cells
     - comparator 799 um2, skew cell 73 um2 (the array is not drawn yet)
     - layout

The figures of this summary come from run G, except the areas, which are
those of the drawn layouts. The runs are listed under Runs at the end.
"Extracted" means that
the comparator and the skew cell ran from their drawn layouts
(capacitance only) while the bootstrap switches, the arrays with their
switches and the kit cells ran from their schematics with estimated wire
loads. signoff labels such rows "schematic", because not every block in
them is drawn. "Model" means the real-number model, whose parameters come
from block simulations at the same corner in the same run.

Design
------

The two inputs are sampled onto the top plates of two binary arrays of
sky130_fd_pr__cap_mim_m3_1 units (512 units of 1.5 by 1.5 um on each side,
about 2.8 pF at tt) through bootstrapped nfet switches. The bottom plates then
move between VREFP, VCM and VREFN, and because the two top plates move in
opposite directions, the comparator sees the 0.9 V input common mode for
the whole conversion. Each bit is decided by an unbalanced-clock double-tail
comparator. CLK1 fires its pre-amplifier, an intermediate cross-coupled pfet
pair passes the pre-amplified difference into the latch, and CLK2, a copy of
CLK1 delayed by the current-starved skew cell, fires the latch. An SR latch
of two kit nand2 cells holds each decision for the SAR logic, which is
synthesisable SystemVerilog.

::

   VINP --[bootstrap_switch]--+-- TOPP -------------------+ INP
                              |                           |
                   [cdac: cdac_array + 10 cdac_switch]    |
                              ^ upp/dnp                [comparator]--OUTP/OUTN--[nand2 SR latch]-- cmp
                              |                           |   ^ CLK1  ^ CLK2                     |
                   [cdac: cdac_array + 10 cdac_switch]    |   |       |                          v
                              ^ upn/dnn                   |   |  [skew_cell]                [sar_logic]
   VINN --[bootstrap_switch]--+-- TOPN -------------------+ INN                                   |
                                                              |                                   |
   CLK --[and2 with cmp_en]--[clkbuf_4]-- CLK1 ---------------+         sample, cmp_en, up/dn <---+

There is no feedback amplifier and no self-biased block. The skew cell's
starving gates sit at the rails, so it has no zero-current state, and the
comparator and the switches are clocked. The converter therefore has no
stability or start-up row. Start-up is shown instead by the power_up row,
which ramps the supply from 0 V, releases reset two cycles after the clock
starts and requires the first code to equal the second at ss_cold and
ff_hot.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - VDD (V)
     - 1.71
     - 1.8
     - 1.89
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - VREFP, VCM, VREFN (V)
     -
     - 1.2, 0.6, 0
     -
   * - Input common mode (V)
     -
     - 0.9
     -
   * - Each input (V)
     - 0.3
     -
     - 1.5
   * - Source resistance of each input (ohm)
     -
     - 200
     -
   * - CLK (MHz), 50 ohm source, 1 ns edges
     -
     - 16
     -

The references come from the bench. The corners that every row is judged
at are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, res and cap high), ss_hot
(1.71 V, 85 C, res and cap high) and ff_hot (1.89 V, 85 C, res and cap low).

Ports
-----

The analog top, sar_core, holds every analog block and the kit cells between
them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - VREFP, VCM, VREFN
     - reference
     - 1.2 V, 0.6 V and 0 V
   * - VINP, VINN
     - analog in
     - each 0.3 to 1.5 V about 0.9 V
   * - CLK
     - in
     - 16 MHz clock
   * - SAMPLE_IN, CMP_EN_IN
     - in
     - from sar_logic, through kit buffers
   * - UPP[8:0], DNP[8:0], UPN[8:0], DNN[8:0]
     - in
     - bottom-plate controls from sar_logic, group 8 is the 256-unit group
   * - CMP
     - out
     - SR latch output, 1 when INP > INN

sar_logic is clocked on the falling edge of clk.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 16 MHz
   * - rst_n
     - in
     - active low, released through two synchronising flops
   * - cmp
     - in
     - decision from sar_core
   * - sample, cmp_en
     - out
     - tracking, and the gate of CLK into CLK1
   * - up_p, dn_p, up_n, dn_n [8:0]
     - out
     - bottom-plate controls, never up and dn of one group together
   * - dout[9:0]
     - out
     - result, offset binary, 0 at -FS
   * - eoc
     - out
     - high for one cycle; the host takes dout on its rising edge

Timing
------

Each conversion takes 16 cycles of 62.5 ns. A cycle starts at a falling
edge of clk, where the logic acts, and the comparator fires on the rising
edge half a cycle later.

.. list-table::
   :header-rows: 1

   * - Cycle
     - sample
     - cmp_en
     - Action
   * - 0 to 3
     - 1
     - 0
     - track, every bottom plate at VCM
   * - 4
     - 1, falls at the end
     - 0
     - end of tracking
   * - 5
     - 0
     - 1
     - compare bit 9 with the array at rest
   * - 6 to 14
     - 0
     - 1
     - move group 8 to 0 after each decision, compare bits 8 to 0
   * - 15
     - 0, rises at the end
     - 0
     - dout takes the new word, the plates return to VCM
   * - 0 of the next conversion
     - 1
     - 0
     - eoc high

dout changes one cycle before eoc rises and only while eoc is low::

      cycle          14            15            0             1
      clk       \______/------\______/------\______/------\______/------\_
      sample    ____________________________/-----------------------------
      dout      ==============X== word n =================================
      eoc       ____________________________/-------------\_______________

A reset that lands while eoc is high ends eoc early and clears dout at that
instant, after the host has taken the word on the rising edge. A valid flag,
cleared by reset and set at the first bit-0 capture, gates both the dout
update and eoc, so the first eoc after the release of rst_n comes at least
17 cycles later and carries a converted word. During reset the converter
holds (sample low, plates at VCM, cmp_en low), so the bootstrap capacitors
charge and the first conversion starts with a full tracking phase.

The comparator decides within 2.28 ns of CLK1 at ss_cold, the
logic's array outputs are valid 2.4 ns after the falling edge at
the slow Liberty corner, and the largest group settles to 0.25 LSB in
5.6 ns at the worse of ss_cold and ss_hot, all inside the 31.25 ns low
half-period.

Results
-------

The figures come from one run of ``.ci/run`` (run G under Runs). Each
row is judged at the corners given in its column, and an empty cell is a
corner at which the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Comparator offset sigma, 40 samples (mV)
     - at most 5 (stretch 3)
     - 4.43
     -
     -
     -
     - extracted
   * - Decision time at 1 mV (ns)
     - at most 4
     -
     - 2.28
     -
     -
     - extracted
   * - Comparator noise, estimate from .noise (uV)
     - at most 600 (stretch 400)
     - 342
     - 320
     - 411
     - 330
     - extracted
   * - Largest code error from the eight-input fit (LSB)
     - 1 at tt, 2
     - 0.39
     - 0.46
     - 0.46
     - 0.31
     - extracted
   * - Gain error of the fit (%)
     - within ±10
     - 3.89
     - 3.17
     - 3.10
     - 4.80
     - extracted
   * - Power at 1 MS/s without logic (uW)
     - at most 120 at tt
     - 16.7
     - 15.5
     - 16.5
     - 23.7
     - extracted
   * - SNDR, 497.8 kHz at -1 dBFS (dB)
     - at least 55
     - 60.20
     - 60.21
     - 59.67
     - 60.14
     - model
   * - SFDR of the same record (dB)
     -
     - 75.6
     - 79.3
     - 78.7
     - 74.9
     - model
   * - Model against transistor codes (LSB)
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - model and extracted
   * - Skew delay CLK1 to CLK2 (ns)
     - 0.5 to 1.5
     - 0.91
     - 1.24
     - 1.26
     - 0.73
     - extracted
   * - Skew delay less the integration time (ns)
     - at least 0
     - 0.23
     - 0.11
     - 0.37
     - 0.30
     - extracted
   * - Group 8 settling to 0.25 LSB (ns)
     - at most 25
     -
     - 5.50
     - 5.62
     -
     - schematic
   * - Tracking to 0.1 LSB after a 2.4 V step (ns)
     - at most 280
     - 58.8
     - 71.3
     - 95.3
     - 50.9
     - schematic
   * - First code after a supply ramp less the second (LSB)
     - 0
     -
     - 0
     -
     - 0
     - extracted
   * - Array INL, mean + 3 sigma of 20 samples (LSB)
     - at most 0.43
     - 0.11
     -
     -
     -
     - schematic
   * - Switch on-resistance, largest over 0.3 to 1.5 V (ohm)
     - at most 500
     -
     -
     - 194.2
     -
     - schematic
   * - Switch gate, drain and source pair voltage, full-scale steps (V)
     - at most 1.95
     -
     -
     -
     - 1.933
     - schematic
   * - Worst harmonic of the sampled sine (dBc)
     - at most -70
     - -89.2
     - -88.8
     - -85.8
     - -90.6
     - schematic

"Extracted" rows ran the comparator and the skew cell from their layouts
and every other block from its schematic. The noise row of the comparator's
own configuration read 318 to 406 uV over the four corners in the same run,
and each of ten mismatch samples at ss_hot read 384 to 455 uV (row
noise_mismatch, extracted, limit 600 uV).
The model's rows take every parameter from block simulations in the same
command at that corner: Q_p(V) from sar_core with its top plates swept over
0.3 to 1.5 V, the group capacitances of one fixed-seed mismatch sample of
both arrays (seed 11, largest group deviation 0.26 to 0.29%), the nominal
comparator's offset (0.05 to 0.15 mV) and its noise by the comp_noise
method. The SNDR budget at tt is quantization 651 uV (less than 677 uV
because the positive gain error widens the LSB at the input), the
comparator 342 uV and kT/C 54 uV.

The logic's rows are met too: its self-checking testbench around the model
(1295 conversions across and beyond full scale, 96 reset cases) counts no
failure, its reset test no unknown output, and the stock OpenROAD flow on
sky130hd routes it with no violation, 0.358 ns of setup slack and 0.087 ns
of hold slack at the slow and fast Liberty corners with a 5% derate. The
kit has no Liberty at 1.71 V or 1.89 V, so the flow takes ss at -40 C and
1.60 V and ff at -40 C and 1.95 V. The placed logic covers 3072 um2 of
standard cells.


Power by block
--------------

Power at tt, 1 MS/s, from ``make power-split`` (run B). It runs dc_codes
with each block's VDD through its own ammeter, and the references through
their own sources.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
     - Share of the budget (uW)
   * - Array switching, from VREFP and VCM
     - 1.22
     - 40
   * - Comparator
     - 10.11
     - 5
   * - Bootstrap switches
     - 0.64
     - 15 for these five
   * - Skew cell
     - 0.97
     -
   * - Bottom-plate drivers (cdac_switch from VDD)
     - 1.71
     -
   * - Clock gate, CLK1 driver, sample and cmp_en buffers
     - 1.88
     -
   * - SR latch
     - 0.15
     -
   * - Total
     - 16.69
     - 120 limit

The blocks add up to the 16.69 uW that dc_codes read at tt in run A from
its three sources alone. Run B used dc_codes at its earlier 0.2 ns step,
and run G, at a step of up to 2 ns, reads 16.71 uW.

The comparator draws twice its share of the budget. Its power was not split
further. C1 and C2, the 5.5 um MIM capacitors on F+ and F- that the noise
row needed (doc/failures.rst), account for about 4.5 uW by C·VDD² at each
of the ten decisions, an estimate from their drawn size. The total stays at
14% of the limit.

The logic is not included. The flow's vectorless estimate for it (default
switching activity) is 79 uW at the slow Liberty corner and 119 uW at the
fast one, which would dominate the converter's power, so a measured
activity is needed before the logic's power is quoted.

Figure of merit
---------------

The Walden figure of merit is P / (2^ENOB · fs), with ENOB = (SNDR -
1.76 dB) / 6.02 dB from the model's SNDR and P from the transistor runs,
without the logic.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - ENOB (bits)
     - Power (uW)
     - FOM (fJ per step)
   * - tt
     - 60.20
     - 9.71
     - 16.7
     - 20.0
   * - ss_cold
     - 60.21
     - 9.71
     - 15.5
     - 18.5
   * - ss_hot
     - 59.67
     - 9.62
     - 16.5
     - 21.0
   * - ff_hot
     - 60.14
     - 9.70
     - 23.7
     - 28.5

Input range
-----------

The top-plate parasitic (about 110 fF a side) attenuates every array step,
so the gain error is positive and the codes reach 0 and 1023 before ±1.2 V.
The range over which no code clips was measured with the noiseless model at
each corner (model_dc, run G), by halving towards the input at which the
code first leaves 0 and first reaches 1023.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest input without code 0 (mV)
     - Highest input without code 1023 (mV)
   * - tt
     - -1151.4
     - 1151.7
   * - ss_cold
     - -1160.2
     - 1160.3
   * - ss_hot
     - -1160.1
     - 1160.3
   * - ff_hot
     - -1140.0
     - 1140.3

The transistor runs agree: the gain error of dc_codes's straight-line fit
in the same run (3.89% at tt, 3.17% at ss_cold, 3.10% at ss_hot, 4.80% at
ff_hot) puts full scale at ±1155, ±1163, ±1164 and ±1145 mV, within 5 mV
of the model's ranges. A -1 dBFS sine (±1.07 V) stays inside every range. Each input may swing
from 0.3 to 1.5 V. At the ends of that range the bootstrap switch sees its
largest stress when the input steps from one end to the other between two
samples, which boot_stress applies both ways at ff_hot (run G, schematic):
the largest voltage between any two of gate, drain and source of any
device, or across any capacitor, is 1.933 V (MG2 and the small
capacitors' nodes), against the 1.95 V limit of the kit's 1.8 V devices,
and the input dummies see 1.50 V. Pairs with the body are not included.
The nfets' bodies are on VSS, while the boosted gates of MS, MI, MPD and
MG1 reach about VIN + VDD. The on-resistance
over the range is 166.6 to 194.2 ohm at ss_hot (run E, and 194.17 ohm
largest in run G).

Clock stop during tracking
--------------------------

If the clock stops while sample is high, the boosted gates of the sampling
switches float on their bootstrap capacitors and droop through leakage.
``make clock-stop`` (run C) converts +1045.1 mV three times at ff_hot,
where leakage is largest, and stops the clock for N whole cycles in cycle 1
of the second conversion's tracking phase, with the clock low. The first
and third codes were 979 in every run.

.. list-table::
   :header-rows: 1

   * - Stop (us)
     - Droop of the P gate (mV)
     - Droop of the N gate (mV)
     - Code after the stop
   * - 20
     - 447
     - 71
     - 979
   * - 25
     - 515
     - 87
     - 979
   * - 30
     - 574
     - 102
     - 979
   * - 40
     - 673
     - 130
     - 980
   * - 50
     - 754
     - 156
     - 980
   * - 100
     - 1014
     - 256
     - 980
   * - 200
     - 1240
     - 291
     - 980

The code holds after a stop of 30 us and moves by one LSB after 40 us. The
P gate, which carries the higher input (1.42 V), droops the most. The gates
recharge in the next hold phase, so the conversion after the one with the
stop is unaffected. A host that may stop the clock for longer than 30 us in
tracking should discard the conversion that follows the stop.

Curves
------

.. figure:: plots/model_transfer.png

   Transfer and INL of the model at tt with model_sndr's mismatch sample of
   both arrays and both noise terms at zero (8 ramp points an LSB).

.. figure:: plots/model_spectrum.png

   Spectrum of the model's 4096 codes at tt, 497.8 kHz at -1 dBFS, no
   window.

.. figure:: plots/comp_offset_histogram.png

   Offsets of the 40 mismatch samples of the extracted comparator at tt.

.. figure:: plots/conversion_tt.png

   Top plates through the first two conversions of dc_codes at tt.

Layout
------

Only the comparator and the skew cell are drawn. Both pass the kit's
KLayout deck and Magic's full rules and match their schematics in Netgen.

.. figure:: plots/comparator_layout.png

   Comparator, 27.9 by 28.7 um. The input pair is one ABBA row with end
   dummies inside its own guard ring, and the latch is mirrored about the
   cell's axis.

.. figure:: plots/skew_cell_layout.png

   Skew cell, 10.2 by 7.2 um, placed on the comparator's axis between the
   CLK2 tails.

Runs
----

Runs A to F were made on 2026-12-25 on the sources of commit 46beb74 or
earlier, as each row says, before the benches were made cheaper. Runs G
and H were made on 2026-12-26 on commits 59c9060 and 7918ade, which differ
from the sources of this page only in documents, in the time table's
script and in boot_stress's title line, and every figure of the Results
table comes from run G. Runs I and J were made on 2026-12-26 on commits
5b16b68 and 3abf595, on a slower machine.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - A
     - ``make check``: the tests and ``signoff run`` on both configurations,
       all at once, in the working tree. Two changes came after it and move
       none of its figures: the benches of ``signoff/nemra_sar.toml`` were
       put in another order, and boot_thd's post script took its decibels
       from the spectrum measure. boot_ron's figure does not come from run A
       (see E). The converter configuration ended ``SIGNOFF PASS``.
   * - B
     - ``make power-split``: dc_codes at tt with an ammeter in each block's
       VDD, comparator and skew cell extracted.
   * - C
     - ``make clock-stop``: benches/clock_stop.sp at ff_hot for each stop
       length, comparator and skew cell extracted.
   * - D
     - ``make datasheet-plots`` on run A, and ``make plots`` (dc_codes at tt)
       for the conversion plot. The plots were not redrawn from run G, whose
       model spectrum at tt reads 60.20 dB against run A's 60.13 dB.
   * - E
     - ``signoff sim signoff/nemra_sar.toml boot_ron --corner ss_hot`` after
       boot_ron changed to divide by the switch's own drain current.
   * - F
     - ``.ci/run`` on a clean clone of commit 00b4d59 with an empty HOME:
       1578 s, ``SIGNOFF PASS`` on the converter configuration and
       ``SIGNOFF OPEN`` on the comparator's, with every figure equal to run
       A's and boot_ron equal to run E's.
   * - G
     - ``.ci/run`` on a clean clone of commit 59c9060 with an empty HOME, on
       8 cores with nothing else running: 737 s and 59.3 core-minutes,
       ``SIGNOFF PASS`` on the converter configuration and ``SIGNOFF OPEN``
       on the comparator's. doc/results.rst itemises its time.
   * - H
     - The same on a clean clone of commit 7918ade, pinned to two cores
       (``taskset -c 0,1``) with an empty HOME: 2713 s and 59.5
       core-minutes, with the same verdicts as run G.
   * - I
     - ``.ci/run`` on a clean clone of commit 5b16b68 with an empty HOME, on
       8 cores of a slower machine with nothing else running: 1054 s and
       91.2 core-minutes. The converter configuration ended ``SIGNOFF
       PASS`` and the comparator's ``SIGNOFF OPEN``, and the tests gave 263
       passed with 1 listed miss. Of its figures only boot_stress's,
       boot_ron's and the offset sigma were compared with run G's, and they
       were equal. doc/results.rst gives its time.
   * - J
     - The same on a clean clone of commit 3abf595, pinned to two cores
       (``taskset -c 0,1``) with an empty HOME: 3687 s and 80.3
       core-minutes, with the same verdicts and test results as run I and
       a values.csv of the converter configuration equal to run I's.
