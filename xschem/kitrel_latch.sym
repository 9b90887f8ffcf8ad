v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=MUTE dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=BEN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=MV dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=DP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=DN dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {D} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {CK} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {MUTE} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {BEN} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {MV} -55 34 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {Q} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {DP} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {DN} 55 14 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {VDD} -10 -68 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {VSS} -10 56 0 0 0.2 0.2 {}
T {kitrel_latch} -60 96 0 0 0.25 0.25 {}
T {@name} -60 -104 0 0 0.2 0.2 {}
