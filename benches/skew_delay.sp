skew_delay: CLK1 to CLK2 delay and its margin over the integration time

.include benches/comp_stage.inc
.param vin=1m

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vp inp_src 0 {0.9+vin/2}
vn inn_src 0 {0.9-vin/2}

xstage vdd vdd clk en inp_src inn_src q qb comp_stage
.ic v(q)=0

.control
tran 5p 12n
let half = v(vdd)[0]/2
meas tran t_rise when v(xstage.clk1)=half rise=1
meas tran t_clk2 when v(xstage.clk2)=half rise=1
let delay_ns = (t_clk2 - t_rise)*1e9
print delay_ns

* T_INT
* The first intermediate device to conduct pulls its source (SP or SN) 50 mV
* below its level at the CLK1 edge. If CLK2 fires first, the tail pulls the
* source down instead, so T_int comes out longer than the delay.
meas tran sp_start find v(xstage.xcmp.sp) at=t_rise
meas tran sn_start find v(xstage.xcmp.sn) at=t_rise
let sp_on = sp_start - 0.05
let sn_on = sn_start - 0.05
meas tran t_sp when v(xstage.xcmp.sp)=sp_on fall=1 from=t_rise
meas tran t_sn when v(xstage.xcmp.sn)=sn_on fall=1 from=t_rise
let t_int_ns = (min(t_sp, t_sn) - t_rise)*1e9
print t_int_ns
let margin_ns = delay_ns - t_int_ns
print margin_ns
.endc
.end
