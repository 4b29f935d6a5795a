.subckt comp_stage vdd vcmp clk en inp_src inn_src q qb
xand clk en 0 0 vdd vdd clkg sky130_fd_sc_hd__and2_1
xbuf clkg 0 0 vdd vdd clk1 sky130_fd_sc_hd__clkbuf_4
xskew vdd 0 clk1 clk2 skew_cell
xcmp vcmp 0 clk1 clk2 inp inn outp outn comparator

* ARRAY STAND-IN
* plain capacitors stand for the 2.9 pF capacitor arrays
rinp inp_src inp 200
rinn inn_src inn 200
cinp inp 0 2.9p
cinn inn 0 2.9p

* SR LATCH
xq outn qb 0 0 vdd vdd q sky130_fd_sc_hd__nand2_1
xqb outp q 0 0 vdd vdd qb sky130_fd_sc_hd__nand2_1
.ends
