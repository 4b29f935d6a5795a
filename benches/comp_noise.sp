comp_noise: input-referred noise of the comparator, estimated from .noise

* An estimate, because ngspice has no periodic noise analysis and its devices
* are silent in a transient. The deck writes the sensitivities and densities
* along one decision to estimate.txt, and scripts/comp_noise.tcl weights,
* sums and refers them to the input.

.include benches/comp_stage.inc

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rsample sample_source sample 50

* INPUTS
vp inp_src 0 dc 0.9 ac 1
vn inn_src 0 dc 0.9

xstage vdd clk en sample inp_src inn_src q vrefp vcm comp_stage
.ic v(q)=0

* CHARGE INJECTION
* Each pair carries one pulse with opposite signs. All are zero in the
* operating point and in .noise.
iinj_fp 0 xstage.xcore.xcomparator.fp pwl(0 0 1 0)
iinj_fn xstage.xcore.xcomparator.fn 0 pwl(0 0 1 0)
iinj_sp 0 xstage.xcore.xcomparator.sp pwl(0 0 1 0)
iinj_sn xstage.xcore.xcomparator.sn 0 pwl(0 0 1 0)
iinj_lp 0 xstage.xcore.xcomparator.lp pwl(0 0 1 0)
iinj_ln xstage.xcore.xcomparator.ln 0 pwl(0 0 1 0)

* HELD COPY
* Every net of this copy is held at the transient's value at one instant, so
* the current in each hold source is the sum of the drain noise currents on
* that net. The CCVS chain adds the chosen currents into one output.
xheld held_vdd 0 held_clk1 held_clk2 held_inp held_inn held_outp held_outn comparator
vheld_vdd held_vdd 0 {vdd}
vheld_clk1 held_clk1 0 0
vheld_clk2 held_clk2 0 0
vheld_inp held_inp 0 0.9
vheld_inn held_inn 0 0.9
vheld_fp xheld.fp 0 dc {vdd} ac 1
vheld_fn xheld.fn 0 {vdd}
vheld_sp xheld.sp 0 {vdd}
vheld_sn xheld.sn 0 {vdd}
vheld_lp xheld.lp 0 {vdd}
vheld_ln xheld.ln 0 {vdd}
vheld_tail xheld.tail 0 0
hheld_fp held_sum_f 0 vheld_fp 0
hheld_sp held_sum_s held_sum_f vheld_sp 0
hheld_lp held_sum held_sum_s vheld_lp 0

* SAMPLED NOISE
* The split at t_obs as a sum of the three node pairs' differences, for
* .noise in the reset state.
esampled_f sampled_f 0 xstage.xcore.xcomparator.fp xstage.xcore.xcomparator.fn 0
esampled_s sampled_s sampled_f xstage.xcore.xcomparator.sp xstage.xcore.xcomparator.sn 0
esampled_l sampled sampled_s xstage.xcore.xcomparator.lp xstage.xcore.xcomparator.ln 0

.control
set fp = xstage.xcore.xcomparator.fp
set fn = xstage.xcore.xcomparator.fn
set sp = xstage.xcore.xcomparator.sp
set sn = xstage.xcore.xcomparator.sn
set lp = xstage.xcore.xcomparator.lp
set ln = xstage.xcore.xcomparator.ln
set tail = xstage.xcore.xcomparator.tail
set clk1 = xstage.xcore.clk1
set clk2 = xstage.xcore.clk2
set topp = xstage.xcore.topp
set topn = xstage.xcore.topn
option noinit
save v(vdd) v($fp) v($fn) v($sp) v($sn) v($lp) v($ln) v($tail) v($clk1) v($clk2) v($topp) v($topn)

* SETTINGS
* The test input and the injected charges keep the split at t_obs near 2 mV,
* where the latch is still linear. t_obs is where the test input's split reaches
* 1 mV, deep enough into regeneration that later noise hardly matters.
* 24 instants cover CLK1 to t_obs, about 65 ps apart at ss_cold, which takes
* about three minutes a corner. The sensitivities change slowly between them
* except in regeneration, where the script integrates them as exponentials.
setplot const
let vtest = 2u
let split_obs = 1m
let target = 2m
let low_limit = 0.2m
let high_limit = 20m
let step_limit = 30m
let width = 20p
let points = 24
set width = "$&width"
set step = 50p

