nemra-sar tracking after a full-scale input step
.include spice/sar_core.spice
.include spice/cdac.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vcm vcm 0 {vcm}
vrefn vrefn 0 0

* INPUTS
* The top plates hold +1.2 V from the last sample and the new input is
* -1.2 V, the largest step that tracking can meet.
.param rsource=200
vsource_p source_p 0 0.3
vsource_n source_n 0 1.5
rsource_p source_p vinp {rsource}
rsource_n source_n vinn {rsource}
.ic v(xcore.topp)=1.5 v(xcore.topn)=0.3

* CONTROLS
* Hold for 300 ns so the bootstrap capacitors charge, then track from 300 ns.
* The plates rest at VCM and the comparator stays in reset.
vsample sample_source 0 pwl(0 0 300n 0 301n {vdd})
rsample sample_source sample 50
vlow low 0 0

xcore vdd 0 vrefp vcm vrefn vinp vinn low sample low
+ low low low low low low low low low
+ low low low low low low low low low
+ low low low low low low low low low
+ low low low low low low low low low
+ cmp sar_core

.tran 0.1n 640n 0 0.25n

.control
save v(vdd) v(xcore.topp) v(xcore.topn) v(xcore.sample)
run

* TIME TO 0.1 LSB
* The figure is void if the difference is still outside the band at the end
* of the window that tracking has in the converter (312.5 ns).
let half = v(vdd)[0]/2
meas tran t_sample when v(xcore.sample)=half rise=1
let error = abs(v(xcore.topp) - v(xcore.topn) + 1.2)
meas tran error_end find error at=612n
if error_end gt 0.234e-3
  echo "tracking: still outside 0.1 LSB at the end of tracking"
else
  meas tran t_settled when error=0.234e-3 fall=last
  let tracking_ns = (t_settled - t_sample)*1e9
  print tracking_ns
end
.endc
.end
