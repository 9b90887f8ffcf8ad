v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -710 3000 -710 {}
T {kitrel_bias.sch --- wide-swing bias with active line drive} -200 -700 0 0 0.5 0.5 {}
L 4 -200 -660 3000 -660 {}
C {iopin.sym} -100 100 0 1 {name=p1 lab=IREF}
C {ipin.sym} -100 670 0 0 {name=p2 lab=BEN}
C {opin.sym} 2380 -40 0 0 {name=p3 lab=VBN}
C {opin.sym} 3000 -200 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -100 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 240 0 1 {name=p6 lab=VSS}
T {IREF is the reference node.
The 20 uA reference flows
into the diode pair.} -100 20 0 0 0.25 0.25 {}
T {Reference} 0 -80 0 0 0.5 0.5 {}
T {Pfet gate line} 560 -540 0 0 0.5 0.5 {}
T {Line drive} 1240 -540 0 0 0.5 0.5 {}
T {The unit gates already decouple the line with 19 pF.
A larger capacitor would only slow the recovery.} 2160 150 0 0 0.2 0.2 {layer=8}
T {Feed and line diode are multiplied devices. Their one mismatch draw
is scaled by the whole area, which suits a ratio device.} 1240 350 0 0 0.25 0.25 {}
T {Cascode bias} 2440 -540 0 0 0.5 0.5 {}
T {Enables} 0 420 0 0 0.5 0.5 {}
T {LINE_EN follows VCAS, so the line diode joins the line once its feed is up.
Cline steps from VDD to VSS at the same moment and takes back most of the
channel charge that the unit drains release as the cascodes turn on.
At power-down the line diode leaves at once, and the line joins IREF only
after Cline has recharged, which cancels the opposite kick.} 1640 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 1 {name=Mref1 L=3.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one unit of the 20 uA
reference pair} 30 255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=Mref2 L=3.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second unit, its own
instance} 230 255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 1 {name=Mcopy1 L=3.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the reference
pair, 20 uA} 530 255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=Mcopy2 L=3.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second unit of the copy} 730 255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 40 0 0 {name=Mcopycut L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cuts the copy in
power-down} 830 25 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 1 {name=Mpdiode1 L=0.7 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 uA. L=0.7 holds the feed
error to 1 to 5 % and still
lets PBIAS settle fast} 530 -448 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 800 -340 0 0 {name=Mpdiode2 L=0.7 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second half of the
20 uA diode} 730 -437 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -340 0 0 {name=Mpoff L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parks PBIAS at VDD
in power-down} 930 -437 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -340 0 1 {name=Mfeed1 L=0.7 W=4 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {15 pfet units, half of
the 300 uA feed} 1230 -437 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -340 0 0 {name=Mfeed2 L=0.7 W=4 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {other half of the feed} 1430 -426 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1300 180 0 1 {name=Mline1 L=3.2 W=2 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {15 units at the unit
density, half the line diode} 1230 255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 180 0 0 {name=Mline2 L=3.2 W=2 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {k = 15 keeps the line time
constant under 20 ns, 20.5 ns at
k = 13 at 85 C with slow nfets} 1430 255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 40 0 0 {name=Mlinecut L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, so it still conducts
at ss_cold near 0.94 V} 1610 120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 30 0 0 {name=Mjoin L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {holds the line on IREF
in power-down} 1940 120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 20 0 0 {name=Cline model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
T {27.5 x 27.5 um, 1.5 pF: VDD across it
cancels most of the 2.1 pC kick} 2160 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -340 0 1 {name=Mcasfeed1 L=0.7 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {6 pfet units, half of the
110 uA that slews 2.5 pF
of cascode gates} 2430 -448 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -340 0 0 {name=Mcasfeed2 L=0.7 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {other half} 2630 -426 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -80 0 0 {name=Mreplica L=0.5 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA/um at L=0.5, as in
the cell cascodes} 2380 -120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2580 40 0 0 {name=Mtriode L=0.5 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {triode. L=0.5 tracks the unit
Vdsat: drain 0.42 V (ss_cold)
to 0.52 V (ff_hot)} 2500 255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2800 40 0 0 {name=Mcasoff L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls VCAS to VSS
in power-down} 2750 255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=Mbenp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {BEN inverter} 210 560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=Mbenn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {BEN inverter} 210 770 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 560 580 0 0 {name=Mdetectp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, recharges Cline
in power-down} 670 560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 560 760 0 0 {name=Mdetectn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {discharges Cline as
VCAS rises} 670 770 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 570 0 0 {name=Menablep1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {line enable NOR} 1160 474 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1240 660 0 1 {name=Menablep2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {line enable NOR} 1280 675 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=Menablen1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {line enable NOR} 1130 955 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1420 840 0 1 {name=Menablen2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drops LINE_EN as soon
as BEN falls} 1340 955 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=Mcancelup L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {raises Cline with BEN, so its charge
meets the drain charge at power-down} 840 463 0 0 0.2 0.2 {layer=8}
N -100 -400 2900 -400 {lab=VDD}
N -100 240 2900 240 {lab=VSS}
N 120 180 280 180 {lab=}
N 80 180 80 210 {lab=VSS}
N 80 210 80 240 {lab=VSS}
N 320 180 320 210 {lab=VSS}
N 320 210 320 240 {lab=VSS}
N 200 180 200 100 {lab=}
N -100 100 80 100 {lab=IREF}
N 80 100 80 150 {lab=IREF}
N 80 100 320 100 {lab=IREF}
N 320 100 320 150 {lab=IREF}
N 620 180 780 180 {lab=}
N 580 180 580 210 {lab=VSS}
N 580 210 580 240 {lab=VSS}
N 820 180 820 210 {lab=VSS}
N 820 210 820 240 {lab=VSS}
N 700 180 700 140 {lab=IREF}
N 580 150 580 100 {lab=COPY}
N 580 100 820 100 {lab=COPY}
N 820 100 820 150 {lab=COPY}
N 700 100 700 70 {lab=COPY}
N 700 40 780 40 {lab=VSS}
N 660 40 620 40 {lab=BEN}
N 620 -340 780 -340 {lab=}
N 580 -340 580 -370 {lab=VDD}
N 580 -370 580 -400 {lab=VDD}
N 820 -340 820 -370 {lab=VDD}
N 820 -370 820 -400 {lab=VDD}
N 580 -310 580 -260 {lab=PBIAS}
N 580 -260 1020 -260 {lab=PBIAS}
N 820 -310 820 -260 {lab=PBIAS}
N 700 -340 700 -260 {lab=PBIAS}
N 700 -260 700 10 {lab=PBIAS}
N 1020 -340 1020 -370 {lab=VDD}
N 1020 -370 1020 -400 {lab=VDD}
N 1020 -310 1020 -260 {lab=PBIAS}
N 980 -340 940 -340 {lab=BEN}
N 1320 -340 1480 -340 {lab=}
N 1280 -340 1280 -370 {lab=VDD}
N 1280 -370 1280 -400 {lab=VDD}
N 1520 -340 1520 -370 {lab=VDD}
N 1520 -370 1520 -400 {lab=VDD}
N 1400 -340 1400 -280 {lab=PBIAS}
N 1280 -310 1280 -200 {lab=DIODE}
N 1280 -200 1520 -200 {lab=DIODE}
N 1520 -310 1520 -200 {lab=DIODE}
N 1320 180 1480 180 {lab=}
N 1280 180 1280 210 {lab=VSS}
N 1280 210 1280 240 {lab=VSS}
N 1520 180 1520 210 {lab=VSS}
N 1520 210 1520 240 {lab=VSS}
N 1400 180 1400 130 {lab=VBN}
N 1280 150 1280 100 {lab=DIODE}
N 1280 100 1520 100 {lab=DIODE}
N 1520 100 1520 150 {lab=DIODE}
N 1280 -200 1280 100 {lab=DIODE}
N 1520 100 1700 100 {lab=DIODE}
N 1700 70 1700 100 {lab=DIODE}
N 1660 40 1620 40 {lab=LINE_EN}
N 1700 40 1780 40 {lab=VSS}
N 1700 10 1700 -40 {lab=VBN}
N 1700 -40 2380 -40 {lab=VBN}
N 2020 -40 2020 0 {lab=VBN}
N 2020 60 2020 90 {lab=IREF}
N 1980 30 1920 30 {lab=LINE_EN_B}
N 2020 30 2100 30 {lab=VSS}
N 2260 -40 2260 -10 {lab=VBN}
N 2260 50 2260 70 {lab=LINE_EN_B}
N 2520 -340 2680 -340 {lab=}
N 2480 -340 2480 -370 {lab=VDD}
N 2480 -370 2480 -400 {lab=VDD}
N 2720 -340 2720 -370 {lab=VDD}
N 2720 -370 2720 -400 {lab=VDD}
N 2600 -340 2600 -280 {lab=PBIAS}
N 2480 -310 2480 -200 {lab=VCAS}
N 2480 -200 3000 -200 {lab=VCAS}
N 2720 -310 2720 -200 {lab=VCAS}
N 2600 -200 2600 -110 {lab=VCAS}
N 2560 -80 2540 -80 {lab=VCAS}
N 2540 -80 2540 -150 {lab=VCAS}
N 2540 -150 2600 -150 {lab=VCAS}
N 2600 -80 2680 -80 {lab=VSS}
N 2600 -50 2600 10 {lab=REPLICA}
N 2560 40 2520 40 {lab=VCAS}
N 2520 40 2520 -80 {lab=VCAS}
N 2520 -80 2540 -80 {lab=VCAS}
N 2600 40 2600 70 {lab=VSS}
N 2600 70 2600 240 {lab=VSS}
N 2820 -200 2820 10 {lab=VCAS}
N 2780 40 2740 40 {lab=BENB}
N 2820 40 2820 70 {lab=VSS}
N 2820 70 2820 240 {lab=VSS}
N -40 500 1560 500 {lab=VDD}
N -40 940 1560 940 {lab=VSS}
N 120 580 120 550 {lab=VDD}
N 120 550 120 500 {lab=VDD}
N 120 760 120 790 {lab=VSS}
N 120 790 120 940 {lab=VSS}
N 80 580 40 580 {lab=BEN}
N 40 580 40 760 {lab=BEN}
N 40 760 80 760 {lab=BEN}
N 120 610 120 730 {lab=BENB}
N -100 670 40 670 {lab=BEN}
N 120 670 300 670 {lab=BENB}
N 580 580 580 550 {lab=VDD}
N 580 550 580 500 {lab=VDD}
N 580 760 580 790 {lab=VSS}
N 580 790 580 940 {lab=VSS}
N 540 580 500 580 {lab=VCAS}
N 500 580 500 760 {lab=VCAS}
N 500 760 540 760 {lab=VCAS}
N 580 610 580 730 {lab=LINE_EN_B}
N 500 670 440 670 {lab=VCAS}
N 580 670 1140 670 {lab=LINE_EN_B}
N 920 580 920 550 {lab=VDD}
N 920 550 920 500 {lab=VDD}
N 920 610 920 670 {lab=LINE_EN_B}
N 880 580 840 580 {lab=BEN}
N 1220 570 1220 540 {lab=VDD}
N 1220 540 1220 500 {lab=VDD}
N 1220 840 1220 870 {lab=VSS}
N 1220 870 1220 940 {lab=VSS}
N 1400 840 1400 870 {lab=VSS}
N 1400 870 1400 940 {lab=VSS}
N 1220 600 1220 630 {lab=LINE_EN_MID}
N 1180 570 1140 570 {lab=LINE_EN_B}
N 1140 570 1140 840 {lab=LINE_EN_B}
N 1140 840 1180 840 {lab=LINE_EN_B}
N 1220 690 1220 810 {lab=LINE_EN}
N 1220 760 1400 760 {lab=LINE_EN}
N 1400 760 1400 810 {lab=LINE_EN}
N 1260 660 1540 660 {lab=BENB}
N 1460 660 1460 840 {lab=BENB}
N 1460 840 1440 840 {lab=BENB}
C {lab_pin.sym} 700 140 0 0 {name=l1 lab=IREF}
C {lab_wire.sym} 760 100 0 0 {name=l2 lab=COPY}
C {lab_pin.sym} 780 40 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 620 40 0 0 {name=l4 lab=BEN}
C {lab_wire.sym} 900 -260 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} 940 -340 0 0 {name=l6 lab=BEN}
C {lab_pin.sym} 1400 -280 0 0 {name=l7 lab=PBIAS}
C {lab_wire.sym} 1460 -200 0 0 {name=l8 lab=DIODE}
C {lab_pin.sym} 1400 130 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 1620 40 0 0 {name=l10 lab=LINE_EN}
C {lab_pin.sym} 1780 40 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 2020 90 0 1 {name=l12 lab=IREF}
C {lab_pin.sym} 1920 30 0 0 {name=l13 lab=LINE_EN_B}
C {lab_pin.sym} 2100 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 2260 70 0 1 {name=l15 lab=LINE_EN_B}
C {lab_pin.sym} 2600 -280 0 0 {name=l16 lab=PBIAS}
C {lab_pin.sym} 2680 -80 0 1 {name=l17 lab=VSS}
C {lab_wire.sym} 2600 -10 0 0 {name=l18 lab=REPLICA}
C {lab_pin.sym} 2740 40 0 0 {name=l19 lab=BENB}
C {lab_pin.sym} -40 500 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -40 940 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 300 670 0 1 {name=l22 lab=BENB}
C {lab_pin.sym} 440 670 0 0 {name=l23 lab=VCAS}
C {lab_wire.sym} 760 670 0 0 {name=l24 lab=LINE_EN_B}
C {lab_pin.sym} 840 580 0 0 {name=l25 lab=BEN}
C {lab_wire.sym} 1220 615 0 0 {name=l26 lab=LINE_EN_MID}
C {lab_pin.sym} 1220 660 0 0 {name=l27 lab=VDD}
C {lab_wire.sym} 1330 760 0 0 {name=l28 lab=LINE_EN}
C {lab_pin.sym} 1540 660 0 1 {name=l29 lab=BENB}
