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
| comparator | cells/comparator.sch | xschem leaf |
| skew_cell | cells/skew_cell.sch | xschem leaf |
| cdac | spice/cdac.spice | SPICE, one side |
| sar_core | spice/sar_core.spice | SPICE, the analog top with its kit cells |
| sar_digital | spice/sar_digital.spice | SPICE, the logic's d_cosim instance and bridges |
| sar_logic | rtl/sar_logic.sv, rtl/sar_cosim.sv | SystemVerilog |

## Results

RESULTS_TABLE

## Use

The tools come with the machine image: xschem, ngspice 45 with d_cosim,
Icarus Verilog, the sky130A kit under `PDK_ROOT` and `signoff`, the
project's sign-off command. `signoff` judges every row of the specification
from the project's benches. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

A typical conversion of the eight DC inputs, which prints the eight codes
(about 3 minutes):

    make && signoff sim signoff/nemra_sar.toml dc_codes --corner tt

The tests and the whole sign-off, as CI runs them:

    make check

`make plots` renews the plots in doc/plots (it needs gnuplot).
