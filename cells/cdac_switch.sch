v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -700 0 0 0.4 0.4 {}
C {iopin.sym} -420 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -420 -610 0 1 {name=p2 lab=VSS}
C {iopin.sym} -420 -580 0 1 {name=p3 lab=VREFP}
C {iopin.sym} -420 -550 0 1 {name=p4 lab=VCM}
C {iopin.sym} -420 -520 0 1 {name=p5 lab=VREFN}
C {ipin.sym} -420 -490 0 0 {name=p6 lab=UP}
C {ipin.sym} -420 -460 0 0 {name=p7 lab=DN}
C {iopin.sym} -420 -430 0 1 {name=p8 lab=BOT}
T {UP alone: VREFP. DN alone: VREFN. Neither or both: VCM.} -440 60 0 0 0.3 0.3 {}
T {Each path is a series pair, so the decode needs no gate beyond the four inverters.} -440 85 0 0 0.3 0.3 {}
T {Break before make: MMB and MPB share UPB. MMB (source at VCM) turns off with UPB near 1.3 V,
while the lvt MPB turns on only below about 0.7 V. MMR turns off on DNB one inverter
before MNB turns on from DND.} -440 115 0 0 0.3 0.3 {}
T {The symbol's format carries the parameter defaults as @WP=1 style tokens ahead of @symname,
because xschem writes only such tokens onto the .subckt line of a top-level netlist.} -440 200 0 0 0.3 0.3 {}

