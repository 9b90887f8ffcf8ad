v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -12.5 97.5 -7.5 102.5 {name=A dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VCAS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CKP dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CKD dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=DP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=DN dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=VBN dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 7.5 97.5 12.5 102.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {VCAS} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {CKP} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {CKD} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {DP} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {DN} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {VBN} -75 44 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {OUTP} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {OUTN} 75 4 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {VDD} -10 -78 0 0 0.2 0.2 {}
L 4 -10 80 -10 100 {}
T {A} -20 66 0 0 0.2 0.2 {}
L 4 10 80 10 100 {}
T {VSS} 0 66 0 0 0.2 0.2 {}
T {kitrel_switch4} -80 106 0 0 0.25 0.25 {}
T {@name} -80 -114 0 0 0.2 0.2 {}
