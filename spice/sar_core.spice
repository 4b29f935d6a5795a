.subckt sar_core VDD VSS VREFP VCM VREFN VINP VINN CLK SAMPLE_IN CMP_EN_IN
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0
+ CMP

* SAMPLING
xsample_p VDD VSS SAMPLE VINP TOPP bootstrap_switch
xsample_n VDD VSS SAMPLE VINN TOPN bootstrap_switch

* FEEDTHROUGH DUMMIES
* Each off dummy couples the other input onto this top plate as the switch
* couples its own, so the hold-mode feedthrough cancels in the difference.
* Same size and fingers as the sampling switch MS.
xdummy_p VINN VSS TOPP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
xdummy_n VINP VSS TOPN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625

* ARRAYS
xcdac_p VDD VSS VREFP VCM VREFN TOPP
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 cdac
xcdac_n VDD VSS VREFP VCM VREFN TOPN
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 cdac

* COMPARATOR
xcomparator VDD VSS CLK1 CLK2 TOPP TOPN OUTP OUTN comparator
xskew VDD VSS CLK1 CLK2 skew_cell

* DECISION LATCH
xlatch_set OUTN QB VSS VSS VDD VDD CMP sky130_fd_sc_hd__nand2_1
xlatch_reset OUTP CMP VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1

* CLOCK GATING AND BUFFERS
xsample_buffer SAMPLE_IN VSS VSS VDD VDD SAMPLE sky130_fd_sc_hd__buf_2
xenable_buffer CMP_EN_IN VSS VSS VDD VDD CMP_EN sky130_fd_sc_hd__buf_1
xclock_gate CLK CMP_EN VSS VSS VDD VDD CLK_GATED sky130_fd_sc_hd__and2_1
xclock_buffer CLK_GATED VSS VSS VDD VDD CLK1 sky130_fd_sc_hd__clkbuf_4

* WIRE ESTIMATES
* Routes between blocks until the top level is drawn, at about 0.1 fF/um of
* met2 over the lengths of a 150 um by 200 um floorplan.
cwire_clk1 CLK1 VSS 15f
cwire_clk2 CLK2 VSS 4f
cwire_sample SAMPLE VSS 20f
cwire_outp OUTP VSS 2f
cwire_outn OUTN VSS 2f
cwire_cmp CMP VSS 10f
.ends sar_core
