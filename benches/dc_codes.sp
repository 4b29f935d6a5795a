nemra-sar eight DC inputs on transistors
.option klu
.include spice/sar_core.spice
.include spice/cdac.spice
.include spice/sar_digital.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vrefn vrefn 0 0

* INPUTS
* Eight differential levels (2k-7)*149.3 mV around 0.9 V, off the code grid.
* Each level changes in the hold phase of the conversion before its own.
vsource_p source_p 0 pwl(0 {0.9-0.52255} 800n {0.9-0.52255} 810n {0.9-0.37325} 1800n {0.9-0.37325} 1810n {0.9-0.22395} 2800n {0.9-0.22395} 2810n {0.9-0.07465} 3800n {0.9-0.07465} 3810n {0.9+0.07465} 4800n {0.9+0.07465} 4810n {0.9+0.22395} 5800n {0.9+0.22395} 5810n {0.9+0.37325} 6800n {0.9+0.37325} 6810n {0.9+0.52255})
vsource_n source_n 0 pwl(0 {0.9+0.52255} 800n {0.9+0.52255} 810n {0.9+0.37325} 1800n {0.9+0.37325} 1810n {0.9+0.22395} 2800n {0.9+0.22395} 2810n {0.9+0.07465} 3800n {0.9+0.07465} 3810n {0.9-0.07465} 4800n {0.9-0.07465} 4810n {0.9-0.22395} 5800n {0.9-0.22395} 5810n {0.9-0.37325} 6800n {0.9-0.37325} 6810n {0.9-0.52255})
rsource_p source_p vinp 200
rsource_n source_n vinn 200

* CLOCK AND RESET
* rst_n is released between two falling edges, so conversions start with
* sample rising at 406.75 ns, and the host takes each code as eoc rises at
* 1406.75 ns + k us.
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 260n 0 261n {vdd})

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
.tran 1n 8450n 0 2n

.control
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
save v(vdd) v(vrefp) v(vcm) vdd#branch vrefp#branch vcm#branch
save v(xcore.topp) v(xcore.topn) v(clk)
run

* TOP PLATES FOR THE CONVERSION PLOT
wrdata top_plates.txt v(xcore.topp) v(xcore.topn) v(clk)

* CODES
let conversion = 1
while conversion <= 8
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
  let conversion = conversion + 1
end

* APPLIED INPUTS
echo "vin1_mv = -1045.1"
echo "vin2_mv = -746.5"
echo "vin3_mv = -447.9"
echo "vin4_mv = -149.3"
echo "vin5_mv = 149.3"
echo "vin6_mv = 447.9"
echo "vin7_mv = 746.5"
echo "vin8_mv = 1045.1"

* POWER FROM SUPPLY AND REFERENCE
* The logic has no supply here, so the figure leaves it out.
let drawn = -(v(vdd) * vdd#branch + v(vrefp) * vrefp#branch + v(vcm) * vcm#branch)
meas tran power_w avg drawn from=406.75n to=8406.75n
let power_uw = power_w * 1e6
print power_uw
.endc
.end
