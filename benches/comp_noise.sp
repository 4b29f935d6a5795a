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
vclk clk_src 0 pulse(0 {vdd} 2.2n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 0.2n {vdd} 1.2n 0)
rsample sample_source sample 50

* INPUTS
* The differential part sits in sources of its own, because an altered
* source value keeps six digits, too few for 0.9 V plus a few microvolts.
vp inp_common 0 dc 0.9 ac 1
vn inn_common 0 dc 0.9
vdp inp_src inp_common dc 0
vdn inn_common inn_src dc 0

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
* The .noise and ac analyses solve the stage without the .ic on q, and with
* any input off zero Newton needs more than the default 100 iterations there.
* ngspice then fails gmin and source stepping and quietly falls back to a
* transient operating point, which scripts/comp_noise.tcl rejects.
option noinit itl1=1000
save v(vdd) v($fp) v($fn) v($sp) v($sn) v($lp) v($ln) v($tail) v($clk1) v($clk2) v($topp) v($topn)
echo "" > estimate.txt

* SETTINGS
* t_obs is where the split's gain to the input reaches gain_obs, deep enough
* into regeneration that later noise hardly matters. The latch stays linear
* to about 100 mV of split there, so the balance need only bring the split at
* t_obs within split_limit, and each injection aims at target.
setplot const
let t_end = 7n
let window = 50m
let least_difference = 0.2m
let spacing = 5u
let input_limit = 40m
let gain_obs = 2000
let split_limit = 20m
let target = 15m
let low_limit = 2m
let high_limit = 90m
let step_limit = 30m
let width = 20p
let points = 12
let missing = 1e9
set step = 50p
let vdd_value = missing
set width = "$&width"
set t_end = "$&t_end"
set failed = 0

* BALANCE
* Secant steps on the LP-LN split of the last two runs, taken at the latest
* instant where both are still inside the linear window, so each step sees
* more of the regeneration than the last. The balance is the last pair's zero
* at t_obs, and the pair's difference gives the gain, which the first two
* runs refer to the top plates.
let input = 0
let input_a = 0
let run = 0
let done = 0
while done eq 0
  setplot const
  let half_input = input/2
  alter vdp dc = $&half_input
  alter vdn dc = $&half_input
  tran $step $t_end
  let lp_end = missing
  meas tran lp_end find v($lp) at=$t_end
  set lp_end = "$&lp_end"
  linearize v($lp) v($ln) v($topp) v($topn) v($clk1) v($clk2) v(vdd)
  let split = v($lp) - v($ln)
  let top = v($topp) - v($topn)
  set plot_b = $curplot
  let top_here = missing
  if run eq 0
    let half = v(vdd)[0]/2
    let edge = 0.9*v(vdd)[0]
    let vdd_value = v(vdd)[0]
    set vdd_value = "$&vdd_value"
    let t_rise = missing
    let t_start = missing
    let t_clk2 = missing
    meas tran t_rise when v($clk1)=half rise=1
    meas tran t_start when v($clk1)=edge rise=1
    meas tran t_clk2 when v($clk2)=half rise=1
    set t_rise = "$&t_rise"
    set t_start = "$&t_start"
    set t_clk2 = "$&t_clk2"
  end
  meas tran top_here find top at=$t_start
  set top_here = "$&top_here"
  setplot const
  let input_b = input
  if run eq 0
    set top_first = $top_here
  end
  if run eq 1
    set top_second = $top_here
  end
  if $lp_end ge missing | $t_clk2 ge missing | $top_here ge missing
    echo "balance run $&run gave no waveform: no figure"
    set failed = 1
    let done = 1
  end
  let input = 4m
  if run gt 0 & done eq 0
    let split_a = {$plot_a}.split
    let split_b = {$plot_b}.split
    let grid = {$plot_b}.time
    let difference = split_b - split_a
    let usable = (abs(split_a) lt window) & (abs(split_b) lt window) & (abs(difference) gt least_difference) & (grid gt $t_start)
    if vecmax(usable) lt 0.5
      echo "balance runs at $&input_a and $&input_b have no usable split: no figure"
      set failed = 1
      let done = 1
    else
      let index = vector(length(grid))
      * Points where the two splits agree exactly are not usable, and are
      * kept off zero only so that the division holds.
      let crossing = input_a - split_a*(input_b - input_a)/(difference + (difference eq 0))
      let gain_in = difference/(input_b - input_a)
      let reached = usable & (abs(gain_in) ge gain_obs) & (grid gt $t_clk2)
      if vecmax(reached) gt 0.5
        let first = vecmin(index + (1 - reached)*1e9)
        let t_obs = grid[first]
        let balance = crossing[first]
        let gain_input = gain_in[first]
        let done = 1
      else
        let last = vecmax(usable*index)
        let input = crossing[last]
        if abs(input - input_b) lt spacing
          if input ge input_b
            let input = input_b + spacing
          else
            let input = input_b - spacing
          end
        end
        if abs(input) gt input_limit | run ge 13
          echo "no balance within $&input_limit after $&run runs: no figure"
          set failed = 1
          let done = 1
        end
      end
    end
  end
  set plot_a = $plot_b
  let input_a = input_b
  let run = run + 1
end
if $failed eq 1
  echo "void" >> estimate.txt
  quit
end
let top_ratio = ($top_second - $top_first)/4m
let gain = gain_input/top_ratio
let balance_uv = balance*1e6
let balance_runs = run
print balance_uv gain balance_runs
set balance = "$&balance"
set t_obs = "$&t_obs"
echo "gain $&gain" >> estimate.txt
echo "t_obs $t_obs" >> estimate.txt
echo "balance $balance" >> estimate.txt

