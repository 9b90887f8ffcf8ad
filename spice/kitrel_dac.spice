* ------------------------------------------------------------------------------
* kitrel_dac.spice  ---  analog macro: latches, clock, bias, core and loads
* ------------------------------------------------------------------------------

.subckt kitrel_dac VDD VSS CLK PD T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ IREF BEN REN MUTE SCLK OUTP OUTN

* clock and bias
xclock CLK PD BEN REN SCLK ckla cklb rck rckb VDD VSS kitrel_clock
xbias  IREF BEN vbn vcas VDD VSS kitrel_bias

* data latches
* Cell k takes T[k-4] or B[k]. The mute value is mid-scale (code 128): cells 4 to 11 high.
* The flip-flops clear only while BEN is low and their clocks are stopped, so
* they keep capturing through the mute and unmute plays the host word.
xla18 T14 ckla MUTE BEN VSS qa18 dpa18 dna18 VDD VSS kitrel_latch
xla17 T13 ckla MUTE BEN VSS qa17 dpa17 dna17 VDD VSS kitrel_latch
xla16 T12 ckla MUTE BEN VSS qa16 dpa16 dna16 VDD VSS kitrel_latch
xla15 T11 ckla MUTE BEN VSS qa15 dpa15 dna15 VDD VSS kitrel_latch
xla14 T10 ckla MUTE BEN VSS qa14 dpa14 dna14 VDD VSS kitrel_latch
xla13 T9  ckla MUTE BEN VSS qa13 dpa13 dna13 VDD VSS kitrel_latch
xla12 T8  ckla MUTE BEN VSS qa12 dpa12 dna12 VDD VSS kitrel_latch
xla11 T7  ckla MUTE BEN VDD qa11 dpa11 dna11 VDD VSS kitrel_latch
xla10 T6  ckla MUTE BEN VDD qa10 dpa10 dna10 VDD VSS kitrel_latch
xla9  T5  ckla MUTE BEN VDD qa9  dpa9  dna9  VDD VSS kitrel_latch
xla8  T4  ckla MUTE BEN VDD qa8  dpa8  dna8  VDD VSS kitrel_latch
xla7  T3  ckla MUTE BEN VDD qa7  dpa7  dna7  VDD VSS kitrel_latch
xla6  T2  ckla MUTE BEN VDD qa6  dpa6  dna6  VDD VSS kitrel_latch
xla5  T1  ckla MUTE BEN VDD qa5  dpa5  dna5  VDD VSS kitrel_latch
xla4  T0  ckla MUTE BEN VDD qa4  dpa4  dna4  VDD VSS kitrel_latch
xla3  B3  ckla MUTE BEN VSS qa3  dpa3  dna3  VDD VSS kitrel_latch
xla2  B2  ckla MUTE BEN VSS qa2  dpa2  dna2  VDD VSS kitrel_latch
xla1  B1  ckla MUTE BEN VSS qa1  dpa1  dna1  VDD VSS kitrel_latch
xla0  B0  ckla MUTE BEN VSS qa0  dpa0  dna0  VDD VSS kitrel_latch
xlb18 qa18 cklb MUTE BEN VSS qb18 dpb18 dnb18 VDD VSS kitrel_latch
xlb17 qa17 cklb MUTE BEN VSS qb17 dpb17 dnb17 VDD VSS kitrel_latch
xlb16 qa16 cklb MUTE BEN VSS qb16 dpb16 dnb16 VDD VSS kitrel_latch
xlb15 qa15 cklb MUTE BEN VSS qb15 dpb15 dnb15 VDD VSS kitrel_latch
xlb14 qa14 cklb MUTE BEN VSS qb14 dpb14 dnb14 VDD VSS kitrel_latch
xlb13 qa13 cklb MUTE BEN VSS qb13 dpb13 dnb13 VDD VSS kitrel_latch
xlb12 qa12 cklb MUTE BEN VSS qb12 dpb12 dnb12 VDD VSS kitrel_latch
xlb11 qa11 cklb MUTE BEN VDD qb11 dpb11 dnb11 VDD VSS kitrel_latch
xlb10 qa10 cklb MUTE BEN VDD qb10 dpb10 dnb10 VDD VSS kitrel_latch
xlb9  qa9  cklb MUTE BEN VDD qb9  dpb9  dnb9  VDD VSS kitrel_latch
xlb8  qa8  cklb MUTE BEN VDD qb8  dpb8  dnb8  VDD VSS kitrel_latch
xlb7  qa7  cklb MUTE BEN VDD qb7  dpb7  dnb7  VDD VSS kitrel_latch
xlb6  qa6  cklb MUTE BEN VDD qb6  dpb6  dnb6  VDD VSS kitrel_latch
xlb5  qa5  cklb MUTE BEN VDD qb5  dpb5  dnb5  VDD VSS kitrel_latch
xlb4  qa4  cklb MUTE BEN VDD qb4  dpb4  dnb4  VDD VSS kitrel_latch
xlb3  qa3  cklb MUTE BEN VSS qb3  dpb3  dnb3  VDD VSS kitrel_latch
xlb2  qa2  cklb MUTE BEN VSS qb2  dpb2  dnb2  VDD VSS kitrel_latch
xlb1  qa1  cklb MUTE BEN VSS qb1  dpb1  dnb1  VDD VSS kitrel_latch
xlb0  qa0  cklb MUTE BEN VSS qb0  dpb0  dnb0  VDD VSS kitrel_latch

