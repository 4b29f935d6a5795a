comp_offset: input offset of one mismatch sample by bisection

.include benches/comp_stage.inc
.param vin=0

vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rsample sample_source sample 50

* INPUTS AT 0.9 V COMMON MODE
vp inp_src 0 {0.9+vin/2}
vn inn_src 0 {0.9-vin/2}

xstage vdd clk en sample inp_src inn_src q vrefp vcm comp_stage
.ic v(q)=0

.control
save v(vdd) v(q) v(xstage.xcore.clk1)

* Every step is a fresh single decision from a latch holding 0, so the step
* sees no history. The sample's mismatch stays fixed across alterparam.
* Twelve halvings of 60 mV leave 15 uV.
set low = -30e-3
set high = 30e-3
let step = 0
while step lt 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vin = $middle
  reset
  tran 50p 20n
  let half = v(vdd)[0]/2
  let t_rise = -1
  meas tran t_rise when v(xstage.xcore.clk1)=half rise=1
  if t_rise lt 0
    echo "comp_offset: no CLK1 edge, no figure"
    quit 1
  end
  let t_read = t_rise + 12n
  meas tran q_end find v(q) at=t_read
  if q_end gt half
    set high = $middle
  else
    set low = $middle
  end
  setplot const
  let step = step + 1
end
* An offset beyond the search range gives no figure, not the range's end.
if ($low gt -29.9e-3) & ($high lt 29.9e-3)
  let offset_mv = ($low + $high)/2*1e3
  print offset_mv
else
  echo "comp_offset: offset outside +-30 mV, no figure"
end
.endc
.end
