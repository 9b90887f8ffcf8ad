Kitrel pin window: setup and hold of T and B against the CLK fall
* ------------------------------------------------------------------------------
* window.sp  ---  host data window at the pins
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vdrv   vdrv   0  {vdd}
vsrc   vsrc   0  {0.5 * vdd}

* ------------------------------------------------------------------------------
* Clock, PD, enables and mute
* ------------------------------------------------------------------------------
* PD and a low BEN clear the gating latches and the flip-flops until 1 ns. The
* latch clock runs from the CLK rise at 2.5 ns, and CLK falls every 5 ns.

vclk   s_clk   0  pulse({vdd} 0 2.45n 100p 100p 2.4n 5n)
xhclk  s_clk   0 0 vdrv vdrv clk  sky130_fd_sc_hd__inv_2
vpd    s_pd    0  pwl(0 0 1n 0 1.1n {vdd})
xhpd   s_pd    0 0 vdrv vdrv pd   sky130_fd_sc_hd__inv_1
vben   s_ben   0  pwl(0 0 1n 0 1.1n {vdd})
xhben  s_ben   0 0 vdrv vdrv ben  sky130_fd_sc_hd__buf_2
xhren  vdrv    0 0 vdrv vdrv ren  sky130_fd_sc_hd__buf_2
xhmute 0       0 0 vdrv vdrv mute sky130_fd_sc_hd__buf_2
xhlow  vdrv    0 0 vdrv vdrv low  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Data pin T14
* ------------------------------------------------------------------------------
* Captures at the CLK falls of 5 and 10 ns give the reference clock-to-output
* delays. The falls at 15 and 20 ns test setup (word 1, then 0) and the falls
* at 25 and 30 ns test hold (word 1, then 0). The source is the complement,
* because a kit inverter drives the pin, and the search rewrites its edges.

.csparam supply = {vdd}
vt14   s_t14   0  pwl(0 0 7.5n 0 7.55n {vdd})
xht14  s_t14   0 0 vdrv vdrv t14 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Clock block and its loads
* ------------------------------------------------------------------------------

xclock clk pd ben ren sclk ckla cklb rck rckb vdd 0 kitrel_clock
xsclk  sclk 0 0 vdd vdd sclk_load sky130_fd_sc_hd__inv_1

* gates of the first two tree stages on RCK and RCKB
.subckt tree_gates CK CKB VDD VSS
xp1 VDD CK  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xn1 VSS CK  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xp2 VDD CKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xn2 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
.ends
xtree0 rck rckb vdd 0 tree_gates
xtree1 rck rckb vdd 0 tree_gates

* ------------------------------------------------------------------------------
* Flip-flops as in kitrel_dac
* ------------------------------------------------------------------------------

