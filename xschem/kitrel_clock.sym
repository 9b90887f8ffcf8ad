v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -70 60 -70 60 70 -60 70 -60 -70 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PD dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=BEN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=REN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=SCLK dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=CKLA dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=CKLB dir=out}
B 5 77.5 17.5 82.5 22.5 {name=RCK dir=out}
B 5 77.5 37.5 82.5 42.5 {name=RCKB dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 7 -80 -40 -60 -40 {}
T {CLK} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
T {PD} -55 -26 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
T {BEN} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
T {REN} -55 34 0 0 0.2 0.2 {}
L 7 60 -40 80 -40 {}
T {SCLK} 55 -46 0 1 0.2 0.2 {}
L 7 60 -20 80 -20 {}
T {CKLA} 55 -26 0 1 0.2 0.2 {}
L 7 60 0 80 0 {}
T {CKLB} 55 -6 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
T {RCK} 55 14 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
T {RCKB} 55 34 0 1 0.2 0.2 {}
L 7 0 -90 0 -70 {}
T {VDD} -10 -68 0 0 0.2 0.2 {}
L 7 0 70 0 90 {}
T {VSS} -10 56 0 0 0.2 0.2 {}
T {kitrel_clock} -60 96 0 0 0.25 0.25 {}
T {@name} -60 -104 0 0 0.2 0.2 {}
