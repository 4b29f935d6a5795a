comp_offset: input offset of one mismatch sample by bisection

.include benches/comp_stage.inc
.param vin=0

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}

* INPUTS AT 0.9 V COMMON MODE
vp inp_src 0 {0.9+vin/2}
vn inn_src 0 {0.9-vin/2}

xstage vdd vdd clk en inp_src inn_src q qb comp_stage
.ic v(q)=0

.control
* Every step is a fresh single decision from a latch holding 0, so the step
* sees no history. The sample's mismatch stays fixed across alterparam.
set low = -30e-3
set high = 30e-3
let step = 0
while step lt 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vin = $middle
  reset
  tran 10p 40n
  let half = v(vdd)[0]/2
  meas tran t_fall when v(xstage.clk1)=half fall=1
  meas tran q_end find v(q) at=t_fall
  if q_end gt half
    set high = $middle
  else
    set low = $middle
  end
  setplot const
  let step = step + 1
end
let offset_mv = ($low + $high)/2*1e3
print offset_mv
.endc
.end
