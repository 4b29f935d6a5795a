cdac_settle measure on one RC plate with known steps
.param tau_up=2n tau_dn=1n step_up=0.29 step_dn=0.29
.param delay_up=0 delay_dn=0 creep=0 up_high={vdd}

* CONTROLS
* UP8 and DN8 cross half way at 20.5 ns and 220.5 ns, and UP8 falls at 120.5 ns.
vdd vdd 0 {vdd}
vup up8 0 pwl(0 0 20n 0 21n {up_high} 120n {up_high} 121n 0)
vdn dn8 0 pwl(0 0 220n 0 221n {vdd})

* PLATE
* The drive steps by step_up after delay_up and by step_dn down after
* delay_dn. creep adds a late step to the up level at 90 ns.
vdrive drive 0 pwl(0 0.9 {20.5n+delay_up} 0.9 {20.501n+delay_up} {0.9+step_up}
+ 90n {0.9+step_up} 90.001n {0.9+step_up+creep} 120.5n {0.9+step_up+creep} 120.501n 0.9
+ {220.5n+delay_dn} 0.9 {220.501n+delay_dn} {0.9-step_dn})
bplate drive top i = v(drive, top) / (time < 170n ? {tau_up/1p} : {tau_dn/1p})
cplate top 0 1p
