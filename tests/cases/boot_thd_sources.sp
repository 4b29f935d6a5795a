boot_thd measure on top plates that follow a sine of known harmonics
.param third=0

* TOPP and TOPN follow the bench's differential tone at 1.07 V peak, and
* third adds a third harmonic of that fraction of the tone to TOPP alone.
xcore sine_core

.subckt sine_core
vtopp topp harmonic SIN(0.9 0.535 {15/(32*period)})
vharmonic harmonic 0 SIN(0 {1.07*third} {45/(32*period)})
vtopn topn 0 SIN(0.9 -0.535 {15/(32*period)})
.ends
