* tt
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.temp 27
.param vdd=1.8