xla18 t14 ckla mute ben 0   qa18 dpa18 dna18 vdd 0 kitrel_latch
xla17 low ckla mute ben 0   qa17 dpa17 dna17 vdd 0 kitrel_latch
xla16 low ckla mute ben 0   qa16 dpa16 dna16 vdd 0 kitrel_latch
xla15 low ckla mute ben 0   qa15 dpa15 dna15 vdd 0 kitrel_latch
xla14 low ckla mute ben 0   qa14 dpa14 dna14 vdd 0 kitrel_latch
xla13 low ckla mute ben 0   qa13 dpa13 dna13 vdd 0 kitrel_latch
xla12 low ckla mute ben 0   qa12 dpa12 dna12 vdd 0 kitrel_latch
xla11 low ckla mute ben vdd qa11 dpa11 dna11 vdd 0 kitrel_latch
xla10 low ckla mute ben vdd qa10 dpa10 dna10 vdd 0 kitrel_latch
xla9  low ckla mute ben vdd qa9  dpa9  dna9  vdd 0 kitrel_latch
xla8  low ckla mute ben vdd qa8  dpa8  dna8  vdd 0 kitrel_latch
xla7  low ckla mute ben vdd qa7  dpa7  dna7  vdd 0 kitrel_latch
xla6  low ckla mute ben vdd qa6  dpa6  dna6  vdd 0 kitrel_latch
xla5  low ckla mute ben vdd qa5  dpa5  dna5  vdd 0 kitrel_latch
xla4  low ckla mute ben vdd qa4  dpa4  dna4  vdd 0 kitrel_latch
xla3  low ckla mute ben 0   qa3  dpa3  dna3  vdd 0 kitrel_latch
xla2  low ckla mute ben 0   qa2  dpa2  dna2  vdd 0 kitrel_latch
xla1  low ckla mute ben 0   qa1  dpa1  dna1  vdd 0 kitrel_latch
xla0  low ckla mute ben 0   qa0  dpa0  dna0  vdd 0 kitrel_latch
xlb18 qa18 cklb mute ben 0   qb18 dpb18 dnb18 vdd 0 kitrel_latch
xlb17 qa17 cklb mute ben 0   qb17 dpb17 dnb17 vdd 0 kitrel_latch
xlb16 qa16 cklb mute ben 0   qb16 dpb16 dnb16 vdd 0 kitrel_latch
xlb15 qa15 cklb mute ben 0   qb15 dpb15 dnb15 vdd 0 kitrel_latch
xlb14 qa14 cklb mute ben 0   qb14 dpb14 dnb14 vdd 0 kitrel_latch
xlb13 qa13 cklb mute ben 0   qb13 dpb13 dnb13 vdd 0 kitrel_latch
xlb12 qa12 cklb mute ben 0   qb12 dpb12 dnb12 vdd 0 kitrel_latch
xlb11 qa11 cklb mute ben vdd qb11 dpb11 dnb11 vdd 0 kitrel_latch
xlb10 qa10 cklb mute ben vdd qb10 dpb10 dnb10 vdd 0 kitrel_latch
xlb9  qa9  cklb mute ben vdd qb9  dpb9  dnb9  vdd 0 kitrel_latch
xlb8  qa8  cklb mute ben vdd qb8  dpb8  dnb8  vdd 0 kitrel_latch
xlb7  qa7  cklb mute ben vdd qb7  dpb7  dnb7  vdd 0 kitrel_latch
xlb6  qa6  cklb mute ben vdd qb6  dpb6  dnb6  vdd 0 kitrel_latch
xlb5  qa5  cklb mute ben vdd qb5  dpb5  dnb5  vdd 0 kitrel_latch
xlb4  qa4  cklb mute ben vdd qb4  dpb4  dnb4  vdd 0 kitrel_latch
xlb3  qa3  cklb mute ben 0   qb3  dpb3  dnb3  vdd 0 kitrel_latch
xlb2  qa2  cklb mute ben 0   qb2  dpb2  dnb2  vdd 0 kitrel_latch
xlb1  qa1  cklb mute ben 0   qb1  dpb1  dnb1  vdd 0 kitrel_latch
xlb0  qa0  cklb mute ben 0   qb0  dpb0  dnb0  vdd 0 kitrel_latch

* wire estimates of kitrel_dac
cwla ckla 0 30f
cwlb cklb 0 30f
cwmu mute 0 40f
cwbe ben  0 40f
cwrc rck  0 15f
cwrb rckb 0 15f

* ------------------------------------------------------------------------------
* Data pair gates of the switching cells
* ------------------------------------------------------------------------------
* Each driver sees its cell's two data gates and 8 fF of wire. The channels sit
* on a mid-supply source, the level of node s.

.subckt gates DP DN S W=8
xmp S DP S 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={W} nf=1 ad={0.29 * W} as={0.29 * W}
+ pd={2 * (W + 0.29)} ps={2 * (W + 0.29)} nrd={0.29 / W} nrs={0.29 / W} sa=0 sb=0 sd=0
xmn S DN S 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={W} nf=1 ad={0.29 * W} as={0.29 * W}
+ pd={2 * (W + 0.29)} ps={2 * (W + 0.29)} nrd={0.29 / W} nrs={0.29 / W} sa=0 sb=0 sd=0
cwp DP 0 8f
cwn DN 0 8f
.ends

