v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUTP dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=OUTN dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 60 -10 80 -10 {}
T {OUTP} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {OUTN} 55 4 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} -10 -38 0 0 0.2 0.2 {}
T {kitrel_load} -60 48 0 0 0.25 0.25 {}
T {@name} -60 -74 0 0 0.2 0.2 {}
