bootstrap switch terminal-pair stress with full-scale steps both ways

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VCK ck 0 PULSE(0 {vdd} 135n 1n 1n 309n 1000n)
RCK ck ckb 50
XBUF ckb 0 0 vdd vdd samp sky130_fd_sc_hd__buf_2

* INPUTS
* Each side samples one rail of the range, then the other, then the first again,
* so the P side takes the 0.3 to 1.5 V step and the N side the opposite one.
VSP srcp 0 PWL(0 0.3 600n 0.3 601n 1.5 1600n 1.5 1601n 0.3)
VSN srcn 0 PWL(0 1.5 600n 1.5 601n 0.3 1600n 0.3 1601n 1.5)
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
save v(samp) v(vdd) v(vinp) v(vinn) v(voutp) v(voutn)
+ v(xp.sb) v(xp.si) v(xp.g) v(xp.ct) v(xp.cb) v(xp.p) v(xp.x) v(xp.x1)
+ v(xn.sb) v(xn.si) v(xn.g) v(xn.ct) v(xn.cb) v(xn.p) v(xn.x) v(xn.x1)

* The step is held to 2 ps because the control nodes switch in tens of ps.
* At the default step the trapezoidal rule clips their rail overshoot by
* about 50 mV, and 1 ps gives the same figures as 2 ps within 1 mV.
tran 50p 2600n 0 2p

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
  let inv1 = pmax(inv1, vecmax(pmax(dgs(v(x{$s}.sb), v(samp), v(vdd)), dgs(v(x{$s}.sb), v(samp), 0))))
  let inv2 = pmax(inv2, vecmax(pmax(dgs(v(x{$s}.si), v(x{$s}.sb), v(vdd)), dgs(v(x{$s}.si), v(x{$s}.sb), 0))))
  let ms = pmax(ms, vecmax(dgs(v(vin{$s}), v(x{$s}.g), v(vout{$s}))))
  let mi = pmax(mi, vecmax(dgs(v(vin{$s}), v(x{$s}.g), v(x{$s}.cb))))
  let mcb = pmax(mcb, vecmax(dgs(v(x{$s}.cb), v(x{$s}.sb), 0)))
  let mct = pmax(mct, vecmax(dgs(v(x{$s}.ct), v(x{$s}.g), v(vdd))))
  let mtg = pmax(mtg, vecmax(dgs(v(x{$s}.g), v(x{$s}.p), v(x{$s}.ct))))
  let mpu = pmax(mpu, vecmax(dgs(v(x{$s}.p), v(x{$s}.si), v(vdd))))
  let mpd = pmax(mpd, vecmax(dgs(v(x{$s}.p), v(x{$s}.g), v(x{$s}.cb))))
  let mk = pmax(mk, vecmax(dgs(v(x{$s}.p), v(x{$s}.si), v(x{$s}.cb))))
  let mg1 = pmax(mg1, vecmax(dgs(v(x{$s}.g), v(x{$s}.ct), v(x{$s}.x1))))
  let mg3 = pmax(mg3, vecmax(dgs(v(x{$s}.x1), v(vdd), v(x{$s}.x))))
  let mg2 = pmax(mg2, vecmax(dgs(v(x{$s}.x), v(x{$s}.sb), 0)))
  let mxp = pmax(mxp, vecmax(dgs(v(x{$s}.x), v(x{$s}.sb), v(vdd))))
  let c1 = pmax(c1, vecmax(abs(v(x{$s}.ct)-v(x{$s}.cb))))
  let csmall = pmax(csmall, vecmax(pmax(pmax(abs(v(x{$s}.p)-v(vdd)), abs(v(x{$s}.x))), abs(v(x{$s}.si)))))
end
let dummy = vecmax(pmax(dgs(v(vinn), 0, v(voutp)), dgs(v(vinp), 0, v(voutn))))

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
