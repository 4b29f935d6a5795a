comp_noise: input-referred noise of the comparator

* The figure is an estimate from .noise, because ngspice has no periodic noise
* analysis. The transient gives T_int, the F levels and the pre-amplifier gain,
* and two more copies of the comparator, held by bench bias at the integration
* point and at the gain peak, give the two .noise parts.

.include benches/comp_stage.inc
.param vin=1m f_hold={vdd} f_peak={vdd} held=0

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vp inp_src 0 {0.9+vin/2}
vn inn_src 0 {0.9-vin/2}
xstage vdd vdd clk en inp_src inn_src q qb comp_stage
.ic v(q)=0

* Both held copies sit in reset (held = 0) with F at VDD through the transient,
* so that they carry no current, and are switched on for .noise only, because a
* balanced latch will not hold in a transient.

* PRE-AMPLIFIER AT ITS INTEGRATION POINT
* CLK1 high and CLK2 low. F+ and F- have no DC path in this phase, so each is
* held at the mid-integration level through an inductor that is open at every
* frequency of the integral.
vpre_clk1 pre_clk1 0 {vdd*held}
vpre_inp pre_inp 0 0.9 ac 1
vpre_inn pre_inn 0 0.9
vpre_hold pre_hold 0 {f_hold}
lpre_fp xpre.fp pre_hold 1e9
lpre_fn xpre.fn pre_hold 1e9
xpre vdd 0 pre_clk1 0 pre_inp pre_inn pre_outp pre_outn comparator

* LATCH AT THE GAIN PEAK
* CLK1 high and CLK2 low, F+ and F- forced to their level at the gain peak.
* The intermediate pair then carries the latch current and the latch sits at
* its balanced point, so its noise is referred to F. With CLK2 high the tails
* pull SP and SN to ground and cut MK1 and MK2 off, which leaves no gain from F.
vlat_clk lat_clk 0 {vdd*held}
vlat_fp xlat.fp 0 {f_peak} ac 1
vlat_fn xlat.fn 0 {f_peak}
xlat vdd 0 lat_clk 0 pre_inn pre_inn lat_outp lat_outn comparator

.control
* TRANSIENT AT THE SAME CORNER
tran 5p 12n
let half = v(vdd)[0]/2
meas tran t_rise when v(xstage.clk1)=half rise=1
meas tran t_clk2 when v(xstage.clk2)=half rise=1
meas tran sp_start find v(xstage.xcmp.sp) at=t_rise
meas tran sn_start find v(xstage.xcmp.sn) at=t_rise
let sp_on = sp_start - 0.05
let sn_on = sn_start - 0.05
meas tran t_sp when v(xstage.xcmp.sp)=sp_on fall=1 from=t_rise
meas tran t_sn when v(xstage.xcmp.sn)=sn_on fall=1 from=t_rise
let t_int = min(t_sp, t_sn) - t_rise
let t_int_ns = t_int*1e9
print t_int_ns
let t_on = t_rise + t_int
meas tran fp_on find v(xstage.xcmp.fp) at=t_on
meas tran fn_on find v(xstage.xcmp.fn) at=t_on

* The F difference peaks before F bottoms out, and that peak is the gain the
* latch can take, so it stands for the gain at the CLK2 edge.
let split_f = v(xstage.xcmp.fn) - v(xstage.xcmp.fp)
meas tran split_peak max split_f from=t_rise to=t_clk2
let split_near = 0.98*split_peak
meas tran t_peak when split_f=split_near rise=1 from=t_rise
meas tran fp_peak find v(xstage.xcmp.fp) at=t_peak
meas tran fn_peak find v(xstage.xcmp.fn) at=t_peak
let gain_peak = split_peak/1m
print gain_peak

* latch regeneration time from CLK2 to half a supply of difference
let split = v(xstage.xcmp.lp) - v(xstage.xcmp.ln)
meas tran t_split when split=half rise=1 from=t_clk2
let t_latch = t_split - t_clk2
let t_latch_ns = t_latch*1e9
print t_latch_ns

let hold = (v(vdd)[0] + (fp_on + fn_on)/2)/2
let edge = (fp_peak + fn_peak)/2
let f_pre = 1/(2*t_int)
let f_lat = 1/(2*t_latch)
set hold = "$&hold"
set edge = "$&edge"
set f_pre = "$&f_pre"
set f_lat = "$&f_lat"
set gain = "$&gain_peak"

* PRE-AMPLIFIER NOISE TO 1/(2 T_INT)
alterparam f_hold = $hold
alterparam f_peak = $edge
alterparam held = 1
reset
op
let pre_current_ua = -i(vpre_hold)*1e6
print pre_current_ua
noise v(xpre.fp, xpre.fn) vpre_inp dec 20 1e3 $f_pre
let preamp_uv = inoise_total*1e6
print preamp_uv
set preamp = "$&preamp_uv"

* LATCH NOISE REFERRED TO F, THEN TO THE INPUT
setplot const
noise v(xlat.lp, xlat.ln) vlat_fp dec 20 1e3 $f_lat
let latch_f_uv = inoise_total*1e6
print latch_f_uv
let latch_uv = latch_f_uv/abs($gain)
print latch_uv
let noise_uv = sqrt($preamp^2 + latch_uv^2)
print noise_uv
.endc
.end
