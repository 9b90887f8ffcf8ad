v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=S dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
L 4 -80 0 -60 0 {}
T {G} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {B} 55 -6 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {D} -10 -28 0 0 0.2 0.2 {}
L 4 0 30 0 50 {}
T {S} -10 16 0 0 0.2 0.2 {}
T {kitrel_unit} -60 56 0 0 0.25 0.25 {}
T {@name} -60 -64 0 0 0.2 0.2 {}