xga18 dpa18 dna18 vsrc gates W=8
xga17 dpa17 dna17 vsrc gates W=8
xga16 dpa16 dna16 vsrc gates W=8
xga15 dpa15 dna15 vsrc gates W=8
xga14 dpa14 dna14 vsrc gates W=8
xga13 dpa13 dna13 vsrc gates W=8
xga12 dpa12 dna12 vsrc gates W=8
xga11 dpa11 dna11 vsrc gates W=8
xga10 dpa10 dna10 vsrc gates W=8
xga9  dpa9  dna9  vsrc gates W=8
xga8  dpa8  dna8  vsrc gates W=8
xga7  dpa7  dna7  vsrc gates W=8
xga6  dpa6  dna6  vsrc gates W=8
xga5  dpa5  dna5  vsrc gates W=8
xga4  dpa4  dna4  vsrc gates W=8
xga3  dpa3  dna3  vsrc gates W=4
xga2  dpa2  dna2  vsrc gates W=2
xga1  dpa1  dna1  vsrc gates W=1
xga0  dpa0  dna0  vsrc gates W=0.5
xgb18 dpb18 dnb18 vsrc gates W=8
xgb17 dpb17 dnb17 vsrc gates W=8
xgb16 dpb16 dnb16 vsrc gates W=8
xgb15 dpb15 dnb15 vsrc gates W=8
xgb14 dpb14 dnb14 vsrc gates W=8
xgb13 dpb13 dnb13 vsrc gates W=8
xgb12 dpb12 dnb12 vsrc gates W=8
xgb11 dpb11 dnb11 vsrc gates W=8
xgb10 dpb10 dnb10 vsrc gates W=8
xgb9  dpb9  dnb9  vsrc gates W=8
xgb8  dpb8  dnb8  vsrc gates W=8
xgb7  dpb7  dnb7  vsrc gates W=8
xgb6  dpb6  dnb6  vsrc gates W=8
xgb5  dpb5  dnb5  vsrc gates W=8
xgb4  dpb4  dnb4  vsrc gates W=8
xgb3  dpb3  dnb3  vsrc gates W=4
xgb2  dpb2  dnb2  vsrc gates W=2
xgb1  dpb1  dnb1  vsrc gates W=1
xgb0  dpb0  dnb0  vsrc gates W=0.5

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* A capture counts when Q reaches its new level within 1.1 times its reference
* delay after the CKLA rise and stays there until the next capture. Setup and
* hold are bisected together over the same 7 runs, from -2.4 to 2.4 ns, to
* 37.5 ps. The last passing try is printed, so a margin reads low by that much
* at most.

.control
set num_threads=1
save clk ckla t14 qa18

* Search state is kept in shell variables, because every run opens a new plot
let level = supply
set level = $&level
let half = supply / 2
set half = $&half
set setup_pass  = 2.4
set setup_fail  = -2.4
set hold_pass   = 2.4
set hold_fail   = -2.4
set setup_seen  = 0
set setup_miss  = 0
set hold_seen   = 0
set hold_miss   = 0
set setup_pin   = 0
set hold_pin    = 0
set delay_pin   = 0

