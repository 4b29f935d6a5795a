bootstrap switch on-resistance over the input range, tracking transient from power-up
.include spice/sar_core.spice
.include spice/cdac.spice

* SUPPLY AND CLOCK
* The supply ramps from 0 V and SAMPLE stays low for 125 ns after it, as in reset,
* so the first tracking phase runs on the first charge of the bootstrap capacitor.
VDD vdd 0 PWL(0 0 10n {vdd})
VCM vcm 0 {vcm}
VCK ck 0 PULSE(0 {vdd} 135n 1n 1n 309n 1000n)
RCK ck ckb 50
* INPUTS
* Thirteen levels 0.1 V apart, one per conversion, set during hold. Each level
* starts 10 mV low and steps 20 mV up 210 ns into tracking.
VSP srcp 0 PWL(0 0.29 0.345u 0.29 0.3451u 0.31 0.6u 0.31 0.601u 0.39 1.345u 0.39 1.3451u 0.41
+ 1.6u 0.41 1.601u 0.49 2.345u 0.49 2.3451u 0.51 2.6u 0.51 2.601u 0.59 3.345u 0.59 3.3451u 0.61
+ 3.6u 0.61 3.601u 0.69 4.345u 0.69 4.3451u 0.71 4.6u 0.71 4.601u 0.79 5.345u 0.79 5.3451u 0.81
+ 5.6u 0.81 5.601u 0.89 6.345u 0.89 6.3451u 0.91 6.6u 0.91 6.601u 0.99 7.345u 0.99 7.3451u 1.01
+ 7.6u 1.01 7.601u 1.09 8.345u 1.09 8.3451u 1.11 8.6u 1.11 8.601u 1.19 9.345u 1.19 9.3451u 1.21
+ 9.6u 1.21 9.601u 1.29 10.345u 1.29 10.3451u 1.31 10.6u 1.31 10.601u 1.39 11.345u 1.39 11.3451u 1.41
+ 11.6u 1.41 11.601u 1.49 12.345u 1.49 12.3451u 1.51 12.6u 1.51)
VSN srcn 0 PWL(0 1.49 0.345u 1.49 0.3451u 1.51 0.6u 1.51 0.601u 1.39 1.345u 1.39 1.3451u 1.41
+ 1.6u 1.41 1.601u 1.29 2.345u 1.29 2.3451u 1.31 2.6u 1.31 2.601u 1.19 3.345u 1.19 3.3451u 1.21
+ 3.6u 1.21 3.601u 1.09 4.345u 1.09 4.3451u 1.11 4.6u 1.11 4.601u 0.99 5.345u 0.99 5.3451u 1.01
+ 5.6u 1.01 5.601u 0.89 6.345u 0.89 6.3451u 0.91 6.6u 0.91 6.601u 0.79 7.345u 0.79 7.3451u 0.81
+ 7.6u 0.81 7.601u 0.69 8.345u 0.69 8.3451u 0.71 8.6u 0.71 8.601u 0.59 9.345u 0.59 9.3451u 0.61
+ 9.6u 0.61 9.601u 0.49 10.345u 0.49 10.3451u 0.51 10.6u 0.51 10.601u 0.39 11.345u 0.39 11.3451u 0.41
+ 11.6u 0.41 11.601u 0.29 12.345u 0.29 12.3451u 0.31 12.6u 0.31)
RSP srcp vinp 200
RSN srcn vinn 200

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

.control
save v(vinp) v(vinn) v(xcore.topp) v(xcore.topn)
+ @m.xcore.xsample_p.xms.msky130_fd_pr__nfet_01v8[id] @m.xcore.xsample_n.xms.msky130_fd_pr__nfet_01v8[id]
+ v(xcore.xsample_p.ct) v(xcore.xsample_p.cb) v(xcore.xsample_n.ct) v(xcore.xsample_n.cb)
* A 1 ns step reads the on-resistance of a 100 ps step within 0.1 ohm.
tran 1n 12.8u

* ON-RESISTANCE 1 NS AFTER EACH STEP
* Drain-source voltage over the drain current of MS, a few mV across the
* channel. Read on the 200 ohm source resistor instead, the on-resistance
* comes out 3 to 4% low, since that resistor also feeds MI, the bootstrap
* capacitor and the other side's dummy. Both sides cover the range, in
* opposite order.
let ron_max = 0
let ron_min = 1e9
let k = 0
while k < 13
  let tm = k*1e-6 + 346.1e-9
  foreach side p n
    meas tran vd find v(vin{$side}) at=$&tm
    meas tran vs find v(xcore.top{$side}) at=$&tm
    meas tran id find @m.xcore.xsample_{$side}.xms.msky130_fd_pr__nfet_01v8[id] at=$&tm
    if abs(id) < 1e-6
      echo "boot_ron: no charging current at $&tm s"
      quit 1
    end
    let ron = (vd - vs)/id
    if ron > ron_max
      let ron_max = ron
    end
    if ron < ron_min
      let ron_min = ron
    end
  end
  let k = k + 1
end
let ron_spread = ron_max - ron_min

* BOOTSTRAP CHARGE AT EACH TRACK START
let vboot_min = 10
let k = 0
while k < 13
  let tm = k*1e-6 + 135e-9
  foreach side p n
    meas tran top find v(xcore.xsample_{$side}.ct) at=$&tm
    meas tran bottom find v(xcore.xsample_{$side}.cb) at=$&tm
    if top - bottom < vboot_min
      let vboot_min = top - bottom
    end
  end
  let k = k + 1
end

* FIGURES
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_spread_ohm = $&ron_spread"
echo "vboot_min_v = $&vboot_min"
.endc
.end
