# nemra-sar

nemra-sar is a 10-bit, 1 MS/s fully differential SAR ADC, delivered as hard IP
for SKY130 wearable chips that share one converter between biopotential and
PPG channels. Full scale is ±1.2 V differential from a bench reference
(VREFP 1.2 V, VCM 0.6 V, VREFN 0 V), so one LSB is 2.34 mV. It runs from
1.71 to 1.89 V between -20 and 85 °C, with no trim.

Bootstrapped NMOS switches sample the inputs onto the top plates of two
binary MIM arrays. The bottom plates then switch between VREFP, VCM and
VREFN, so both top plates converge on the 0.9 V input common mode. Each bit
is decided by an unbalanced-clock double-tail comparator: CLK1 fires the
pre-amplifier, and an intermediate cross-coupled pfet pair (MK1, MK2) passes
its output into the latch before the latch tail fires on CLK2, which the
skew cell makes from CLK1. The SAR logic is SystemVerilog and runs inside
ngspice through d_cosim with Icarus.

```
 VINP --[bootstrap_switch]--+-- TOPP -------------------+ INP
                            |                           |
                 [cdac: cdac_array + 10 cdac_switch]    |
                            ^ upp/dnp                [comparator]--OUTP/OUTN--[nand2 SR latch]-- cmp
                            |                           |   ^ CLK1  ^ CLK2                     |
                 [cdac: cdac_array + 10 cdac_switch]    |   |       |                          v
                            ^ upn/dnn                   |   |  [skew_cell]               [sar_logic]
 VINN --[bootstrap_switch]--+-- TOPN -------------------+ INN                          (d_cosim, Icarus)
                                                            |                                  |
 CLK --[and2 with cmp_en]--[clkbuf_4]-- CLK1 ---------------+        sample, cmp_en, up/dn <---+
```

## Blocks

| Block | Source | Kind |
|---|---|---|
| bootstrap_switch | cells/bootstrap_switch.sch | xschem leaf, one per input |
| cdac_array | cells/cdac_array.sch | xschem leaf, 512 cap_mim_m3_1 units, typed out by scripts/cdac_array_sch.tcl |
| cdac_switch | cells/cdac_switch.sch | xschem leaf with width parameters, one per group and side |
| comparator | cells/comparator.sch, layout/comparator.tcl | xschem leaf, drawn in Magic Tcl |
| skew_cell | cells/skew_cell.sch, layout/skew_cell.tcl | xschem leaf, drawn in Magic Tcl |
| cdac | spice/cdac.spice | SPICE, one side |
| sar_core | spice/sar_core.spice | SPICE, the analog top with its kit cells |
| sar_digital | spice/sar_digital.spice | SPICE, the logic's d_cosim instance and bridges |
| sar_logic | rtl/sar_logic.sv, rtl/sar_cosim.sv | SystemVerilog |
| sar_model | model/sar_model.sv, model/sar_converter_tb.sv | SystemVerilog real-number model of the arrays and comparator |
| logic flow | flow/sar_logic.tcl, flow/sar_logic.sdc | stock OpenROAD flow on sar_logic for sky130hd |

The comparator and the skew cell are drawn by one Magic Tcl script each,
which places the kit's devices with the kit's generators and draws every
wire (layout/common.tcl holds the drawing helpers that both use). The input
pair is an ABBA common-centroid row with end dummies inside its own guard
ring, and the latch, its cross-coupling and the F buses are mirrored or
twisted about the cell's axis. Both cells are signed off after extraction.

