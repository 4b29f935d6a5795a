bootstrap switch gate, drain and source pair stress with full-scale steps both ways
.include spice/sar_core.spice
.include spice/cdac.spice

* SUPPLY AND CLOCK
* The run starts in hold with the bootstrap capacitors charged by the
* operating point. One tracking phase of 310 ns starts at 40 ns.
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VCK ck 0 PULSE(0 {vdd} 40n 1n 1n 309n 1000n)
RCK ck ckb 50

* INPUTS
* The top plates hold the last samples at the two ends of the range, and the
* inputs step to the other ends during hold. So the P side takes the 0.3 to
* 1.5 V step and the N side the opposite one, and tracking ends at both ends.
VSP srcp 0 PWL(0 0.3 10n 0.3 11n 1.5)
VSN srcn 0 PWL(0 1.5 10n 1.5 11n 0.3)
RSP srcp vinp 200
RSN srcn vinn 200

* STEP CONTROL
* The tick sources drive nothing. Their edges are breakpoints every 5 ps, so
* the step stays near 2 ps while the control nodes switch (the input step and
* both sample edges) and grows to 100 ps elsewhere.
VTICK_INPUT tick_input 0 PULSE(0 1 9.9n 5p 5p 5p 20p 130)
VTICK_RISE tick_rise 0 PULSE(0 1 40n 5p 5p 5p 20p 175)
VTICK_FALL tick_fall 0 PULSE(0 1 350n 5p 5p 5p 20p 250)
RTICK_INPUT tick_input 0 1k
RTICK_RISE tick_rise 0 1k
RTICK_FALL tick_fall 0 1k

* CONVERTER AS THE LOAD
* Both switches sample onto the real arrays with every plate on VCM, and the
* comparator stays in reset with its clock gated off.
VREFP vrefp 0 {vref}
XCORE vdd 0 vrefp vcm 0 vinp vinn 0 ckb 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ cmp sar_core
.ic v(xcore.topp)=0.3 v(xcore.topn)=1.5

.control
save v(xcore.sample) v(vdd) v(vinp) v(vinn) v(xcore.topp) v(xcore.topn)
+ v(xcore.xsample_p.sb) v(xcore.xsample_p.si) v(xcore.xsample_p.g) v(xcore.xsample_p.ct) v(xcore.xsample_p.cb) v(xcore.xsample_p.p) v(xcore.xsample_p.x) v(xcore.xsample_p.x1)
+ v(xcore.xsample_n.sb) v(xcore.xsample_n.si) v(xcore.xsample_n.g) v(xcore.xsample_n.ct) v(xcore.xsample_n.cb) v(xcore.xsample_n.p) v(xcore.xsample_n.x) v(xcore.xsample_n.x1)

* The control nodes switch in tens of ps. At a 50 ps step their rail
* overshoot is clipped by about 50 mV, at 10 ps by 1 mV, and 1 ps gives the
* same figures as 2 ps within 1 mV.
tran 50p 420n 0 100p

* FINE WINDOWS
* A simulator that skips the tick breakpoints would clip the peaks silently,
* so each window must hold at least one time point per 2 ps.
compose window_start values 9.9e-9 40e-9 350e-9
compose window_end values 12.5e-9 43.5e-9 355e-9
let k = 0
while k < 3
  let inside = (time ge window_start[k]) * (time le window_end[k])
  let fine_points = mean(inside)*length(inside)
  let from = window_start[k]
  if fine_points < (window_end[k] - from)/2e-12
    echo "boot_stress: $&fine_points time points in the window from $&from s, the step is too coarse"
    quit 1
  end
  let k = k + 1
end

define pmax(a,b) (a+b+abs(a-b))/2
define dgs(d,g,s) pmax(pmax(abs(d-g),abs(g-s)),abs(d-s))