* core and loads
xcore vbn vcas rck rckb dpa18 dpa17 dpa16 dpa15 dpa14 dpa13 dpa12 dpa11 dpa10 dpa9 dpa8 dpa7
+ dpa6 dpa5 dpa4 dpa3 dpa2 dpa1 dpa0 dna18 dna17 dna16 dna15 dna14 dna13 dna12 dna11 dna10 dna9
+ dna8 dna7 dna6 dna5 dna4 dna3 dna2 dna1 dna0 dpb18 dpb17 dpb16 dpb15 dpb14 dpb13 dpb12 dpb11
+ dpb10 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dpb1 dpb0 dnb18 dnb17 dnb16 dnb15 dnb14 dnb13
+ dnb12 dnb11 dnb10 dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 OUTP OUTN VDD VSS kitrel_core
xload OUTP OUTN VDD kitrel_load

* wire estimates
cwla ckla VSS 30f
cwlb cklb VSS 30f
cwmu MUTE VSS 40f
cwbe BEN  VSS 40f
cwrc rck  VSS 15f
cwrb rckb VSS 15f
cwdpa18 dpa18 VSS 8f
cwdpa17 dpa17 VSS 8f
cwdpa16 dpa16 VSS 8f
cwdpa15 dpa15 VSS 8f
cwdpa14 dpa14 VSS 8f
cwdpa13 dpa13 VSS 8f
cwdpa12 dpa12 VSS 8f
cwdpa11 dpa11 VSS 8f
cwdpa10 dpa10 VSS 8f
cwdpa9  dpa9  VSS 8f
cwdpa8  dpa8  VSS 8f
cwdpa7  dpa7  VSS 8f
cwdpa6  dpa6  VSS 8f
cwdpa5  dpa5  VSS 8f
cwdpa4  dpa4  VSS 8f
cwdpa3  dpa3  VSS 8f
cwdpa2  dpa2  VSS 8f
cwdpa1  dpa1  VSS 8f
cwdpa0  dpa0  VSS 8f
cwdna18 dna18 VSS 8f
cwdna17 dna17 VSS 8f
cwdna16 dna16 VSS 8f
cwdna15 dna15 VSS 8f
cwdna14 dna14 VSS 8f
cwdna13 dna13 VSS 8f
cwdna12 dna12 VSS 8f
cwdna11 dna11 VSS 8f
cwdna10 dna10 VSS 8f
cwdna9  dna9  VSS 8f
cwdna8  dna8  VSS 8f
cwdna7  dna7  VSS 8f
cwdna6  dna6  VSS 8f
cwdna5  dna5  VSS 8f
cwdna4  dna4  VSS 8f
cwdna3  dna3  VSS 8f
cwdna2  dna2  VSS 8f
cwdna1  dna1  VSS 8f
cwdna0  dna0  VSS 8f
cwdpb18 dpb18 VSS 8f
cwdpb17 dpb17 VSS 8f
cwdpb16 dpb16 VSS 8f
cwdpb15 dpb15 VSS 8f
cwdpb14 dpb14 VSS 8f
cwdpb13 dpb13 VSS 8f
cwdpb12 dpb12 VSS 8f
cwdpb11 dpb11 VSS 8f
cwdpb10 dpb10 VSS 8f
cwdpb9  dpb9  VSS 8f
cwdpb8  dpb8  VSS 8f
cwdpb7  dpb7  VSS 8f
cwdpb6  dpb6  VSS 8f
cwdpb5  dpb5  VSS 8f
cwdpb4  dpb4  VSS 8f
cwdpb3  dpb3  VSS 8f
cwdpb2  dpb2  VSS 8f
cwdpb1  dpb1  VSS 8f
cwdpb0  dpb0  VSS 8f
cwdnb18 dnb18 VSS 8f
cwdnb17 dnb17 VSS 8f
cwdnb16 dnb16 VSS 8f
cwdnb15 dnb15 VSS 8f
cwdnb14 dnb14 VSS 8f
cwdnb13 dnb13 VSS 8f
cwdnb12 dnb12 VSS 8f
cwdnb11 dnb11 VSS 8f
cwdnb10 dnb10 VSS 8f
cwdnb9  dnb9  VSS 8f
cwdnb8  dnb8  VSS 8f
cwdnb7  dnb7  VSS 8f
cwdnb6  dnb6  VSS 8f
cwdnb5  dnb5  VSS 8f
cwdnb4  dnb4  VSS 8f
cwdnb3  dnb3  VSS 8f
cwdnb2  dnb2  VSS 8f
cwdnb1  dnb1  VSS 8f
cwdnb0  dnb0  VSS 8f
.ends