repeat 7
  let middle = (($setup_pass) + ($setup_fail)) / 2
  set setup_try = $&middle
  let middle = (($hold_pass) + ($hold_fail)) / 2
  set hold_try = $&middle

  * data edges of this run
  let e3 = (15 - ($setup_try)) * 1n
  let e4 = (20 - ($setup_try)) * 1n
  let e5 = (25 + ($hold_try)) * 1n
  let e6 = (30 + ($hold_try)) * 1n
  let f3 = e3 + 50p
  let f4 = e4 + 50p
  let f5 = e5 + 50p
  let f6 = e6 + 50p
  alter @vt14[pwl] = [ 0 0 7.5n 0 7.55n $level $&e3 $level $&f3 0 $&e4 0 $&f4 $level 22.5n $level 22.55n 0 $&e5 0 $&f5 $level $&e6 $level $&f6 0 ]
  tran 0.1n 34.5n

  * CLK falls at the pin
  meas tran fall1 when v(clk)=$half fall=1
  meas tran fall2 when v(clk)=$half fall=2
  meas tran fall3 when v(clk)=$half fall=3
  meas tran fall4 when v(clk)=$half fall=4
  meas tran fall5 when v(clk)=$half fall=5
  meas tran fall6 when v(clk)=$half fall=6

  * latch clock and reference delays
  meas tran ck1 when v(ckla)=$half rise=1 td=$&fall1
  meas tran ck2 when v(ckla)=$half rise=1 td=$&fall2
  meas tran ck3 when v(ckla)=$half rise=1 td=$&fall3
  meas tran ck4 when v(ckla)=$half rise=1 td=$&fall4
  meas tran ck5 when v(ckla)=$half rise=1 td=$&fall5
  meas tran ck6 when v(ckla)=$half rise=1 td=$&fall6
  meas tran q1 when v(qa18)=$half rise=1 td=$&ck1
  meas tran q2 when v(qa18)=$half fall=1 td=$&ck2
  let limit_rise = 1.1 * (q1 - ck1)
  let limit_fall = 1.1 * (q2 - ck2)

  * data edges at the pin, each searched from 2.45 ns before its fall
  let after3 = fall3 - 2.45n
  let after4 = fall4 - 2.45n
  let after5 = fall5 - 2.45n
  let after6 = fall6 - 2.45n
  meas tran edge3 when v(t14)=$half rise=1 td=$&after3
  meas tran edge4 when v(t14)=$half fall=1 td=$&after4
  meas tran edge5 when v(t14)=$half fall=1 td=$&after5
  meas tran edge6 when v(t14)=$half rise=1 td=$&after6

  * Q over each judged span
  let from3 = ck3 + limit_rise
  let from4 = ck4 + limit_fall
  let from5 = ck5 + limit_rise
  let from6 = ck6 + limit_fall
  let to3 = fall3 + 4.5n
  let to4 = fall4 + 4.5n
  let to5 = fall5 + 4.5n
  let to6 = fall6 + 4.5n
  meas tran low3  min v(qa18) from=$&from3 to=$&to3
  meas tran high4 max v(qa18) from=$&from4 to=$&to4
  meas tran low5  min v(qa18) from=$&from5 to=$&to5
  meas tran high6 max v(qa18) from=$&from6 to=$&to6
  let setup_ok = (low3 gt $half) and (high4 lt $half)
  let hold_ok  = (low5 gt $half) and (high6 lt $half)

  * pin offsets of this run, against the CLK fall
  let setup_here = max(fall3 - edge3, fall4 - edge4)
  let hold_here  = max(edge5 - fall5, edge6 - fall6)
  let delay_here = max(ck1 - fall1, ck2 - fall2)
  set delay_pin = $&delay_here

  if setup_ok
    set setup_pass = $setup_try
    set setup_pin  = $&setup_here
    set setup_seen = 1
  else
    set setup_fail = $setup_try
    set setup_miss = 1
  end
  if hold_ok
    set hold_pass = $hold_try
    set hold_pin  = $&hold_here
    set hold_seen = 1
  else
    set hold_fail = $hold_try
    set hold_miss = 1
  end
end

* A search that never saw both outcomes did not bracket the boundary, so it
* prints no figures.
let bracketed = $setup_seen * $setup_miss * $hold_seen * $hold_miss
if bracketed
  let setup_ns         = 1e9 * $setup_pin
  let hold_ns          = 1e9 * $hold_pin
  let setup_margin_ns  = 1 - setup_ns
  let hold_margin_ns   = 2 - hold_ns
  let capture_delay_ns = 1e9 * $delay_pin
  print setup_ns hold_ns setup_margin_ns hold_margin_ns capture_delay_ns
else
  echo "window: the search from -2.4 to 2.4 ns never saw both outcomes"
end
.endc

.end
