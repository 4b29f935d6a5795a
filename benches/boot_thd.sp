bootstrap switch distortion, sampled differential sine near Nyquist at -1 dBFS
.include spice/sar_core.spice
.include spice/cdac.spice

* SUPPLY AND CLOCK
* The conversion period is 968.75 ns, so that 15 cycles in 32 samples put the
* tone at 483.9 kHz, as close to the converter's Nyquist frequency as 31 cycles
* in 64 samples of 1 us. Tracking lasts 310 ns.
.param period=968.75n
VDD vdd 0 PWL(0 0 10n {vdd})
VCM vcm 0 {vcm}
VCK ck 0 PULSE(0 {vdd} 135n 1n 1n 309n {period})
RCK ck ckb 50

* INPUTS
* 0.535 V peak on each side around 0.9 V is 1.07 V peak differential (-1 dBFS).
VSP srcp 0 SIN(0.9 0.535 {15/(32*period)})
VSN srcn 0 SIN(0.9 -0.535 {15/(32*period)})
RSP srcp vinp 200
RSN srcn vinn 200

* STEP CONTROL
* The tick source drives nothing. Its corners are breakpoints every 200 ps
* from 440 to 452 ns of each period, around the end of tracking at 446 ns,
* so the step there stays under 100 ps and grows to 10 ns elsewhere.
VTICK tick 0 PWL(0 0 440.0n 0 440.2n 1 440.4n 0 440.6n 1 440.8n 0 441.0n 1 441.2n 0 441.4n 1 441.6n 0
+ 441.8n 1 442.0n 0 442.2n 1 442.4n 0 442.6n 1 442.8n 0 443.0n 1 443.2n 0 443.4n 1 443.6n 0 443.8n 1
+ 444.0n 0 444.2n 1 444.4n 0 444.6n 1 444.8n 0 445.0n 1 445.2n 0 445.4n 1 445.6n 0 445.8n 1 446.0n 0
+ 446.2n 1 446.4n 0 446.6n 1 446.8n 0 447.0n 1 447.2n 0 447.4n 1 447.6n 0 447.8n 1 448.0n 0 448.2n 1
+ 448.4n 0 448.6n 1 448.8n 0 449.0n 1 449.2n 0 449.4n 1 449.6n 0 449.8n 1 450.0n 0 450.2n 1 450.4n 0
+ 450.6n 1 450.8n 0 451.0n 1 451.2n 0 451.4n 1 451.6n 0 451.8n 1 452.0n 0 {period} 0) r=0
RTICK tick 0 1k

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

* At tt this step reads the worst harmonic of a 100 ps step everywhere within
* 0.01 dB, and a plain 1 ns step reads it 2.6 dB high.
tran 0.25n 33u 0 10n

* FINE WINDOWS
* A simulator that skips the tick breakpoints would read the held samples
* through coarse steps, so the windows must hold one time point per 100 ps.
let phase = time - 968.75e-9*floor(time/968.75e-9)
let inside = (phase ge 440e-9) * (phase le 452e-9)
let fine_points = mean(inside)*length(inside)
if fine_points < 34*12e-9/100e-12
  echo "boot_thd: $&fine_points time points in the windows at the end of tracking, the step is too coarse"
  quit 1
end

* HELD SAMPLES
* TOPP - TOPN is read at the end of each period, 135 ns before the next
* tracking starts, on a 0.25 ns grid made by linearize. The first two
* conversions are skipped because they start on a bootstrap capacitor still
* charging from the supply ramp. scripts/boot_thd.tcl takes the 32-point DFT
* of the record and reports the power of harmonics 2 to 5, each folded into
* the first Nyquist zone, relative to the fundamental (thd_dbc), the largest
* of them alone (worst_harmonic_dbc) and the fundamental over all other non-DC
* bins (sinad_db).
linearize v(xcore.topp) v(xcore.topn)
let held = vector(32)
let sample_time = vector(32)
let k = 0
while k lt 32
  let index = 3875*(k + 3)
  let held[k] = v(xcore.topp)[index] - v(xcore.topn)[index]
  let sample_time[k] = time[index]
  let k = k + 1
end
setscale sample_time
wrdata boot_thd_record.txt held
.endc
.end
