Kitrel inl: static transfer of each sub-DAC, 256-code DC sweep
* ------------------------------------------------------------------------------
* inl.sp  ---  static transfer of each sub-DAC, code sweep
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The reference and the load replica have their own supplies. Every input is
* driven through 100 ohm. With kit buffers in their place, every code step of
* the sweep failed Newton and fell back to source stepping, at about a minute
* a code.

vdd    vdd    0  {vdd}
viref  viref  0  {vdd}
vrep   vrep   0  {vdd}
iref   viref  iref  20u

* ------------------------------------------------------------------------------
* Code and sub-DAC select
* ------------------------------------------------------------------------------
* half = 0 sweeps A and holds B at code 0; half = 1 the other way round.
* The 0.5 offset keeps floor() clear of integer codes.

vcode  code   0  0
vhalf  half   0  0

.func therm(c, j) {floor((c + 0.5) / 16) > j}
.func bin(c, k)   {floor((c + 0.5) / 2^k) - 2 * floor((c + 0.5) / 2^(k + 1))}

* ------------------------------------------------------------------------------
* Resampling clock, held
* ------------------------------------------------------------------------------
* A passes with RCK high, B with RCKB high

brck   s_rck   0  v = {vdd} * (v(half) < 0.5)
brckb  s_rckb  0  v = {vdd} * (v(half) > 0.5)
rhrck  s_rck rck 100
rhrckb s_rckb rckb 100

* ------------------------------------------------------------------------------
* Data of sub-DAC A
* ------------------------------------------------------------------------------
* DP of the cells, then DN as complement

bpa18  s_pa18  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 14)
bpa17  s_pa17  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 13)
bpa16  s_pa16  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 12)
bpa15  s_pa15  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 11)
bpa14  s_pa14  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 10)
bpa13  s_pa13  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 9)
bpa12  s_pa12  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 8)
bpa11  s_pa11  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 7)
bpa10  s_pa10  0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 6)
bpa9   s_pa9   0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 5)
bpa8   s_pa8   0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 4)
bpa7   s_pa7   0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 3)
bpa6   s_pa6   0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 2)
bpa5   s_pa5   0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 1)
bpa4   s_pa4   0  v = {vdd} * (v(half) < 0.5) * therm(v(code), 0)
bpa3   s_pa3   0  v = {vdd} * (v(half) < 0.5) * bin(v(code), 3)
bpa2   s_pa2   0  v = {vdd} * (v(half) < 0.5) * bin(v(code), 2)
bpa1   s_pa1   0  v = {vdd} * (v(half) < 0.5) * bin(v(code), 1)
bpa0   s_pa0   0  v = {vdd} * (v(half) < 0.5) * bin(v(code), 0)

bna18  s_na18  0  v = {vdd} - v(s_pa18)
bna17  s_na17  0  v = {vdd} - v(s_pa17)
bna16  s_na16  0  v = {vdd} - v(s_pa16)
bna15  s_na15  0  v = {vdd} - v(s_pa15)
bna14  s_na14  0  v = {vdd} - v(s_pa14)
bna13  s_na13  0  v = {vdd} - v(s_pa13)
bna12  s_na12  0  v = {vdd} - v(s_pa12)
bna11  s_na11  0  v = {vdd} - v(s_pa11)
bna10  s_na10  0  v = {vdd} - v(s_pa10)
bna9   s_na9   0  v = {vdd} - v(s_pa9)
bna8   s_na8   0  v = {vdd} - v(s_pa8)
bna7   s_na7   0  v = {vdd} - v(s_pa7)
bna6   s_na6   0  v = {vdd} - v(s_pa6)
bna5   s_na5   0  v = {vdd} - v(s_pa5)
bna4   s_na4   0  v = {vdd} - v(s_pa4)
bna3   s_na3   0  v = {vdd} - v(s_pa3)
bna2   s_na2   0  v = {vdd} - v(s_pa2)
bna1   s_na1   0  v = {vdd} - v(s_pa1)
bna0   s_na0   0  v = {vdd} - v(s_pa0)

* kit drivers
rdpa18  s_pa18 dpa18 100
rdpa17  s_pa17 dpa17 100
rdpa16  s_pa16 dpa16 100
rdpa15  s_pa15 dpa15 100
rdpa14  s_pa14 dpa14 100
rdpa13  s_pa13 dpa13 100
rdpa12  s_pa12 dpa12 100
rdpa11  s_pa11 dpa11 100
rdpa10  s_pa10 dpa10 100
rdpa9   s_pa9 dpa9 100
rdpa8   s_pa8 dpa8 100
rdpa7   s_pa7 dpa7 100
rdpa6   s_pa6 dpa6 100
rdpa5   s_pa5 dpa5 100
rdpa4   s_pa4 dpa4 100
rdpa3   s_pa3 dpa3 100
rdpa2   s_pa2 dpa2 100
rdpa1   s_pa1 dpa1 100
rdpa0   s_pa0 dpa0 100
rdna18  s_na18 dna18 100
rdna17  s_na17 dna17 100
rdna16  s_na16 dna16 100
rdna15  s_na15 dna15 100
rdna14  s_na14 dna14 100
rdna13  s_na13 dna13 100
rdna12  s_na12 dna12 100
rdna11  s_na11 dna11 100
rdna10  s_na10 dna10 100
rdna9   s_na9 dna9 100
rdna8   s_na8 dna8 100
rdna7   s_na7 dna7 100
rdna6   s_na6 dna6 100
rdna5   s_na5 dna5 100
rdna4   s_na4 dna4 100
rdna3   s_na3 dna3 100
rdna2   s_na2 dna2 100
rdna1   s_na1 dna1 100
rdna0   s_na0 dna0 100