* WORST PAIR PER DEVICE
let inv1 = 0
let inv2 = 0
let ms = 0
let mi = 0
let mcb = 0
let mct = 0
let mtg = 0
let mpu = 0
let mpd = 0
let mk = 0
let mg1 = 0
let mg2 = 0
let mg3 = 0
let mxp = 0
let c1 = 0
let csmall = 0
foreach s p n
  let inv1 = pmax(inv1, vecmax(pmax(dgs(v(xcore.xsample_{$s}.sb), v(xcore.sample), v(vdd)), dgs(v(xcore.xsample_{$s}.sb), v(xcore.sample), 0))))
  let inv2 = pmax(inv2, vecmax(pmax(dgs(v(xcore.xsample_{$s}.si), v(xcore.xsample_{$s}.sb), v(vdd)), dgs(v(xcore.xsample_{$s}.si), v(xcore.xsample_{$s}.sb), 0))))
  let ms = pmax(ms, vecmax(dgs(v(vin{$s}), v(xcore.xsample_{$s}.g), v(xcore.top{$s}))))
  let mi = pmax(mi, vecmax(dgs(v(vin{$s}), v(xcore.xsample_{$s}.g), v(xcore.xsample_{$s}.cb))))
  let mcb = pmax(mcb, vecmax(dgs(v(xcore.xsample_{$s}.cb), v(xcore.xsample_{$s}.sb), 0)))
  let mct = pmax(mct, vecmax(dgs(v(xcore.xsample_{$s}.ct), v(xcore.xsample_{$s}.g), v(vdd))))
  let mtg = pmax(mtg, vecmax(dgs(v(xcore.xsample_{$s}.g), v(xcore.xsample_{$s}.p), v(xcore.xsample_{$s}.ct))))
  let mpu = pmax(mpu, vecmax(dgs(v(xcore.xsample_{$s}.p), v(xcore.xsample_{$s}.si), v(vdd))))
  let mpd = pmax(mpd, vecmax(dgs(v(xcore.xsample_{$s}.p), v(xcore.xsample_{$s}.g), v(xcore.xsample_{$s}.cb))))
  let mk = pmax(mk, vecmax(dgs(v(xcore.xsample_{$s}.p), v(xcore.xsample_{$s}.si), v(xcore.xsample_{$s}.cb))))
  let mg1 = pmax(mg1, vecmax(dgs(v(xcore.xsample_{$s}.g), v(xcore.xsample_{$s}.ct), v(xcore.xsample_{$s}.x1))))
  let mg3 = pmax(mg3, vecmax(dgs(v(xcore.xsample_{$s}.x1), v(vdd), v(xcore.xsample_{$s}.x))))
  let mg2 = pmax(mg2, vecmax(dgs(v(xcore.xsample_{$s}.x), v(xcore.xsample_{$s}.sb), 0)))
  let mxp = pmax(mxp, vecmax(dgs(v(xcore.xsample_{$s}.x), v(xcore.xsample_{$s}.sb), v(vdd))))
  let c1 = pmax(c1, vecmax(abs(v(xcore.xsample_{$s}.ct)-v(xcore.xsample_{$s}.cb))))
  let csmall = pmax(csmall, vecmax(pmax(pmax(abs(v(xcore.xsample_{$s}.p)-v(vdd)), abs(v(xcore.xsample_{$s}.x))), abs(v(xcore.xsample_{$s}.si)))))
end
let dummy = vecmax(pmax(dgs(v(vinn), 0, v(xcore.topp)), dgs(v(vinp), 0, v(xcore.topn))))

let worst = pmax(pmax(pmax(pmax(inv1, inv2), pmax(ms, mi)), pmax(pmax(mcb, mct), pmax(mtg, mpu))), pmax(pmax(pmax(mpd, mk), pmax(mg1, mg2)), pmax(pmax(mg3, mxp), pmax(c1, csmall))))

* FIGURES
echo "stress_inv1_v = $&inv1"
echo "stress_inv2_v = $&inv2"
echo "stress_ms_v = $&ms"
echo "stress_mi_v = $&mi"
echo "stress_mcb_v = $&mcb"
echo "stress_mct_v = $&mct"
echo "stress_mtg_v = $&mtg"
echo "stress_mpu_v = $&mpu"
echo "stress_mpd_v = $&mpd"
echo "stress_mk_v = $&mk"
echo "stress_mg1_v = $&mg1"
echo "stress_mg2_v = $&mg2"
echo "stress_mg3_v = $&mg3"
echo "stress_mxp_v = $&mxp"
echo "stress_c1_v = $&c1"
echo "stress_csmall_v = $&csmall"
echo "stress_dummy_v = $&dummy"
echo "vmax_v = $&worst"
.endc
.end
