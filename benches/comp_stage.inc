* The comparator as the converter drives it: sar_core with every bottom plate
* on VCM, the inputs through 200 ohm and the sampling switches, and the
* decision held in its SR latch (q is CMP).
.include spice/sar_core.spice
.include spice/cdac.spice

.subckt comp_stage vdd clk en sample inp_src inn_src q vrefp vcm
rinp inp_src vinp 200
rinn inn_src vinn 200
xcore vdd 0 vrefp vcm 0 vinp vinn clk sample en
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ q sar_core
.ends