* ------------------------------------------------------------------------------
* Data of sub-DAC B
* ------------------------------------------------------------------------------
* DP of the cells, then DN as complement

bpb18  s_pb18  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 14)
bpb17  s_pb17  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 13)
bpb16  s_pb16  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 12)
bpb15  s_pb15  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 11)
bpb14  s_pb14  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 10)
bpb13  s_pb13  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 9)
bpb12  s_pb12  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 8)
bpb11  s_pb11  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 7)
bpb10  s_pb10  0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 6)
bpb9   s_pb9   0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 5)
bpb8   s_pb8   0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 4)
bpb7   s_pb7   0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 3)
bpb6   s_pb6   0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 2)
bpb5   s_pb5   0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 1)
bpb4   s_pb4   0  v = {vdd} * (v(half) > 0.5) * therm(v(code), 0)
bpb3   s_pb3   0  v = {vdd} * (v(half) > 0.5) * bin(v(code), 3)
bpb2   s_pb2   0  v = {vdd} * (v(half) > 0.5) * bin(v(code), 2)
bpb1   s_pb1   0  v = {vdd} * (v(half) > 0.5) * bin(v(code), 1)
bpb0   s_pb0   0  v = {vdd} * (v(half) > 0.5) * bin(v(code), 0)

bnb18  s_nb18  0  v = {vdd} - v(s_pb18)
bnb17  s_nb17  0  v = {vdd} - v(s_pb17)
bnb16  s_nb16  0  v = {vdd} - v(s_pb16)
bnb15  s_nb15  0  v = {vdd} - v(s_pb15)
bnb14  s_nb14  0  v = {vdd} - v(s_pb14)
bnb13  s_nb13  0  v = {vdd} - v(s_pb13)
bnb12  s_nb12  0  v = {vdd} - v(s_pb12)
bnb11  s_nb11  0  v = {vdd} - v(s_pb11)
bnb10  s_nb10  0  v = {vdd} - v(s_pb10)
bnb9   s_nb9   0  v = {vdd} - v(s_pb9)
bnb8   s_nb8   0  v = {vdd} - v(s_pb8)
bnb7   s_nb7   0  v = {vdd} - v(s_pb7)
bnb6   s_nb6   0  v = {vdd} - v(s_pb6)
bnb5   s_nb5   0  v = {vdd} - v(s_pb5)
bnb4   s_nb4   0  v = {vdd} - v(s_pb4)
bnb3   s_nb3   0  v = {vdd} - v(s_pb3)
bnb2   s_nb2   0  v = {vdd} - v(s_pb2)
bnb1   s_nb1   0  v = {vdd} - v(s_pb1)
bnb0   s_nb0   0  v = {vdd} - v(s_pb0)

* kit drivers
rdpb18  s_pb18 dpb18 100
rdpb17  s_pb17 dpb17 100
rdpb16  s_pb16 dpb16 100
rdpb15  s_pb15 dpb15 100
rdpb14  s_pb14 dpb14 100
rdpb13  s_pb13 dpb13 100
rdpb12  s_pb12 dpb12 100
rdpb11  s_pb11 dpb11 100
rdpb10  s_pb10 dpb10 100
rdpb9   s_pb9 dpb9 100
rdpb8   s_pb8 dpb8 100
rdpb7   s_pb7 dpb7 100
rdpb6   s_pb6 dpb6 100
rdpb5   s_pb5 dpb5 100
rdpb4   s_pb4 dpb4 100
rdpb3   s_pb3 dpb3 100
rdpb2   s_pb2 dpb2 100
rdpb1   s_pb1 dpb1 100
rdpb0   s_pb0 dpb0 100
rdnb18  s_nb18 dnb18 100
rdnb17  s_nb17 dnb17 100
rdnb16  s_nb16 dnb16 100
rdnb15  s_nb15 dnb15 100
rdnb14  s_nb14 dnb14 100
rdnb13  s_nb13 dnb13 100
rdnb12  s_nb12 dnb12 100
rdnb11  s_nb11 dnb11 100
rdnb10  s_nb10 dnb10 100
rdnb9   s_nb9 dnb9 100
rdnb8   s_nb8 dnb8 100
rdnb7   s_nb7 dnb7 100
rdnb6   s_nb6 dnb6 100
rdnb5   s_nb5 dnb5 100
rdnb4   s_nb4 dnb4 100
rdnb3   s_nb3 dnb3 100
rdnb2   s_nb2 dnb2 100
rdnb1   s_nb1 dnb1 100
rdnb0   s_nb0 dnb0 100