![Comparator layout](doc/plots/comparator_layout.png)

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of
commit 59c9060 with an empty HOME (run G of doc/datasheet.rst). The
comparator and the skew cell ran from their extracted layouts in every
bench, and every other block from its schematic with estimated wire loads.
The model's rows come from the real-number model, whose parameters come
from block runs at the same corner in the same command. doc/datasheet.rst
gives every corner, and doc/results.rst the details.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Comparator offset sigma, 40 fixed-seed samples | at most 5 mV (stretch 3) | 4.43 mV | tt |
| Comparator decision time at 1 mV | at most 4 ns | 2.28 ns | ss_cold |
| Comparator input-referred noise, estimate from .noise | at most 600 uV (stretch 400) | 411 uV | ss_hot |
| Gain error of the eight-input fit | within ±10% | 3.89% at tt, 4.80% worst | ff_hot |
| Largest code error from the straight-line fit | at most 1 LSB at tt, 2 LSB at every corner | 0.39 LSB at tt, 0.46 LSB worst | ss_cold, ss_hot |
| Power at 1 MS/s with reference current, without logic | at most 120 uW | 16.7 uW | tt |
| SNDR, 497.8 kHz sine at -1 dBFS, 4096 points (model) | at least 55 dB | 59.67 dB | ss_hot |
| Model against transistor codes, eight inputs | at most 1 LSB | 1 LSB | every corner |
| Failed checks of the logic bench around the model | 0 | 0 | |
| Unknown outputs after reset in Icarus | 0 | 0 | |
| OpenROAD flow on sky130hd: route violations, setup and hold slack | 0, at least 0, at least 0 | 0, 0.358 ns, 0.087 ns | slow and fast Liberty |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Skew cell delay CLK1 to CLK2 | 0.5 to 1.5 ns | 0.73 to 1.26 ns | ff_hot, ss_hot |
| Skew delay less the integration time | at least 0 ns | 0.11 ns | ss_cold |
| 256-unit group settling to 0.25 LSB | at most 25 ns | 5.6 ns | ss_hot |
| Tracking to 0.1 LSB after a 2.4 V step | at most 280 ns | 95 ns | ss_hot |
| Comparator noise of each of 10 mismatch samples, estimate from .noise | at most 600 uV | 455 uV | ss_hot |
| First code after a supply ramp less the second | 0 LSB | 0 LSB | ss_cold, ff_hot |
| Array INL from 20 mismatch samples, mean + 3 sigma | at most 0.43 LSB | 0.11 LSB | tt |
| Bootstrap switch on-resistance | at most 500 ohm | 194.2 ohm | ss_hot |
| Largest gate, drain or source pair voltage in the bootstrap switch | at most 1.95 V | 1.933 V | ff_hot |
| Worst harmonic of the sampled sine, -1 dBFS | at most -70 dBc | -85.8 dBc | ss_hot |

Both drawn cells pass DRC (the kit's KLayout deck and Magic's full rules)
and LVS, and all four planted faults were caught. The converter
configuration ended `SIGNOFF PASS`. The comparator's noise row in
`signoff/comparator.toml` is met (318 to 406 uV) but is not counted as
extracted while its input path is schematic, so that configuration ends
`SIGNOFF OPEN` with the row in `signoff/pending`. Run G took 737 s and
59.3 core-minutes (user plus system) on 8 cores, against a CI budget of
100 core-minutes, and the same run pinned to two cores (run H) took 45.2
minutes and 59.5 core-minutes with the same verdicts. On a slower
machine, run I took 91.2 core-minutes on 8 cores, and run J, pinned to two
cores, 61.5 minutes and 80.3 core-minutes. doc/results.rst itemises where
the time goes.

![Top plates through the first two conversions at tt](doc/plots/conversion_tt.png)

The plot is made by `make plots` from the dc_codes bench at tt on the
sources committed with it, with the comparator and skew cell extracted.
Both top plates track their inputs, then step towards the 0.9 V common mode
as each group moves, and return to the sampled values when the plates go
back to VCM before the next tracking phase.

## Use

The tools come with the machine image: xschem, ngspice 45 with d_cosim,
Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), the
sky130A kit under `PDK_ROOT`, tcllib, and `signoff`, the project's sign-off
command. `signoff` judges every row
of the specification from the project's benches, and the drawn cells'
DRC, LVS and extraction. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

A typical conversion of the eight DC inputs, which prints the eight codes
(about 80 s):

    make && signoff sim signoff/nemra_sar.toml dc_codes --corner tt

The tests and the whole sign-off, as CI runs them (the tests and both
configurations run at once, each on its own share of the cores, and their
logs are printed in turn, followed by the time of every signoff run):

    make check

There are two configurations. `signoff/nemra_sar.toml` holds every row of
the specification and simulates the drawn comparator and skew cell from
their extracted layouts in every bench. `signoff/comparator.toml` checks the
two drawn cells (DRC, LVS, extraction) and holds the comparator's noise row
on them. A test case that fails for a known reason is named in
tests/listed_misses and still runs.

Outside CI, `make crossings` runs each block's shortest bench at the
crossings of process against passives (doc/crossings.rst), `make
noise-xcheck` runs the transient cross-check of the noise estimate
(doc/noise_xcheck.rst), `make power-split` the power of each block at tt,
`make -j2 clock-stop` the codes after a clock stop in tracking at ff_hot,
`make plots` renews the conversion plot (it needs gnuplot), `make
datasheet-plots` the datasheet's curves from the last `make check`, and
`make layout_plots` the layout pictures. The datasheet is
doc/datasheet.rst.
