v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SAMPLE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VIN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VOUT}
T {CONTROL INVERTERS} -20 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMIPt lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lMIPg lab=SAMPLE}
C {lab_pin.sym} 20 30 0 1 {name=lMIPb lab=SB}
C {lab_pin.sym} 20 0 0 1 {name=lMIPk lab=VDD}
T {minimum: a slow SB edge kicks SI
and X less far past the rails} 70 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMINt lab=SB}
C {lab_pin.sym} -20 200 0 0 {name=lMINg lab=SAMPLE}
C {lab_pin.sym} 20 230 0 1 {name=lMINb lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=lMINk lab=VSS}
T {minimum, as MIP} 70 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMIP2t lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lMIP2g lab=SB}
C {lab_pin.sym} 420 30 0 1 {name=lMIP2b lab=SI}
C {lab_pin.sym} 420 0 0 1 {name=lMIP2k lab=VDD}
T {minimum: drives two
minimum gates} 470 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=lMIN2t lab=SI}
C {lab_pin.sym} 380 200 0 0 {name=lMIN2g lab=SB}
C {lab_pin.sym} 420 230 0 1 {name=lMIN2b lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=lMIN2k lab=VSS}
T {minimum} 470 160 0 0 0.25 0.25 {}
T {SWITCH AND BOTTOM PLATE} 780 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMSt lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=lMSg lab=G}
C {lab_pin.sym} 820 30 0 1 {name=lMSb lab=VOUT}
C {lab_pin.sym} 820 0 0 1 {name=lMSk lab=VSS}
T {Ron under 200 ohm at ss_hot
with Vgs near 0.93 VDD; the dummy
in the level above copies this size} 870 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MI W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=lMIt lab=VIN}
C {lab_pin.sym} 780 200 0 0 {name=lMIg lab=G}
C {lab_pin.sym} 820 230 0 1 {name=lMIb lab=CB}
C {lab_pin.sym} 820 200 0 1 {name=lMIk lab=VSS}
T {long and weak on purpose: CB and
so G rise over several ns, so VOUT
follows a full-scale step and
G-VOUT stays under 1.95 V at ff_hot} 870 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMCBt lab=CB}
C {lab_pin.sym} 1180 0 0 0 {name=lMCBg lab=SB}
C {lab_pin.sym} 1220 30 0 1 {name=lMCBb lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=lMCBk lab=VSS}
T {grounds CB within a nanosecond in hold,
so C1 pulls G and CT down together
before the discharge path takes G} 1270 -40 0 0 0.25 0.25 {}
T {BOOTSTRAP} 1180 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MCT W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=lMCTt lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=lMCTg lab=G}
C {lab_pin.sym} 1220 230 0 1 {name=lMCTb lab=CT}
C {lab_pin.sym} 1220 200 0 1 {name=lMCTk lab=CT}
T {recharges C1 to VDD in 690 ns at ss_cold
with 1.7 V of gate drive; well on CT} 1270 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MTG W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMTGt lab=CT}
C {lab_pin.sym} 1580 0 0 0 {name=lMTGg lab=P}
C {lab_pin.sym} 1620 30 0 1 {name=lMTGb lab=G}
C {lab_pin.sym} 1620 0 0 1 {name=lMTGk lab=CT}
T {passes C1 to the gate; sees -Vb,
so no lvt needed; well on CT} 1670 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=lMPUt lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=lMPUg lab=SI}
C {lab_pin.sym} 1620 230 0 1 {name=lMPUb lab=P}
C {lab_pin.sym} 1620 200 0 1 {name=lMPUk lab=VDD}
T {turns MTG off in hold. 1 um, so it
overrides MPD once CB is grounded and
the gate leaves C1 at the same time for
every input. At 0.42 um a low input held
the gate on C1 for up to 2.6 ns more} 1670 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lMPDt lab=P}
C {lab_pin.sym} 1980 0 0 0 {name=lMPDg lab=G}
C {lab_pin.sym} 2020 30 0 1 {name=lMPDb lab=CB}
C {lab_pin.sym} 2020 0 0 1 {name=lMPDk lab=VSS}
T {minimum: ties MTG gate to CB in track} 2070 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MK W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=lMKt lab=P}
C {lab_pin.sym} 1980 200 0 0 {name=lMKg lab=SI}
C {lab_pin.sym} 2020 230 0 1 {name=lMKb lab=CB}
C {lab_pin.sym} 2020 200 0 1 {name=lMKk lab=VSS}
T {minimum: starts MTG before G rises} 2070 160 0 0 0.25 0.25 {}
T {GATE DISCHARGE} -20 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MG1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=lMG1t lab=G}
C {lab_pin.sym} -20 500 0 0 {name=lMG1g lab=CT}
C {lab_pin.sym} 20 530 0 1 {name=lMG1b lab=X1}
C {lab_pin.sym} 20 500 0 1 {name=lMG1k lab=VSS}
T {upper cascode, gate on CT: X1 stays
within a Vt of CT, so the drop from
VIN + VDD splits over MG1 and MG3.
In track it charges X1 as a diode} 70 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MG2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=lMG2t lab=X}
C {lab_pin.sym} 380 500 0 0 {name=lMG2g lab=SB}
C {lab_pin.sym} 420 530 0 1 {name=lMG2b lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=lMG2k lab=VSS}
T {L 0.5 limits the discharge current
so MG1 stays a cascode} 470 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MXP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=lMXPt lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=lMXPg lab=SB}
C {lab_pin.sym} 820 530 0 1 {name=lMXPb lab=X}
C {lab_pin.sym} 820 500 0 1 {name=lMXPk lab=VDD}
T {holds X at VDD in track} 870 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MG3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lMG3t lab=X1}
C {lab_pin.sym} -20 800 0 0 {name=lMG3g lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=lMG3b lab=X}
C {lab_pin.sym} 20 800 0 1 {name=lMG3k lab=VSS}
T {lower cascode, lvt with gate at VDD
so X stays high while G falls} 70 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=lC5t lab=P}
C {lab_pin.sym} 400 830 0 1 {name=lC5b lab=VDD}
T {about 8 fF: holds P below VDD + 60 mV
against the SI kick at track start} 450 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=lC6t lab=X}
C {lab_pin.sym} 800 830 0 1 {name=lC6b lab=VSS}
T {about 8 fF: holds X against the
SB kick through MG2 and MXP} 850 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=lC7t lab=SI}
C {lab_pin.sym} 1200 830 0 1 {name=lC7b lab=VSS}
T {about 8 fF: holds SI against the
SB kick through INV2} 1250 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=lC1t lab=CT}
C {lab_pin.sym} 1200 530 0 1 {name=lC1b lab=CB}
T {bootstrap capacitor, about 400 fF:
near ten times the gate node load} 1250 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=lC2t lab=CB}
C {lab_pin.sym} 1600 530 0 1 {name=lC2b lab=VSS}
T {holds CB near VSS while the gate
charge leaves C1 at track start,
and slows the rise of CB with MI} 1650 460 0 0 0.25 0.25 {}
C {capa.sym} 2000 500 0 0 {name=C3 value=5f m=1}
C {lab_pin.sym} 2000 470 0 1 {name=lC3t lab=CB}
C {lab_pin.sym} 2000 530 0 1 {name=lC3b lab=VSS}
T {wire estimate} 2040 490 0 0 0.25 0.25 {}
C {capa.sym} 2300 500 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 2300 470 0 1 {name=lC4t lab=G}
C {lab_pin.sym} 2300 530 0 1 {name=lC4b lab=VSS}
T {wire estimate} 2340 490 0 0 0.25 0.25 {}