* BALANCED TRAJECTORY
setplot const
let half_input = balance/2
alter vdp dc = $&half_input
alter vdn dc = $&half_input
let t_stop = t_obs + 50p
set t_stop = "$&t_stop"
tran $step $t_stop
set balanced = $curplot
let split = v($lp) - v($ln)
let split_base = missing
meas tran split_base find split at=$t_obs
set split_base = "$&split_base"
setplot const
if abs($split_base) gt split_limit
  echo "the balanced split is $split_base at t_obs: no figure"
  echo "void" >> estimate.txt
end

* INSTANTS
* Half of the weight spreads the instants evenly in time from the CLK1 edge
* to the last injection, and half by the swing of TAIL, F, S and L, so they
* crowd where the devices switch and the sensitivities change fastest.
let t_last = t_obs - 2*width
set t_last = "$&t_last"
setplot $balanced
linearize v($tail) v($fp) v($sp) v($lp)
let activity = abs(deriv(v($tail))) + abs(deriv(v($fp))) + abs(deriv(v($sp))) + abs(deriv(v($lp)))
let swing = integ(activity)
let swing_start = missing
let swing_last = missing
meas tran swing_start find swing at=$t_start
meas tran swing_last find swing at=$t_last
let warp = 0.5*(time - $t_start)/($t_last - $t_start) + 0.5*(swing - swing_start)/(swing_last - swing_start)
set warped = $curplot
setplot const
let instants = vector(points)
let instants[0] = $t_start
let instants[points - 1] = $t_last
let index = 1
while index lt points - 1
  setplot const
  let level = index/(points - 1)
  set level = "$&level"
  setplot $warped
  let instant = missing
  meas tran instant when warp=$level
  set instant = "$&instant"
  setplot const
  if $instant ge missing
    echo "no instant $&index: no figure"
    echo "void" >> estimate.txt
  end
  let instants[index] = $instant
  let index = index + 1
end

* SENSITIVITY
* Each instant has a reference run whose injection sources carry the
* instant's breakpoints at zero current, since the breakpoints alone move the
* split at t_obs by about half a millivolt. Each charge is scaled from the
* later instant's sensitivity and retried once to keep the split in the
* linear window and the pair's own step under 30 mV. A node whose pair moves
* 3 mV or more with the split still small hardly matters, and the small split
* is kept.
set sources = ( fp fn sp sn lp ln )
let charge_f = 1e-15
let charge_s = 1e-16
let charge_l = 1e-16
let index = points - 1
while index ge 0
  setplot const
  let instant = instants[index]
  let t1 = instant
  let t2 = instant + $width/2
  let t_after = instant + $width
  set t1 = "$&t1"
  set t2 = "$&t2"
  set t_after = "$&t_after"
  foreach source $sources
    alter @iinj_{$source}[pwl] = [ 0 0 $t1 0 $t2 0 $t_after 0 ]
  end
  tran $step $t_stop
  let split = v($lp) - v($ln)
  let split_ref = missing
  meas tran split_ref find split at=$t_obs
  set split_ref = "$&split_ref"
  set reference = $curplot
  foreach node f s l
    setplot $reference
    let pair = v(xstage.xcore.xcomparator.{$node}p) - v(xstage.xcore.xcomparator.{$node}n)
    let pair_ref = missing
    meas tran pair_ref find pair at=$t_after
    set value = "$&pair_ref"
    setplot const
    let pair_ref_{$node} = $value
  end
  setplot const
  if $split_ref ge missing | pair_ref_f ge missing | pair_ref_s ge missing | pair_ref_l ge missing
    echo "no reference run at $&instant: no figure"
    echo "void" >> estimate.txt
  end
  foreach node f s l
    setplot const
    let charge = charge_{$node}
    let tries = 0
    let done = 0
    while done eq 0
      setplot const
      let peak = 2*charge/$width
      set peak = "$&peak"
      alter @iinj_{$node}p[pwl] = [ 0 0 $t1 0 $t2 $peak $t_after 0 ]
      alter @iinj_{$node}n[pwl] = [ 0 0 $t1 0 $t2 $peak $t_after 0 ]
      tran $step $t_stop
      let split = v($lp) - v($ln)
      let pair = v(xstage.xcore.xcomparator.{$node}p) - v(xstage.xcore.xcomparator.{$node}n)
      let split_inj = missing
      let pair_inj = missing
      meas tran split_inj find split at=$t_obs
      meas tran pair_inj find pair at=$t_after
      set split_inj = "$&split_inj"
      set pair_inj = "$&pair_inj"
      setplot const
      if $split_inj ge missing | $pair_inj ge missing
        echo "injection on $node at $&instant gave no waveform: no figure"
        echo "void" >> estimate.txt
      end
      let delta = $split_inj - $split_ref
      let pair_step = $pair_inj - pair_ref_{$node}
      set delta = "$&delta"
      set pair_step = "$&pair_step"
      let tries = tries + 1
      let size = abs(delta)
      let moved = abs(pair_step)
      if size le high_limit & moved le step_limit & (size ge low_limit | moved ge step_limit/10)
        let done = 1
      end
      if tries ge 2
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
    let sensitivity = abs($delta)/charge
    let charge_{$node} = target/max(sensitivity, 1e10)
    alter @iinj_{$node}p[pwl] = [ 0 0 $t1 0 $t2 0 $t_after 0 ]
    alter @iinj_{$node}n[pwl] = [ 0 0 $t1 0 $t2 0 $t_after 0 ]
  end
  let index = index - 1
end
foreach source $sources
  alter @iinj_{$source}[pwl] = [ 0 0 1 0 ]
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
  if index lt 0
    let instant = $t_rise - 0.5n
  else
    let instant = instants[index]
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
