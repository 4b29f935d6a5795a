comp_noise: input-referred noise of the comparator

* The figure is an estimate from .noise, because ngspice has no periodic noise
* analysis. The transient gives T_int, the F level and the gain at the CLK2
* edge, and three more copies of the comparator, held by bench bias, give the
* pre-amplifier part and the latch part.

.include benches/comp_stage.inc
.param vin=1m f_hold=0 f_edge=0 held=0

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vp inp_src 0 {0.9+vin/2}
vn inn_src 0 {0.9-vin/2}
xstage vdd vdd clk en inp_src inn_src q qb comp_stage
.ic v(q)=0

* Every held copy is unpowered (held = 0) through the transient and is switched
* on for .noise only, because a balanced latch will not hold in a transient.
vheld held_vdd 0 {vdd*held}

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
xpre held_vdd 0 pre_clk1 0 pre_inp pre_inn pre_outp pre_outn comparator

* LATCH AT ITS BALANCE POINT
* F+ and F- are forced to their level at the CLK2 edge. In xmk only the
* intermediate pair feeds the latch (CLK2 low), in xtail the CLK2 tails do.
vlat_clk1 lat_clk1 0 {vdd*held}
vlat_clk2 lat_clk2 0 {vdd*held}
xmk held_vdd 0 lat_clk1 0 pre_inn pre_inn mk_outp mk_outn comparator
vmk_fp xmk.fp 0 {f_edge} ac 1
vmk_fn xmk.fn 0 {f_edge}
xtail held_vdd 0 lat_clk1 lat_clk2 pre_inn pre_inn tail_outp tail_outn comparator
vtail_fp xtail.fp 0 {f_edge} ac 1
vtail_fn xtail.fn 0 {f_edge}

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

* GAIN AT THE CLK2 EDGE
* F has collapsed by the CLK2 edge at every corner and the pre-amplified
* difference then sits on LP and LN, so the gain is taken there.
let split = v(xstage.xcmp.lp) - v(xstage.xcmp.ln)
meas tran split_edge find split at=t_clk2
meas tran fp_edge find v(xstage.xcmp.fp) at=t_clk2
meas tran fn_edge find v(xstage.xcmp.fn) at=t_clk2
let gain_edge = split_edge/1m
print gain_edge

let hold = (v(vdd)[0] + (fp_on + fn_on)/2)/2
let edge = (fp_edge + fn_edge)/2
let f_pre = 1/(2*t_int)
set hold = "$&hold"
set edge = "$&edge"
set f_pre = "$&f_pre"
set gain = "$&gain_edge"

* LATCH TIME CONSTANT
* Taken from the growth of the split between VDD/32 and VDD/4 after the CLK2
* edge. Where the gain has already carried the split past VDD/32 at the edge
* (ff_hot), the transient is repeated at a tenth of the input for the time
* constant alone, so the window still starts after the edge.
let split_low = v(vdd)[0]/32
let split_high = v(vdd)[0]/4
set split_low = "$&split_low"
set split_high = "$&split_high"
set t_from = "$&t_clk2"
set latch_ok = 1
if split_edge ge split_low
  alterparam vin = 0.1m
  reset
  tran 5p 12n
  let half = v(vdd)[0]/2
  let split = v(xstage.xcmp.lp) - v(xstage.xcmp.ln)
  meas tran t_clk2_small when v(xstage.clk2)=half rise=1
  meas tran split_edge_small find split at=t_clk2_small
  set t_from = "$&t_clk2_small"
  if split_edge_small ge $split_low
    echo "split past VDD/32 at the CLK2 edge at a tenth of the input: no figure"
    set latch_ok = 0
  end
end
if $latch_ok
  meas tran t_low when split=$split_low rise=1 from=$t_from
  meas tran t_high when split=$split_high rise=1 from=$t_from
  let tau = (t_high - t_low)/log(8)
  let tau_ps = tau*1e12
  print tau_ps
  let f_lat = 10/(2*pi*tau)
  set f_lat = "$&f_lat"
end

* PRE-AMPLIFIER NOISE TO 1/(2 T_INT)
alterparam f_hold = $hold
alterparam f_edge = $edge
alterparam held = 1
reset
op
let pre_current_ua = -i(vpre_hold)*1e6
print pre_current_ua
noise v(xpre.fp, xpre.fn) vpre_inp dec 20 1e3 $f_pre
let preamp_uv = inoise_total*1e6
print preamp_uv
set preamp = "$&preamp_uv"

* LATCH NOISE ON LP AND LN, THEN TO THE INPUT
* Noise on the latch nodes at the start of regeneration is the integral of the
* output noise through the regenerative pole, so it is taken to ten times the
* pole of the measured time constant. Above that the devices' series
* resistances leave a flat floor that the regeneration never amplifies.
setplot const
noise v(xmk.lp, xmk.ln) vmk_fp dec 20 1e3 $f_lat
let mk_uv = onoise_total*1e6
print mk_uv
set mk = "$&mk_uv"
setplot const
noise v(xtail.lp, xtail.ln) vtail_fp dec 20 1e3 $f_lat
let tail_uv = onoise_total*1e6
print tail_uv
let latch_node_uv = sqrt($mk^2 + tail_uv^2)
print latch_node_uv
if $gain gt 0
  let latch_uv = latch_node_uv/$gain
  print latch_uv
  let noise_uv = sqrt($preamp^2 + latch_uv^2)
  print noise_uv
else
  echo "no gain at the CLK2 edge: no figure"
end
.endc
.end
