nemra-sar first conversions after a supply ramp
.option klu
.include spice/sar_core.spice
.include spice/cdac.spice
.include spice/sar_digital.spice

* SUPPLY AND REFERENCE
* VDD ramps from 0 V in 200 ns while the bench reference is already up.
vdd vdd 0 pwl(0 0 200n {vdd})
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vrefn vrefn 0 0

* INPUT
* One level off the code grid, 447.9 mV differential as in dc_codes.
vsource_p source_p 0 {0.9+0.22395}
vsource_n source_n 0 {0.9-0.22395}
rsource_p source_p vinp 200
rsource_n source_n vinn 200

* CLOCK AND RESET
* The clock starts once the supply is up and rst_n is released two cycles
* later, so sample first rises at 531.75 ns and eoc rises at 1531.75 ns and
* 2531.75 ns.
vclock clock_source 0 pulse(0 {vdd} 250n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 390n 0 391n {vdd})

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

* Internal steps may reach 2 ns between events. Clock edges and decisions
* force shorter ones, and the codes are those of 0.2 ns steps.
.tran 1n 2600n 0 2n

.control
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run

* FIRST TWO CODES
let conversion = 1
while conversion <= 2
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
let code_step = abs(code2 - code1)
print code_step
.endc
.end
