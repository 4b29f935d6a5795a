v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {UNBALANCED-CLOCK DOUBLE-TAIL COMPARATOR} -40 -560 0 0 0.4 0.4 {}
T {Topology after Varshney and Nagaria, "An Unbalanced Clock Based Dynamic Comparator", Fig. 1 and Sec. 2} -40 -520 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -430 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -40 -400 0 0 {name=p3 lab=CLK1}
C {devices/ipin.sym} -40 -370 0 0 {name=p4 lab=CLK2}
C {devices/ipin.sym} -40 -340 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -40 -310 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -40 -280 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -40 -250 0 0 {name=p8 lab=OUTN}

T {PRE-AMPLIFIER} 100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -130 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 120 -70 2 0 {name=l3 sig_type=std_logic lab=FP}
C {lab_pin.sym} 120 -100 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {gate at 0 V, so the plain pfet has full drive} 150 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -130 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 420 -70 2 0 {name=l7 sig_type=std_logic lab=FN}
C {lab_pin.sym} 420 -100 2 0 {name=l8 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 2 0 {name=l9 sig_type=std_logic lab=FP}
C {lab_pin.sym} 250 30 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 -30 2 0 {name=l11 sig_type=std_logic lab=FN}
C {lab_pin.sym} 550 30 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {about 63 fF MIM, so that with the F wiring F collapses just before CLK2 at ss_cold (T_int 1.13 ns against 1.24 ns, extracted). An earlier CLK2 lets the CLK2 tails set the noise, a later one lets the latch decide on its own asymmetries} 260 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M1
L=0.5
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 70 2 0 {name=l13 sig_type=std_logic lab=FP}
C {lab_pin.sym} 80 100 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 130 2 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 100 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {lvt pair of 12 um2 a device carries the offset budget, and its higher gm/Id raises the gain into the latch} 150 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M2
L=0.5
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 70 2 0 {name=l17 sig_type=std_logic lab=FN}
C {lab_pin.sym} 380 100 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 130 2 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 100 2 0 {name=l20 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=M5
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 220 2 0 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 230 250 0 0 {name=l22 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 270 280 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 250 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {tail sets the F slope. W = 1.5 lowers the pair overdrive, so more gain reaches MK before F collapses} 300 270 0 0 0.2 0.2 {}

T {INTERMEDIATE PAIR} 800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MK1
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 70 2 0 {name=l25 sig_type=std_logic lab=SP}
C {lab_pin.sym} 780 100 0 0 {name=l26 sig_type=std_logic lab=FN}
C {lab_pin.sym} 820 130 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {lvt because its source sits near VDD - Vtn and its gate must pull it down at ss_cold. The lvt pfet matches worst in the kit and its offset is only divided by the pre-amplifier gain, so W = 6 buys area} 850 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=MK2
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 70 2 0 {name=l29 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1080 100 0 0 {name=l30 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1120 130 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 100 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {gates cross over: FP falls faster for INP > INN and pulls LN down through M8} 850 160 0 0 0.2 0.2 {}

T {LATCH} 1400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -280 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -250 0 0 {name=l34 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 1420 -220 2 0 {name=l35 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1420 -250 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {minimum reset device, it fights the tail for one skew delay after CLK1 falls} 1450 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1700 -250 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -280 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -250 0 0 {name=l38 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 1720 -220 2 0 {name=l39 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1720 -250 2 0 {name=l40 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=M9
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -100 0 0 {name=l42 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1420 -70 2 0 {name=l43 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1420 -100 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {lvt so the winner is restored while the loser is still near VDD - |Vtp|} 1450 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -100 0 0 {name=M10
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -130 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l46 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1720 -70 2 0 {name=l47 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1720 -100 2 0 {name=l48 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=M7
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 20 2 0 {name=l49 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1380 50 0 0 {name=l50 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1420 80 2 0 {name=l51 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1420 50 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {L = 0.3 for matching, its offset is divided by the pre-amplifier gain} 1450 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1700 50 0 0 {name=M8
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 20 2 0 {name=l53 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1680 50 0 0 {name=l54 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1720 80 2 0 {name=l55 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1720 50 2 0 {name=l56 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M11
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 170 2 0 {name=l57 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1380 200 0 0 {name=l58 sig_type=std_logic lab=CLK2}
C {lab_pin.sym} 1420 230 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {one tail per side, a shared tail would short SP to SN and lose the MK difference} 1450 220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M12
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 170 2 0 {name=l61 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1680 200 0 0 {name=l62 sig_type=std_logic lab=CLK2}
C {lab_pin.sym} 1720 230 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 200 2 0 {name=l64 sig_type=std_logic lab=VSS}

T {OUTPUT BUFFERS} 2100 -200 0 0 0.3 0.3 {}
T {Two inverters a side keep the SR latch's state-dependent input load off LP and LN, which would otherwise add a memory offset.} 2100 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -50 0 0 {name=M15
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -80 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -50 0 0 {name=l66 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2120 -20 2 0 {name=l67 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2120 -50 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 50 0 0 {name=M16
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 20 2 0 {name=l69 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2080 50 0 0 {name=l70 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2120 80 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 50 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {minimum inverter, the smallest load on the latch node} 2150 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 -50 0 0 {name=M17
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -80 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -50 0 0 {name=l74 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2420 -20 2 0 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2420 -50 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 50 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 20 2 0 {name=l77 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2380 50 0 0 {name=l78 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2420 80 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 50 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {drives one nand2_1 input} 2450 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=M19
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 220 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 250 0 0 {name=l82 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2120 280 2 0 {name=l83 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2120 250 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 350 0 0 {name=M20
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 320 2 0 {name=l85 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2080 350 0 0 {name=l86 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2120 380 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 350 2 0 {name=l88 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2400 250 0 0 {name=M21
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 220 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 250 0 0 {name=l90 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2420 280 2 0 {name=l91 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2420 250 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 320 2 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2380 350 0 0 {name=l94 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2420 380 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 350 2 0 {name=l96 sig_type=std_logic lab=VSS}
