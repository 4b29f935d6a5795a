bootstrap switch distortion, sampled differential sine near Nyquist at -1 dBFS
.include spice/sar_core.spice
.include spice/cdac.spice

* SUPPLY AND CLOCK
VDD vdd 0 PWL(0 0 10n {vdd})
VCM vcm 0 {vcm}
VCK ck 0 PULSE(0 {vdd} 135n 1n 1n 309n 1000n)
RCK ck ckb 50

* INPUTS
* 0.535 V peak on each side around 0.9 V is 1.07 V peak differential (-1 dBFS).
* 31 cycles in 64 samples puts the tone in bin 31 (484.375 kHz).
VSP srcp 0 SIN(0.9 0.535 484.375k)
VSN srcn 0 SIN(0.9 -0.535 484.375k)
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
save v(xcore.topp) v(xcore.topn)

* The step is held to 1 ns. With the converter as the load a 100 ps step
* takes about 40 minutes a corner. At tt it read -88.5 dBc against -85.6 dBc
* at 1 ns, so the coarser step errs on the pessimistic side.
tran 1n 66.01u 0 1n

* HELD SAMPLES
* TOPP - TOPN is read 555 ns after each end of tracking, 135 ns before the
* next tracking starts, on a 1 ns grid made by linearize. The first two
* conversions are skipped because they start on a bootstrap capacitor still
* charging from the supply ramp. scripts/boot_thd.tcl takes the 64-point DFT
* of the record and reports the power of harmonics 2 to 5, each folded into
* 0 to 0.5 MS/s, relative to the fundamental (thd_dbc), the largest of them
* alone (worst_harmonic_dbc) and the fundamental over all other non-DC bins
* (sinad_db).
linearize v(xcore.topp) v(xcore.topn)
let held = vector(64)
let sample_time = vector(64)
let k = 0
while k lt 64
  let index = 3000 + 1000*k
  let held[k] = v(xcore.topp)[index] - v(xcore.topn)[index]
  let sample_time[k] = time[index]
  let k = k + 1
end
setscale sample_time
wrdata boot_thd_record.txt held
.endc
.end
