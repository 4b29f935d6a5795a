boot_ron measure on resistors of known value in place of the switches
.param r0_p=300 r1_p=0 r0_n=300 r1_n=0
.param boot_p=1.7 boot_n=1.7 droop_p=0 droop_n=0

* Each switch is a resistor of r0 + r1 times its input voltage into a 2.9 pF
* plate, with the bench's own sources and 200 ohm resistors in front. The
* bootstrap capacitor holds boot, less droop at the seventh track start only.
* A 0 V source between each resistor and its plate carries the current that
* the test's copy of the measure reads in place of the drain current of MS.
xcore vinp vinn ron_core

.subckt ron_core vinp vinn
xsample_p vinp outp ron_switch r0={r0_p} r1={r1_p} boot={boot_p} droop={droop_p}
xsample_n vinn outn ron_switch r0={r0_n} r1={r1_n} boot={boot_n} droop={droop_n}
vmeter_p outp topp 0
vmeter_n outn topn 0
cplate_p topp 0 2.9p
cplate_n topn 0 2.9p
.ends

.subckt ron_switch vin top r0=300 r1=0 boot=1.7 droop=0
bswitch vin top i = v(vin, top) / (r0 + r1*v(vin))
vboot ct cb pwl(0 {boot} 6.13u {boot} 6.131u {boot-droop} 6.139u {boot-droop} 6.14u {boot})
vbottom cb 0 0
.ends