* ------------------------------------------------------------------------------
* Core, bias and loads
* ------------------------------------------------------------------------------

xbias  iref vdd vbn vcas vdd 0 kitrel_bias
xcore  vbn vcas rck rckb
+      dpa18 dpa17 dpa16 dpa15 dpa14 dpa13 dpa12 dpa11 dpa10 dpa9 dpa8 dpa7 dpa6 dpa5 dpa4 dpa3 dpa2 dpa1 dpa0
+      dna18 dna17 dna16 dna15 dna14 dna13 dna12 dna11 dna10 dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2 dna1 dna0
+      dpb18 dpb17 dpb16 dpb15 dpb14 dpb13 dpb12 dpb11 dpb10 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dpb1 dpb0
+      dnb18 dnb17 dnb16 dnb15 dnb14 dnb13 dnb12 dnb11 dnb10 dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0
+      outp outn vdd 0 kitrel_core
xload  outp outn vdd kitrel_load

* ------------------------------------------------------------------------------
* Load replica
* ------------------------------------------------------------------------------
* 1 mA a side, an estimate of the load at this corner

xrep   repp repn vrep kitrel_load
irepp  repp 0  1m
irepn  repn 0  1m

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Plain Newton seldom converges from one code to the next here, so most
* points take a short gmin stepping, about 1.5 s each. A point solved into a
* false state moves the bias or clock nodes that should be held; then that
* sweep's table is not written and the measurement fails. The sum of the
* outputs is printed and not held, because output impedance and mismatch
* move it.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save code outp outn vdd rck rckb vbn vcas vrep repp repn

* ------------------------------------------------------------------------------
* Sub-DAC A
* ------------------------------------------------------------------------------
dc vcode 0 255 1

let vd        = v(outn) - v(outp)
let sum       = v(outp) + v(outn)
let sum_dev   = vecmax(sum) - vecmin(sum)
let bias_dev  = vecmax(abs(v(vbn) - v(vbn)[0])) + vecmax(abs(v(vcas) - v(vcas)[0]))
let clk_low   = v(vdd)[0] - vecmin(abs(v(rck) - v(rckb)))
print sum_dev bias_dev clk_low
if (bias_dev < 1m) & (clk_low < 20m)
  wrdata inl_a.txt v(code) v(outp) v(outn)
else
  echo inl: sub-DAC A sweep left its held nodes, no table written
end

* load replica, 1 mA a side
let rdrop     = (2 * v(vrep) - v(repp) - v(repn)) / 2
let rload_ohm = rdrop[0] / 1e-3
meas dc p0_a find v(outp) at=0
meas dc n0_a find v(outn) at=0
meas dc p255_a find v(outp) at=255
meas dc n255_a find v(outn) at=255
let lsb_a_mv  = 1000 * ((n255_a - p255_a) - (n0_a - p0_a)) / 255
let lsb_a_ua  = 1000 * lsb_a_mv / (2 * rload_ohm)
let vbn_mv    = 1000 * v(vbn)[0]
let vcas_mv   = 1000 * v(vcas)[0]
print rload_ohm lsb_a_mv lsb_a_ua vbn_mv vcas_mv

* ------------------------------------------------------------------------------
* Sub-DAC B
* ------------------------------------------------------------------------------
alter vhalf dc = 1
dc vcode 0 255 1

let vd        = v(outn) - v(outp)
let sum       = v(outp) + v(outn)
let sum_dev   = vecmax(sum) - vecmin(sum)
let bias_dev  = vecmax(abs(v(vbn) - v(vbn)[0])) + vecmax(abs(v(vcas) - v(vcas)[0]))
let clk_low   = v(vdd)[0] - vecmin(abs(v(rck) - v(rckb)))
print sum_dev bias_dev clk_low
if (bias_dev < 1m) & (clk_low < 20m)
  wrdata inl_b.txt v(code) v(outp) v(outn)
else
  echo inl: sub-DAC B sweep left its held nodes, no table written
end

let rdrop     = (2 * v(vrep) - v(repp) - v(repn)) / 2
let rload     = rdrop[0] / 1e-3
meas dc p0_b find v(outp) at=0
meas dc n0_b find v(outn) at=0
meas dc p255_b find v(outp) at=255
meas dc n255_b find v(outn) at=255
let lsb_b_mv  = 1000 * ((n255_b - p255_b) - (n0_b - p0_b)) / 255
let lsb_b_ua  = 1000 * lsb_b_mv / (2 * rload)
print lsb_b_mv lsb_b_ua
.endc

.end
