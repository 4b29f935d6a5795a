comp_offset: input offset of one mismatch sample by secant search on the latch split

.include benches/comp_stage.inc
.option klu

vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rsample sample_source sample 50

* INPUTS AT 0.9 V COMMON MODE
* The search moves both sources with alter.
vp inp_src 0 0.9
vn inn_src 0 0.9

xstage vdd clk en sample inp_src inn_src q vrefp vcm comp_stage
.ic v(q)=0

.control
save v(vdd) v(q) v(xstage.xcore.clk1) v(xstage.xcore.xcomparator.lp) v(xstage.xcore.xcomparator.ln)

* SEARCH SETTINGS
* Until the offset is bracketed, each step is a secant on the latch split
* LP-LN, read every 50 ps from 0.4 ns to 4.4 ns after the CLK1 edge. The
* secant takes the latest of those times at which both of its points are
* still under 0.2 V, and the step is lengthened by a quarter and 20 uV so
* that it crosses the offset.
* Once bracketed, the split is taken at the time it reaches VDD/2. Near the
* offset that time grows as tau ln(1/|input - offset|), so the offset divides
* the bracket in the ratio exp((t_high - t_low)/tau).
* The search ends with two decisions 15 uV apart that disagree, the
* resolution of twelve halvings of 60 mV.
let probes = 81
let probe_first = 0.4e-9
let probe_step = 50e-12
let linear = 0.2
let tau = 80e-12
let spacing = 15e-6
let steps_max = 16
let inputs = vector(steps_max)*0
let decisions = vector(steps_max)*0
let splits = vector(steps_max*probes)*0
let low = -30e-3
let high = 30e-3
let low_found = 0
let high_found = 0
let low_time = 0
let high_time = 0
let time_half = 0
let step = 0
let searching = 1

while searching
  * NEXT INPUT
  let input = 0
  let bracketed = low_found & high_found
  if step eq 1
    let input = 2e-3 - 4e-3*decisions[0]
  end
  let secant = (step ge 2) & (bracketed eq 0)
  if secant
    let first = step - 2
    let second = step - 1
    let last = inputs[second]
    let found = 0
    let estimate = 0
    let probe = probes - 1
    while probe ge 0
      let split_a = splits[first*probes + probe]
      let split_b = splits[second*probes + probe]
      let usable = (found eq 0) & (abs(split_a) lt linear) & (abs(split_b) lt linear) & (split_a ne split_b)
      if usable
        let estimate = inputs[first] - split_a*(inputs[second] - inputs[first])/(split_b - split_a)
        let found = 1
      end
      let probe = probe - 1
    end
    let direction = 1 - 2*decisions[second]
    let estimate = estimate + 0.25*(estimate - last) + 20e-6*direction
    let outside = (found eq 0) | (estimate le low) | (estimate ge high)
    if outside
      let estimate = (low + high)/2
    end
    let input = estimate
  end
  if bracketed
    let ratio = exp((high_time - low_time)/tau)
    let estimate = low + (high - low)*ratio/(1 + ratio)
    let input = estimate
    * An estimate next to either end is confirmed one spacing inside it.
    let near_low = estimate - low lt spacing/2
    let near_high = high - estimate lt spacing/2
    if near_low
      let input = low + spacing
    end
    if near_high
      let input = high - spacing
    end
  end
  let inputs[step] = input
  let level_p = 0.9 + input/2
  let level_n = 0.9 - input/2
  set level_p = "$&level_p"
  set level_n = "$&level_n"

  * ONE DECISION
  * Every transient starts from its own operating point with the SR latch
  * holding 0, so no decision sees the one before it.
  alter vp dc = $level_p
  alter vn dc = $level_n
  tran 50p 12n
  let half = v(vdd)[0]/2
  let t_rise = -1
  meas tran t_rise when v(xstage.xcore.clk1)=half rise=1
  if t_rise lt 0
    echo "comp_offset: no CLK1 edge, no figure"
    quit 1
  end
  let t_read = t_rise + 5n
  let q_end = -1
  meas tran q_end find v(q) at=t_read
  let settled = (q_end gt -0.5) & ((q_end lt 0.1*v(vdd)[0]) | (q_end gt 0.9*v(vdd)[0]))
  if settled eq 0
    echo "comp_offset: no settled decision with INP at $level_p V, no figure"
    quit 1
  end
  let split = v(xstage.xcore.xcomparator.lp) - v(xstage.xcore.xcomparator.ln)
  let probe = 0
  while probe lt probes
    let t_probe = t_rise + probe_first + probe*probe_step
    let split_at = 10
    meas tran split_at find split at=t_probe
    if split_at gt 5
      echo "comp_offset: no latch split at $&t_probe s, no figure"
      quit 1
    end
    let splits[step*probes + probe] = split_at
    let probe = probe + 1
  end
  let split_size = abs(split)
  let t_half = -1
  meas tran t_half when split_size=half rise=1 from=t_rise
  if t_half lt 0
    echo "comp_offset: the latch split never reached VDD/2, no figure"
    quit 1
  end
  let time_half = t_half - t_rise
  let decisions[step] = q_end gt half
  setplot const

  * BRACKET
  let raises_high = decisions[step] & (input lt high)
  let raises_low = (decisions[step] eq 0) & (input gt low)
  if raises_high
    let high = input
    let high_time = time_half
    let high_found = 1
  end
  if raises_low
    let low = input
    let low_time = time_half
    let low_found = 1
  end
  let decided = decisions[step]
  echo "comp_offset: step $&step at $&input V decided $&decided"
  let step = step + 1
  let done = low_found & high_found & (high - low lt 1.01*spacing)
  let searching = (done eq 0) & (step lt steps_max)
end

* An offset beyond +-30 mV, or a search that runs out of steps, gives no
* figure, never the range's end.
if done
  let offset_mv = (low + high)/2*1e3
  print offset_mv
else
  echo "comp_offset: no confirming pair within $&steps_max decisions, no figure"
  quit 1
end
.endc
.end
