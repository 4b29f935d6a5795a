boot_ron measure on the real switches against a meter at each output
.include spice/cdac.spice

* The bench's supply, clock and sources drive both switches, loaded as in
* sar_core, with a 0 V source between VOUT and the array. VOUT reaches only
* the source of MS, so that source carries the switch current alone.
xcore vdd vrefp vcm vinp vinn ckb switch_core

.subckt switch_core vdd vrefp vcm vinp vinn sample_in
xbuffer sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xsample_p vdd 0 sample vinp outp bootstrap_switch
xsample_n vdd 0 sample vinn outn bootstrap_switch
vmeter_p outp topp 0
vmeter_n outn topn 0
xdummy_p vinn 0 topp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
xdummy_n vinp 0 topn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
xcdac_p vdd 0 vrefp vcm 0 topp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
xcdac_n vdd 0 vrefp vcm 0 topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
.ends
