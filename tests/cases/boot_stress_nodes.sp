boot_stress measure on node voltages of known value
.param supply=1.0 rest=0.5 spread=0 multiplier=1 offset=0 flip=0

* LEVELS
* With spread=0 every level is rest. With spread=1 slot n lies 70 mV times
* ((multiplier n + offset) mod 21) + 1 away from rest, above it when n + flip
* is even and below it when odd. Multiplier 1 and offset 0 put the largest
* level last, 20 and 20 put it first.
.func modulo(value, base) {value - base*floor(value/base)}
.func level(slot) {rest + spread * (1 - 2*modulo(slot + flip, 2)) * 0.07
+ * (modulo(multiplier*slot + offset, 21) + 1)}
.param level_sample={level(0)} level_vinp={level(1)} level_vinn={level(2)} level_topp={level(3)}
.param level_topn={level(4)} level_p_sb={level(5)} level_p_si={level(6)} level_p_g={level(7)}
.param level_p_ct={level(8)} level_p_cb={level(9)} level_p_p={level(10)} level_p_x={level(11)}
.param level_p_x1={level(12)} level_n_sb={level(13)} level_n_si={level(14)} level_n_g={level(15)}
.param level_n_ct={level(16)} level_n_cb={level(17)} level_n_p={level(18)} level_n_x={level(19)}
.param level_n_x1={level(20)}
* Every node rests at rest and VDD at supply. Each node takes its level in
* a slot of its own, from 5 ns to 10 ns into slot n of 20 ns, in the order
* sample, vinp, vinn, topp, topn, then sb to x1 of the P switch and of the N
* switch. Only one node leaves rest at a time, so each figure has a known
* answer.
vdd vdd 0 {supply}
vvinp vinp 0 pwl(0 {rest} 25n {rest} 26n {level_vinp} 29n {level_vinp} 30n {rest})
vvinn vinn 0 pwl(0 {rest} 45n {rest} 46n {level_vinn} 49n {level_vinn} 50n {rest})
xcore stress_core

.subckt stress_core
vsample sample 0 pwl(0 {rest} 5n {rest} 6n {level_sample} 9n {level_sample} 10n {rest})
vtopp topp 0 pwl(0 {rest} 65n {rest} 66n {level_topp} 69n {level_topp} 70n {rest})
vtopn topn 0 pwl(0 {rest} 85n {rest} 86n {level_topn} 89n {level_topn} 90n {rest})
xsample_p stress_nodes first=5 sb={level_p_sb} si={level_p_si} g={level_p_g} ct={level_p_ct}
+ cb={level_p_cb} p={level_p_p} x={level_p_x} x1={level_p_x1}
xsample_n stress_nodes first=13 sb={level_n_sb} si={level_n_si} g={level_n_g} ct={level_n_ct}
+ cb={level_n_cb} p={level_n_p} x={level_n_x} x1={level_n_x1}
.ends

.subckt stress_nodes first=5 sb=0.5 si=0.5 g=0.5 ct=0.5 cb=0.5 p=0.5 x=0.5 x1=0.5
vsb sb 0 pwl(0 {rest} {first*20n+5n} {rest} {first*20n+6n} {sb} {first*20n+9n} {sb} {first*20n+10n} {rest})
vsi si 0 pwl(0 {rest} {first*20n+25n} {rest} {first*20n+26n} {si} {first*20n+29n} {si} {first*20n+30n} {rest})
vg g 0 pwl(0 {rest} {first*20n+45n} {rest} {first*20n+46n} {g} {first*20n+49n} {g} {first*20n+50n} {rest})
vct ct 0 pwl(0 {rest} {first*20n+65n} {rest} {first*20n+66n} {ct} {first*20n+69n} {ct} {first*20n+70n} {rest})
vcb cb 0 pwl(0 {rest} {first*20n+85n} {rest} {first*20n+86n} {cb} {first*20n+89n} {cb} {first*20n+90n} {rest})
vp p 0 pwl(0 {rest} {first*20n+105n} {rest} {first*20n+106n} {p} {first*20n+109n} {p} {first*20n+110n} {rest})
vx x 0 pwl(0 {rest} {first*20n+125n} {rest} {first*20n+126n} {x} {first*20n+129n} {x} {first*20n+130n} {rest})
vx1 x1 0 pwl(0 {rest} {first*20n+145n} {rest} {first*20n+146n} {x1} {first*20n+149n} {x1} {first*20n+150n} {rest})
.ends
