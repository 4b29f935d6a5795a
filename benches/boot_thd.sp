bootstrap switch distortion, sampled differential sine near Nyquist at -1 dBFS

* SUPPLY AND CLOCK
VDD vdd 0 PWL(0 0 10n {vdd})
VCM vcm 0 {vcm}
VCK ck 0 PULSE(0 {vdd} 135n 1n 1n 309n 1000n)
RCK ck ckb 50
XBUF ckb 0 0 vdd vdd samp sky130_fd_sc_hd__buf_2

* INPUTS
* 0.535 V peak on each side around 0.9 V is 1.07 V peak differential (-1 dBFS).
* 31 cycles in 64 samples puts the tone in bin 31 (484.375 kHz).
VSP srcp 0 SIN(0.9 0.535 484.375k)
VSN srcn 0 SIN(0.9 -0.535 484.375k)
RSP srcp vinp 200
RSN srcn vinn 200

* SWITCHES
XP vdd 0 samp vinp voutp bootstrap_switch
XN vdd 0 samp vinn voutn bootstrap_switch

* FEEDTHROUGH DUMMIES
XDP vinn 0 voutp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
XDN vinp 0 voutn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625

* ARRAY STAND-IN
CLP voutp vcm 2.9p
CLN voutn vcm 2.9p

.control
save v(voutp) v(voutn)

* The step is held to 100 ps because the turn-off instant of each switch sets
* the held value. At tt, 50 ps moves worst_harmonic_dbc by 0.03 dB, while a
* 1 ns step moved it by 0.8 dB.
tran 1n 66.01u 0 100p

* HELD SAMPLES
* VOUTP - VOUTN is read 555 ns after each end of tracking, 135 ns before the
* next tracking starts, on a 1 ns grid made by linearize. The first two
* conversions are skipped because they start on a bootstrap capacitor still
* charging from the supply ramp. scripts/boot_thd.tcl takes the 64-point DFT
* of the record and reports the power of harmonics 2 to 5, each folded into
* 0 to 0.5 MS/s, relative to the fundamental (thd_dbc), the largest of them
* alone (worst_harmonic_dbc) and the fundamental over all other non-DC bins
* (sinad_db).
linearize v(voutp) v(voutn)
let held = vector(64)
let sample_time = vector(64)
let k = 0
while k lt 64
  let index = 3000 + 1000*k
  let held[k] = v(voutp)[index] - v(voutn)[index]
  let sample_time[k] = time[index]
  let k = k + 1
end
setscale sample_time
wrdata boot_thd_record.txt held
.endc
.end
