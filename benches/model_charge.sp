model_charge: top-plate charge against top-plate voltage, sar_core at the sampling instant
.option klu
.include spice/sar_core.spice
.include spice/cdac.spice

* The sampling switches are off, the comparator is in reset and every bottom
* plate rests on VCM, as just after sample falls. Each top plate is forced
* from the bench and swept over the input range, P up while N comes down, as
* the two plates part in the converter. The ramp starts 50 mV outside the
* range at each end, because the bottom plates lag it by a fixed step through
* their switches and that step must settle before the range begins.

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 dc {vcm} ac 1
vrefn vrefn 0 0

* INPUTS AT THE COMMON MODE
vsource_p source_p 0 0.9
vsource_n source_n 0 0.9
rsource_p source_p vinp 200
rsource_n source_n vinn 200

* TOP PLATES
vtop_p xcore.topp 0 pwl(0 0.9 100n 0.9 200n 0.25 300n 0.25 1600n 1.55 1700n 1.55)
vtop_n xcore.topn 0 pwl(0 0.9 100n 0.9 200n 1.55 300n 1.55 1600n 0.25 1700n 0.25)

xcore vdd 0 vrefp vcm vrefn vinp vinn 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ cmp sar_core

.control
* ARRAY
* With the top plates held, VCM drives only the bottom plates, so the top
* current at 100 kHz is the array's capacitance alone.
op
ac lin 1 100k 100k
let omega = 2*pi*100e3
let array_p = imag(i(vtop_p))/omega
let array_n = imag(i(vtop_n))/omega
echo "array $&array_p $&array_n" > model_charge.txt

* SWEEP
* The charge comes from integrating the source currents in the script, which
* takes the ramp from 300 ns to 1600 ns.
save v(xcore.topp) v(xcore.topn) vtop_p#branch vtop_n#branch
tran 1n 1600n
set wr_singlescale
set wr_vecnames
wrdata model_charge_sweep.txt v(xcore.topp) vtop_p#branch v(xcore.topn) vtop_n#branch
echo "complete" >> model_charge.txt
.endc
.end
