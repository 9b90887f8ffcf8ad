v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_load.sch  ---  125 ohm output loads} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=OUTN}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 0 0 0 {name=RP1 L=3.19 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=VDD}
T {3.19 um strip, 250 ohm: two in parallel give 125 ohm} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 0 0 0 {name=RP2 L=3.19 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=VDD}
T {3.19 um strip, 250 ohm: two in parallel give 125 ohm} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 0 0 0 {name=RN1 L=3.19 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 1300 30 0 0 {name=l8 lab=OUTN}
C {lab_pin.sym} 1280 0 0 0 {name=l9 lab=VDD}
T {3.19 um strip, 250 ohm: two in parallel give 125 ohm} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 0 0 0 {name=RN2 L=3.19 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1800 30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 1780 0 0 0 {name=l12 lab=VDD}
T {3.19 um strip, 250 ohm: two in parallel give 125 ohm} 1860 40 0 0 0.2 0.2 {}