T {INPUT INVERTERS} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -600 0 0 {name=MIU_P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 60 -630 60 -660 {lab=VDD}
C {lab_pin.sym} 60 -660 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 60 -600 90 -600 {lab=VDD}
C {lab_pin.sym} 90 -600 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -600 0 -600 {lab=UP}
C {lab_pin.sym} 0 -600 0 0 {name=l3 sig_type=std_logic lab=UP}
N 60 -570 60 -530 {lab=UPB}
C {lab_pin.sym} 60 -530 0 1 {name=l4 sig_type=std_logic lab=UPB}
C {sky130_fd_pr/nfet_01v8.sym} 40 -470 0 0 {name=MIU_N
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 60 -500 60 -530 {lab=UPB}
N 60 -470 90 -470 {lab=VSS}
C {lab_pin.sym} 90 -470 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 20 -470 0 -470 {lab=UP}
C {lab_pin.sym} 0 -470 0 0 {name=l6 sig_type=std_logic lab=UP}
N 60 -440 60 -410 {lab=VSS}
C {lab_pin.sym} 60 -410 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {the logic's load. 2/1 drives
UPB (MPB, MNR, MMB, MUD) of
group 8 in about 0.1 ns at ss_cold} 100 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MID_P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -630 320 -660 {lab=VDD}
C {lab_pin.sym} 320 -660 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 320 -600 350 -600 {lab=VDD}
C {lab_pin.sym} 350 -600 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 280 -600 260 -600 {lab=DN}
C {lab_pin.sym} 260 -600 0 0 {name=l10 sig_type=std_logic lab=DN}
N 320 -570 320 -530 {lab=DNB}
C {lab_pin.sym} 320 -530 0 1 {name=l11 sig_type=std_logic lab=DNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -470 0 0 {name=MID_N
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -500 320 -530 {lab=DNB}
N 320 -470 350 -470 {lab=VSS}
C {lab_pin.sym} 350 -470 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 280 -470 260 -470 {lab=DN}
C {lab_pin.sym} 260 -470 0 0 {name=l13 sig_type=std_logic lab=DN}
N 320 -440 320 -410 {lab=VSS}
C {lab_pin.sym} 320 -410 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {the logic's load, same
as the UP inverter} 360 -560 0 0 0.2 0.2 {}

T {SECOND INVERTERS} 520 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=MDD_P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 580 -630 580 -660 {lab=VDD}
C {lab_pin.sym} 580 -660 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 580 -600 610 -600 {lab=VDD}
C {lab_pin.sym} 610 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 540 -600 520 -600 {lab=DNB}
C {lab_pin.sym} 520 -600 0 0 {name=l17 sig_type=std_logic lab=DNB}
N 580 -570 580 -530 {lab=DND}
C {lab_pin.sym} 580 -530 0 1 {name=l18 sig_type=std_logic lab=DND}
C {sky130_fd_pr/nfet_01v8.sym} 560 -470 0 0 {name=MDD_N
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 580 -500 580 -530 {lab=DND}
N 580 -470 610 -470 {lab=VSS}
C {lab_pin.sym} 610 -470 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 540 -470 520 -470 {lab=DNB}
C {lab_pin.sym} 520 -470 0 0 {name=l20 sig_type=std_logic lab=DNB}
N 580 -440 580 -410 {lab=VSS}
C {lab_pin.sym} 580 -410 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {2/1 drives DND (MPR, MNB,
MMR2) like the input stage} 620 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 820 -600 0 0 {name=MUD_P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 840 -630 840 -660 {lab=VDD}
C {lab_pin.sym} 840 -660 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 840 -600 870 -600 {lab=VDD}
C {lab_pin.sym} 870 -600 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 800 -600 780 -600 {lab=UPB}
C {lab_pin.sym} 780 -600 0 0 {name=l24 sig_type=std_logic lab=UPB}
N 840 -570 840 -530 {lab=UPD}
C {lab_pin.sym} 840 -530 0 1 {name=l25 sig_type=std_logic lab=UPD}
C {sky130_fd_pr/nfet_01v8.sym} 820 -470 0 0 {name=MUD_N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 840 -500 840 -530 {lab=UPD}
N 840 -470 870 -470 {lab=VSS}
C {lab_pin.sym} 870 -470 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 800 -470 780 -470 {lab=UPB}
C {lab_pin.sym} 780 -470 0 0 {name=l27 sig_type=std_logic lab=UPB}
N 840 -440 840 -410 {lab=VSS}
C {lab_pin.sym} 840 -410 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {minimum: drives only MMB2} 880 -560 0 0 0.2 0.2 {}

T {VREFP PATH} 0 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -180 0 0 {name=MPR
L=0.35
W=WP
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 60 -210 60 -240 {lab=VREFP}
C {lab_pin.sym} 60 -240 0 0 {name=l29 sig_type=std_logic lab=VREFP}
N 60 -180 90 -180 {lab=VREFP}
C {lab_pin.sym} 90 -180 0 1 {name=l30 sig_type=std_logic lab=VREFP}
N 20 -180 0 -180 {lab=DND}
C {lab_pin.sym} 0 -180 0 0 {name=l31 sig_type=std_logic lab=DND}
N 60 -150 60 -110 {lab=XP}
C {lab_pin.sym} 60 -130 0 1 {name=l32 sig_type=std_logic lab=XP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -80 0 0 {name=MPB
L=0.35
W=WP
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 60 -80 90 -80 {lab=VREFP}
C {lab_pin.sym} 90 -80 0 1 {name=l33 sig_type=std_logic lab=VREFP}
N 20 -80 0 -80 {lab=UPB}
C {lab_pin.sym} 0 -80 0 0 {name=l34 sig_type=std_logic lab=UPB}
N 60 -50 60 -20 {lab=BOT}
C {lab_pin.sym} 60 -20 0 0 {name=l35 sig_type=std_logic lab=BOT}
T {lvt, own n-well on VREFP: a regular
pfet has too little overdrive from
1.2 V at ss_cold. L = 0.35 is the lvt
minimum. Width per group (WP).} 100 -150 0 0 0.2 0.2 {}

T {VREFN PATH} 340 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -180 0 0 {name=MNB
L=0.15
W=WN
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 400 -210 400 -240 {lab=BOT}
C {lab_pin.sym} 400 -240 0 0 {name=l36 sig_type=std_logic lab=BOT}
N 400 -180 430 -180 {lab=VSS}
C {lab_pin.sym} 430 -180 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 360 -180 340 -180 {lab=DND}
C {lab_pin.sym} 340 -180 0 0 {name=l38 sig_type=std_logic lab=DND}
N 400 -150 400 -110 {lab=XN}
C {lab_pin.sym} 400 -130 0 1 {name=l39 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 380 -80 0 0 {name=MNR
L=0.15
W=WN
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 400 -80 430 -80 {lab=VSS}
C {lab_pin.sym} 430 -80 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 360 -80 340 -80 {lab=UPB}
C {lab_pin.sym} 340 -80 0 0 {name=l41 sig_type=std_logic lab=UPB}
N 400 -50 400 -20 {lab=VREFN}
C {lab_pin.sym} 400 -20 0 0 {name=l42 sig_type=std_logic lab=VREFN}
T {full VDD of gate drive, so a
quarter of the VCM width (WN)} 440 -150 0 0 0.2 0.2 {}

T {VCM PATH} 680 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -180 0 0 {name=MMB
L=0.15
W=WM
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 740 -210 740 -240 {lab=BOT}
C {lab_pin.sym} 740 -240 0 0 {name=l43 sig_type=std_logic lab=BOT}
N 740 -180 770 -180 {lab=VSS}
C {lab_pin.sym} 770 -180 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 700 -180 680 -180 {lab=UPB}
C {lab_pin.sym} 680 -180 0 0 {name=l45 sig_type=std_logic lab=UPB}
N 740 -150 740 -110 {lab=XM}
C {lab_pin.sym} 740 -130 0 1 {name=l46 sig_type=std_logic lab=XM}
C {sky130_fd_pr/nfet_01v8.sym} 720 -80 0 0 {name=MMR
L=0.15
W=WM
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 740 -80 770 -80 {lab=VSS}
C {lab_pin.sym} 770 -80 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 700 -80 680 -80 {lab=DNB}
C {lab_pin.sym} 680 -80 0 0 {name=l48 sig_type=std_logic lab=DNB}
N 740 -50 740 -20 {lab=VCM}
C {lab_pin.sym} 740 -20 0 0 {name=l49 sig_type=std_logic lab=VCM}
T {carries the sampling current too:
sized for tracking as well as for
the reference step (WM)} 780 -150 0 0 0.2 0.2 {}

T {BOTH HIGH} 1020 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -180 0 0 {name=MMB2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 -210 1080 -240 {lab=BOT}
C {lab_pin.sym} 1080 -240 0 0 {name=l50 sig_type=std_logic lab=BOT}
N 1080 -180 1110 -180 {lab=VSS}
C {lab_pin.sym} 1110 -180 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1040 -180 1020 -180 {lab=UPD}
C {lab_pin.sym} 1020 -180 0 0 {name=l52 sig_type=std_logic lab=UPD}
N 1080 -150 1080 -110 {lab=XB}
C {lab_pin.sym} 1080 -130 0 1 {name=l53 sig_type=std_logic lab=XB}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -80 0 0 {name=MMR2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 -80 1110 -80 {lab=VSS}
C {lab_pin.sym} 1110 -80 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1040 -80 1020 -80 {lab=DND}
C {lab_pin.sym} 1020 -80 0 0 {name=l55 sig_type=std_logic lab=DND}
N 1080 -50 1080 -20 {lab=VCM}
C {lab_pin.sym} 1080 -20 0 0 {name=l56 sig_type=std_logic lab=VCM}
T {fixed small: only a faulty logic
raises UP and DN together, and then
the plate must still sit at VCM} 1120 -150 0 0 0.2 0.2 {}
