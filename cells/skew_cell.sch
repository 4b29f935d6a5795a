v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {SKEW CELL} -40 -400 0 0 0.4 0.4 {}
T {Four current-starved inverters. The starving devices have their gates at the rails, so there is no bias node and no zero-current state, and the cell needs no start-up circuit.} -40 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -40 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -40 -240 0 0 {name=p3 lab=CLK1}
C {devices/opin.sym} -40 -210 0 0 {name=p4 lab=CLK2}
T {Long starving devices set the delay with the same Vgs = VDD drive as the pre-amplifier tail, so the delay tracks T_int over process and temperature.} -40 -170 0 0 0.2 0.2 {}
T {STAGE 1} 100 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 30 2 0 {name=l3 sig_type=std_logic lab=P1}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 2 0 {name=l5 sig_type=std_logic lab=P1}
C {lab_pin.sym} 80 100 0 0 {name=l6 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 120 130 2 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 100 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 2 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 120 230 2 0 {name=l11 sig_type=std_logic lab=S1}
C {lab_pin.sym} 120 200 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M4 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 2 0 {name=l13 sig_type=std_logic lab=S1}
C {lab_pin.sym} 80 300 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 330 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 300 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {starving devices: L = 0.8 sets the delay, W = 0.42 is the minimum} 100 360 0 0 0.2 0.2 {}
T {inverter devices: small, so the stage load is mostly the next gate} 100 390 0 0 0.2 0.2 {}

T {STAGE 2} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 2 0 {name=l19 sig_type=std_logic lab=P2}
C {lab_pin.sym} 420 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 2 0 {name=l21 sig_type=std_logic lab=P2}
C {lab_pin.sym} 380 100 0 0 {name=l22 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 130 2 0 {name=l23 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 100 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 2 0 {name=l25 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 230 2 0 {name=l27 sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 2 0 {name=l29 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 330 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 2 0 {name=l32 sig_type=std_logic lab=VSS}

T {STAGE 3} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M9 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 30 2 0 {name=l35 sig_type=std_logic lab=P3}
C {lab_pin.sym} 720 0 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 2 0 {name=l37 sig_type=std_logic lab=P3}
C {lab_pin.sym} 680 100 0 0 {name=l38 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 130 2 0 {name=l39 sig_type=std_logic lab=N3}
C {lab_pin.sym} 720 100 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 2 0 {name=l41 sig_type=std_logic lab=N3}
C {lab_pin.sym} 680 200 0 0 {name=l42 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 230 2 0 {name=l43 sig_type=std_logic lab=S3}
C {lab_pin.sym} 720 200 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M12 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 2 0 {name=l45 sig_type=std_logic lab=S3}
C {lab_pin.sym} 680 300 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 330 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 2 0 {name=l48 sig_type=std_logic lab=VSS}

T {STAGE 4} 1000 -120 0 0 0.3 0.3 {}
T {starving devices 1/0.5, so CLK2 rises in about 100 ps into both latch tails and the delay hardly moves with the CLK2 wire} 1000 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 30 2 0 {name=l51 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1020 0 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 2 0 {name=l53 sig_type=std_logic lab=P4}
C {lab_pin.sym} 980 100 0 0 {name=l54 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1020 130 2 0 {name=l55 sig_type=std_logic lab=CLK2}
C {lab_pin.sym} 1020 100 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 2 0 {name=l57 sig_type=std_logic lab=CLK2}
C {lab_pin.sym} 980 200 0 0 {name=l58 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1020 230 2 0 {name=l59 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1020 200 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 2 0 {name=l61 sig_type=std_logic lab=S4}
C {lab_pin.sym} 980 300 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 330 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 2 0 {name=l64 sig_type=std_logic lab=VSS}