* BALANCE
* A drawn comparator can have an offset of its own, so every run is made
* about the input that balances the decision. 15 halvings of 20 mV leave
* 0.6 uV, which moves the split at t_obs by well under the 1 mV mark.
setplot const
let low = -10m
let high = 10m
let halving = 0
while halving lt 15
  setplot const
  let middle = (low + high)/2
  let positive = 0.9 + middle/2
  let negative = 0.9 - middle/2
  alter vp dc = $&positive
  alter vn dc = $&negative
  tran $step 10n
  let split = v($lp) - v($ln)
  meas tran split_end find split at=9.9n
  set split_end = "$&split_end"
  setplot const
  if $split_end gt 0
    let high = middle
  else
    let low = middle
  end
  let halving = halving + 1
  destroy all
end
let balance = (low + high)/2
let positive = 0.9 + (balance + vtest)/2
let negative = 0.9 - (balance + vtest)/2
let balance_uv = balance*1e6
print balance_uv
set balance = "$&balance"
set positive_test = "$&positive"
set negative_test = "$&negative"
let positive = 0.9 + balance/2
let negative = 0.9 - balance/2
set positive_balance = "$&positive"
set negative_balance = "$&negative"

* TEST INPUT
alter vp dc = $positive_test
alter vn dc = $negative_test
tran $step 10n
let half = v(vdd)[0]/2
let edge = 0.9*v(vdd)[0]
let vdd_value = v(vdd)[0]
set vdd_value = "$&vdd_value"
meas tran t_rise when v($clk1)=half rise=1
meas tran t_start when v($clk1)=edge rise=1
meas tran t_clk2 when v($clk2)=half rise=1
let split = v($lp) - v($ln)
let top = v($topp) - v($topn)
meas tran t_obs when split=split_obs rise=1 from=t_clk2
meas tran top_test find top at=t_start
meas tran split_test find split at=t_obs
set t_rise = "$&t_rise"
set t_start = "$&t_start"
set t_clk2 = "$&t_clk2"
set t_obs = "$&t_obs"
set top_test = "$&top_test"
set split_test = "$&split_test"

* BALANCED TRAJECTORY
alter vp dc = $positive_balance
alter vn dc = $negative_balance
setplot const
let t_stop = $t_obs + 50p
set t_stop = "$&t_stop"
tran $step $t_stop
set balanced = $curplot
let split = v($lp) - v($ln)
let top = v($topp) - v($topn)
meas tran split_base find split at=$t_obs
meas tran top_base find top at=$t_start
set split_base = "$&split_base"
let gain = ($split_test - split_base)/($top_test - top_base)
print gain
echo "gain $&gain" > estimate.txt
echo "t_obs $t_obs" >> estimate.txt
echo "balance $balance" >> estimate.txt
let dt = ($t_obs - 2*$width - $t_start)/(points - 1)
if dt le 0
  echo "t_obs comes before the first instant: no figure"
  echo "void" >> estimate.txt
end
set dt = "$&dt"

* SENSITIVITY
* Each charge goes in with both signs and half the difference is kept, so
* the extra breakpoints' own effect on the balanced transient cancels. From
* t_obs backwards, each charge is scaled from the later instant's
* sensitivity and retried at most twice to keep the split in the linear
* window and the pair's own step under 30 mV. A node whose pair moves 3 mV
* or more with the split still small hardly matters, and the small split is
* kept.
set signs = ( 1 -1 )
foreach node f s l
  setplot const
  let charge = 1e-17
  let index = points - 1
  while index ge 0
    setplot const
    let instant = $t_start + index*$dt
    let t_after = instant + $width
    set t_after = "$&t_after"
    let tries = 0
    let done = 0
    while done eq 0
      foreach polarity 1 2
        setplot const
        let peak = $signs[$polarity]*2*charge/$width
        let t1 = instant
        let t2 = instant + $width/2
        alter @iinj_{$node}p[pwl] = [ 0 0 $&t1 0 $&t2 $&peak $t_after 0 ]
        alter @iinj_{$node}n[pwl] = [ 0 0 $&t1 0 $&t2 $&peak $t_after 0 ]
        tran $step $t_stop
        let split = v($lp) - v($ln)
        let pair = v(xstage.xcore.xcomparator.{$node}p) - v(xstage.xcore.xcomparator.{$node}n)
        meas tran split_inj find split at=$t_obs
        meas tran pair_inj find pair at=$t_after
        set split_$polarity = "$&split_inj"
        set pair_$polarity = "$&pair_inj"
      end
      setplot const
      let delta = ($split_1 - $split_2)/2
      let pair_step = ($pair_1 - $pair_2)/2
      set delta = "$&delta"
      set pair_step = "$&pair_step"
      let tries = tries + 1
      let size = abs(delta)
      let moved = abs(pair_step)
      if size le high_limit & moved le step_limit & (size ge low_limit | moved ge step_limit/10)
        let done = 1
      end
      if tries ge 3
        let done = 1
      end
      if done eq 0
        let factor = target/max(size, 1e-3*target)
        if moved*factor gt step_limit
          let factor = step_limit/(2*moved)
        end
        let charge = charge*factor
      end
    end
    if size gt high_limit | moved gt step_limit
      echo "injection on $node at $&instant stays out of the linear window: no figure"
      echo "void" >> estimate.txt
    end
    echo "injection $node $&index $&instant $&charge $delta $pair_step" >> estimate.txt
    if index eq 0
      let pair_gain = $delta/$pair_step
      set sampled_{$node} = "$&pair_gain"
    end
    let sensitivity = abs($delta)/(2*charge)
    let charge = target/max(sensitivity, 1e10)
    let index = index - 1
  end
  alter @iinj_{$node}p[pwl] = [ 0 0 1 0 ]
  alter @iinj_{$node}n[pwl] = [ 0 0 1 0 ]
