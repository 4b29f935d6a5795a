comp_delay: decision time at +1 mV and -1 mV

.include benches/comp_stage.inc
.param vin=1m

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vcmp vcmp 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}

* INPUTS
vpp inp_pos 0 {0.9+vin/2}
vpn inn_pos 0 {0.9-vin/2}
vmp inp_neg 0 {0.9-vin/2}
vmn inn_neg 0 {0.9+vin/2}

* Each copy starts with its SR latch holding the opposite of the right answer.
xpos vdd vcmp clk en inp_pos inn_pos q_pos qb_pos comp_stage
xneg vdd vdd clk en inp_neg inn_neg q_neg qb_neg comp_stage
.ic v(q_pos)=0 v(qb_neg)=0

.control
tran 5p 68n
let half = v(vdd)[0]/2

meas tran t_rise when v(xpos.clk1)=half rise=1
meas tran t_fall when v(xpos.clk1)=half fall=1
meas tran t_rise_neg when v(xneg.clk1)=half rise=1
meas tran q_end_pos find v(q_pos) at=t_fall
meas tran q_end_neg find v(q_neg) at=t_fall

* comparator current over one whole clock period with cmp_en high
meas tran i_cmp avg i(vcmp) from=5n to=67.5n
let cmp_current_ua = -i_cmp*1e6
print cmp_current_ua

* A wrong or unsettled decision leaves no figure.
let good_pos = q_end_pos gt 0.9*v(vdd)[0]
let good_neg = q_end_neg lt 0.1*v(vdd)[0]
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
