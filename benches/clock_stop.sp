nemra-sar code after a clock stop in tracking
.include spice/sar_core.spice
.include spice/cdac.spice
.include spice/sar_digital.spice

.param stop_cycles = 320
.param input_mv = 1045.1

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vrefn vrefn 0 0

* INPUTS
vsource_p source_p 0 {0.9 + input_mv/2000}
vsource_n source_n 0 {0.9 - input_mv/2000}
rsource_p source_p vinp 200
rsource_n source_n vinn 200

* CLOCK AND RESET
* Conversions start as in dc_codes. The second one loses stop_cycles whole
* cycles of clock in cycle 1 of its tracking phase, so its bootstrapped gates
* float on their capacitors for that long with sample high. The clock stops
* and restarts while it is low, so no edge is cut.
.param t_stop = 1480n
.param t_restart = {1480n + stop_cycles*62.5n}
vfree free_clock 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
bclock clock_source 0 v = (time < t_stop || time > t_restart) ? v(free_clock) : 0
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 260n 0 261n {vdd})
vcycles cycles 0 {stop_cycles}

* CONVERTER
xcore vdd 0 vrefp vcm vrefn vinp vinn clk sample cmp_en
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ dnp8 dnp7 dnp6 dnp5 dnp4 dnp3 dnp2 dnp1 dnp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0
+ cmp sar_core
xlogic clk rst_n cmp sample cmp_en
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ dnp8 dnp7 dnp6 dnp5 dnp4 dnp3 dnp2 dnp1 dnp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc sar_digital

* The 2 ns step limit keeps a stop of hundreds of microseconds short. The
* three codes are compared within one run, so the limit applies to all alike.
.tran 0.2n {3450n + stop_cycles*62.5n} 0 2n

.control
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
save v(xcore.xsample_p.g) v(xcore.xsample_n.g) v(cycles)
run

* CODES BEFORE, AFTER AND PAST THE STOP
let conversion = 1
while conversion <= 3
  let code = 0
  let weight = 512
  let bit = 9
  while bit >= 0
    meas tran level find v(dout$&bit) when v(eoc)=0.8 rise=$&conversion
    let code = code + weight * (level gt 0.8)
    let weight = weight / 2
    let bit = bit - 1
  end
  echo "code$&conversion = $&code"
  let code$&conversion = code
  let conversion = conversion + 1
end

* GATE DROOP OVER THE STOP
let stop_end = 1479e-9 + v(cycles)[0]*62.5e-9
meas tran gate_p_start find v(xcore.xsample_p.g) at=1479n
meas tran gate_p_end find v(xcore.xsample_p.g) at=$&stop_end
meas tran gate_n_start find v(xcore.xsample_n.g) at=1479n
meas tran gate_n_end find v(xcore.xsample_n.g) at=$&stop_end
let droop_p_mv = (gate_p_start - gate_p_end)*1e3
let droop_n_mv = (gate_n_start - gate_n_end)*1e3
print droop_p_mv droop_n_mv
let code_shift = abs(code2 - code1)
let code_shift_after = abs(code3 - code1)
print code_shift code_shift_after
.endc
.end
