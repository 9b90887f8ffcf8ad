v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_load.sch  ---  125 ohm output loads} 160 -200 0 0 0.4 0.4 {}
C {iopin.sym} 160 80 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 1000 80 0 0 {name=p2 lab=OUTN}
C {iopin.sym} 160 -100 0 1 {name=p3 lab=VDD}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 0 0 0 {name=RP1 L=3.19 model=res_high_po_5p73 spiceprefix=X mult=1}
T {3.19 um strip,
250 ohm: two in
parallel give 125 ohm} 280 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 0 0 0 {name=RP2 L=3.19 model=res_high_po_5p73 spiceprefix=X mult=1}
T {3.19 um strip,
250 ohm: two in
parallel give 125 ohm} 440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 0 0 0 {name=RN1 L=3.19 model=res_high_po_5p73 spiceprefix=X mult=1}
T {3.19 um strip,
250 ohm: two in
parallel give 125 ohm} 680 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 0 0 0 {name=RN2 L=3.19 model=res_high_po_5p73 spiceprefix=X mult=1}
T {3.19 um strip,
250 ohm: two in
parallel give 125 ohm} 840 100 0 0 0.2 0.2 {}
N 160 -100 860 -100 {lab=VDD}
N 300 -30 300 -100 {lab=VDD}
N 280 0 280 -60 {lab=VDD}
N 280 -60 300 -60 {lab=VDD}
N 300 30 300 80 {lab=OUTP}
N 460 -30 460 -100 {lab=VDD}
N 440 0 440 -60 {lab=VDD}
N 440 -60 460 -60 {lab=VDD}
N 460 30 460 80 {lab=OUTP}
N 700 -30 700 -100 {lab=VDD}
N 680 0 680 -60 {lab=VDD}
N 680 -60 700 -60 {lab=VDD}
N 700 30 700 80 {lab=OUTN}
N 860 -30 860 -100 {lab=VDD}
N 840 0 840 -60 {lab=VDD}
N 840 -60 860 -60 {lab=VDD}
N 860 30 860 80 {lab=OUTN}
N 160 80 460 80 {lab=OUTP}
N 700 80 1000 80 {lab=OUTN}
