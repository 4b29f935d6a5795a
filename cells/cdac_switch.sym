v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @WP=1 @WN=0.42 @WM=1 @symname WP=@WP WN=@WN WM=@WM"
template="name=x1 WP=1 WN=0.42 WM=1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREFP dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCM dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VREFN dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=UP dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=DN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=BOT dir=inout}
T {VDD} -75 -87 0 0 0.15 0.15 {}
T {VSS} -75 -67 0 0 0.15 0.15 {}
T {VREFP} -75 -27 0 0 0.15 0.15 {}
T {VCM} -75 -7 0 0 0.15 0.15 {}
T {VREFN} -75 13 0 0 0.15 0.15 {}
T {UP} -75 53 0 0 0.15 0.15 {}
T {DN} -75 73 0 0 0.15 0.15 {}
T {BOT} 75 -7 0 1 0.15 0.15 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {WP=@WP WN=@WN WM=@WM} -75 105 0 0 0.15 0.15 {}
