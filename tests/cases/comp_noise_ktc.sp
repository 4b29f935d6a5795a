comp_noise_ktc: a 1 pF capacitor sampled through one on switch

vdd vdd 0 {vdd}
vp source 0 dc 0.6 ac 1
xswitch source vdd top 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
ctop top 0 1p

.control
noise v(top) vp dec 10 1e3 1e12
let sampled_uv = onoise_total*1e6
print sampled_uv
.endc
.end
