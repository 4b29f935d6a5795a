skew_delay: CLK1 to CLK2 delay and its margin over the integration time

.include benches/comp_stage.inc
.param vin=1m

vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rsample sample_source sample 50
vp inp_src 0 {0.9+vin/2}
vn inn_src 0 {0.9-vin/2}

xstage vdd clk en sample inp_src inn_src q vrefp vcm comp_stage
.ic v(q)=0

.control
save v(vdd) v(xstage.xcore.clk1) v(xstage.xcore.clk2) v(xstage.xcore.xcomparator.sp) v(xstage.xcore.xcomparator.sn)
tran 5p 12n
let half = v(vdd)[0]/2
meas tran t_rise when v(xstage.xcore.clk1)=half rise=1
meas tran t_clk2 when v(xstage.xcore.clk2)=half rise=1
let delay_ns = (t_clk2 - t_rise)*1e9
print delay_ns

* T_INT
* The first intermediate device to conduct pulls its source (SP or SN) 50 mV
* below its level at the CLK1 edge. If CLK2 fires first, the tail pulls the
* source down instead, so T_int comes out longer than the delay.
meas tran sp_start find v(xstage.xcore.xcomparator.sp) at=t_rise
meas tran sn_start find v(xstage.xcore.xcomparator.sn) at=t_rise
let sp_on = sp_start - 0.05
let sn_on = sn_start - 0.05
meas tran t_sp when v(xstage.xcore.xcomparator.sp)=sp_on fall=1 from=t_rise
meas tran t_sn when v(xstage.xcore.xcomparator.sn)=sn_on fall=1 from=t_rise
let t_int_ns = (min(t_sp, t_sn) - t_rise)*1e9
print t_int_ns
let margin_ns = delay_ns - t_int_ns
print margin_ns
.endc
.end