end

* DENSITIES ALONG THE BALANCED TRAJECTORY
* One side only, the other mirrors it. The density is read at 1 GHz, above
* the flicker corner, because a decision lasts about a nanosecond. Seven
* sums per instant separate the devices: F, F with CLK1 at VDD (reset
* devices off), S with CLK2 at 0 (CLK2 tails off), S, L, L with CLK1 at VDD,
* and S plus L, in which the current of M7 cancels. The first row is the
* reset state, half a nanosecond before CLK1, for the transient cross-check.
delete all
set held_nets = ( fp fn sp sn lp ln tail clk1 clk2 inp inn )
set held_paths = ( $fp $fn $sp $sn $lp $ln $tail $clk1 $clk2 $topp $topn )
set f_gain = ( 1 1 0 0 0 0 0 )
set s_gain = ( 0 0 1 1 0 0 1 )
set l_gain = ( 0 0 0 0 1 1 1 )
set clk1_off = ( 0 1 0 0 0 1 0 )
set clk2_off = ( 0 0 1 0 0 0 0 )
setplot const
let index = -1
while index lt points
  setplot const
  let instant = $t_start + index*$dt
  if index lt 0
    let instant = $t_rise - 0.5n
  end
  set instant = "$&instant"
  setplot $balanced
  foreach net 1 2 3 4 5 6 7 8 9 10 11
    let held = -1e9
    meas tran held find v($held_paths[$net]) at=$instant
    if held lt -1
      echo "no bias for $held_nets[$net] at $instant: no figure"
      echo "void" >> estimate.txt
    end
    alter vheld_$held_nets[$net] dc = $&held
    set held_$held_nets[$net] = "$&held"
  end
  set densities = ""
  foreach sum 1 2 3 4 5 6 7
    alter @hheld_fp[gain] = $f_gain[$sum]
    alter @hheld_sp[gain] = $s_gain[$sum]
    alter @hheld_lp[gain] = $l_gain[$sum]
    alter vheld_clk1 dc = $held_clk1
    alter vheld_clk2 dc = $held_clk2
    if $clk1_off[$sum] eq 1
      alter vheld_clk1 dc = $vdd_value
    end
    if $clk2_off[$sum] eq 1
      alter vheld_clk2 dc = 0
    end
    noise v(held_sum) vheld_fp dec 1 1e9 1e9
    let density = onoise_spectrum^2
    set densities = "$densities $&density"
    setplot $balanced
  end
  if index lt 0
    echo "reset_density $instant $densities" >> estimate.txt
  else
    echo "density $&index $instant $densities" >> estimate.txt
  end
  setplot const
  let index = index + 1
end

* SAMPLED NOISE
* In the reset state of the operating point, with the gains of the first
* instant, in volts of split per volt of each pair.
alter vheld_clk1 dc = 0
alter vheld_clk2 dc = 0
alter @esampled_f[gain] = $sampled_f
alter @esampled_s[gain] = $sampled_s
alter @esampled_l[gain] = $sampled_l
noise v(sampled) vp dec 10 1e3 1e12
echo "sampled $&onoise_total" >> estimate.txt

* TRACKING KT/C
* The plates' charge varies by kT C whatever the switch, so the script takes
* kT/C of the capacitance that the source charges at 1 kHz. The charge noise
* from .noise is not used, because the bootstrapped gate is not boosted in
* the operating point (at ss_cold the switch passes megohms there).
ac lin 1 1e3 1e3
let capacitance = abs(imag(i(vp)))/(2*pi*1e3)
echo "capacitance $&capacitance" >> estimate.txt
echo "complete" >> estimate.txt
.endc
.end
