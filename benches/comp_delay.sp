comp_delay: decision time at +1 mV and -1 mV

.include benches/comp_stage.inc
.option klu
.param vin=1m

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}

* SAMPLING
* Tracking holds in the operating point and ends 4 ns before the first clock
* edge, so the top plates float on the arrays when the comparator fires.
vsample sample_source 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rsample sample_source sample 50

* INPUTS
vpp inp_pos 0 {0.9+vin/2}
vpn inn_pos 0 {0.9-vin/2}
vmp inp_neg 0 {0.9-vin/2}
vmn inn_neg 0 {0.9+vin/2}

* Each timed copy starts with its SR latch holding the opposite of the right
* answer. The state of the SR latch loads the comparator a little unevenly, so
* a held copy with the same preset and the opposite input must keep its
* state. Without it a comparator that ignores its input still looks right.
xpos vdd clk en sample inp_pos inn_pos q_pos vrefp vcm comp_stage
xneg vdd clk en sample inp_neg inn_neg q_neg vrefp vcm comp_stage
xpos_hold vdd clk en sample inp_neg inn_neg q_pos_hold vrefp vcm comp_stage
xneg_hold vdd clk en sample inp_pos inn_pos q_neg_hold vrefp vcm comp_stage
.ic v(q_pos)=0 v(xneg.xcore.qb)=0 v(q_pos_hold)=0 v(xneg_hold.xcore.qb)=0

.control
save v(vdd) v(q_pos) v(q_neg) v(q_pos_hold) v(q_neg_hold) v(xpos.xcore.clk1) v(xneg.xcore.clk1)
tran 50p 40n
let half = v(vdd)[0]/2

meas tran t_rise when v(xpos.xcore.clk1)=half rise=1
meas tran t_fall when v(xpos.xcore.clk1)=half fall=1
meas tran t_rise_neg when v(xneg.xcore.clk1)=half rise=1
meas tran q_end_pos find v(q_pos) at=t_fall
meas tran q_end_neg find v(q_neg) at=t_fall

* A wrong or unsettled decision leaves no figure.
meas tran q_hold_pos find v(q_pos_hold) at=t_fall
meas tran q_hold_neg find v(q_neg_hold) at=t_fall
let good_pos = (q_end_pos gt 0.9*v(vdd)[0]) & (q_hold_pos lt 0.1*v(vdd)[0])
let good_neg = (q_end_neg lt 0.1*v(vdd)[0]) & (q_hold_neg gt 0.9*v(vdd)[0])
if good_pos
  meas tran t_q_pos when v(q_pos)=half rise=1 from=t_rise
  let decision_pos_ns = (t_q_pos - t_rise)*1e9
  print decision_pos_ns
else
  echo "positive input: wrong or unsettled decision"
end
if good_neg
  meas tran t_q_neg when v(q_neg)=half fall=1 from=t_rise_neg
  let decision_neg_ns = (t_q_neg - t_rise_neg)*1e9
  print decision_neg_ns
else
  echo "negative input: wrong or unsettled decision"
end
if good_pos & good_neg
  let decision_ns = max(decision_pos_ns, decision_neg_ns)
  print decision_ns
end
.endc
.end
