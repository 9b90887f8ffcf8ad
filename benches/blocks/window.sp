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
* Flip-flops on T14 and the clock loads of the others
* ------------------------------------------------------------------------------
* The other 36 flip-flops hold a static low word, so only their clock pins
* matter here. Each is replaced by the devices that its CK pin drives, with
* their channels at the levels that a flip-flop holding low gives them.

.subckt latch_clock_load CK VDD VSS
xpck ckn CK  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xnck ckn CK  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xptm VSS CK  VSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xntm VSS ckn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xnmf VSS CK  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xpmf VSS ckn VSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xnts VDD CK  VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xpts VDD ckn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xnsf VDD ckn VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xpsf VDD CK  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

xla18 t14 ckla mute ben 0   qa18 dpa18 dna18 vdd 0 kitrel_latch
xka17  ckla vdd 0 latch_clock_load
xka16  ckla vdd 0 latch_clock_load
xka15  ckla vdd 0 latch_clock_load
xka14  ckla vdd 0 latch_clock_load
xka13  ckla vdd 0 latch_clock_load
xka12  ckla vdd 0 latch_clock_load
xka11  ckla vdd 0 latch_clock_load
xka10  ckla vdd 0 latch_clock_load
xka9   ckla vdd 0 latch_clock_load
xka8   ckla vdd 0 latch_clock_load
xka7   ckla vdd 0 latch_clock_load
xka6   ckla vdd 0 latch_clock_load
xka5   ckla vdd 0 latch_clock_load
xka4   ckla vdd 0 latch_clock_load
xka3   ckla vdd 0 latch_clock_load
xka2   ckla vdd 0 latch_clock_load
xka1   ckla vdd 0 latch_clock_load
xka0   ckla vdd 0 latch_clock_load
xlb18 qa18 cklb mute ben 0   qb18 dpb18 dnb18 vdd 0 kitrel_latch
xkb17  cklb vdd 0 latch_clock_load
xkb16  cklb vdd 0 latch_clock_load
xkb15  cklb vdd 0 latch_clock_load
xkb14  cklb vdd 0 latch_clock_load
xkb13  cklb vdd 0 latch_clock_load
xkb12  cklb vdd 0 latch_clock_load
xkb11  cklb vdd 0 latch_clock_load
xkb10  cklb vdd 0 latch_clock_load
xkb9   cklb vdd 0 latch_clock_load
xkb8   cklb vdd 0 latch_clock_load
xkb7   cklb vdd 0 latch_clock_load
xkb6   cklb vdd 0 latch_clock_load
xkb5   cklb vdd 0 latch_clock_load
xkb4   cklb vdd 0 latch_clock_load
xkb3   cklb vdd 0 latch_clock_load
xkb2   cklb vdd 0 latch_clock_load
xkb1   cklb vdd 0 latch_clock_load
xkb0   cklb vdd 0 latch_clock_load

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
* Cell 18's drivers each see their two data gates and 8 fF of wire. The
* channels sit on a mid-supply source, the level of node s.

.subckt gates DP DN S W=8
xmp S DP S 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={W} nf=1 ad={0.29 * W} as={0.29 * W}
+ pd={2 * (W + 0.29)} ps={2 * (W + 0.29)} nrd={0.29 / W} nrs={0.29 / W} sa=0 sb=0 sd=0
xmn S DN S 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={W} nf=1 ad={0.29 * W} as={0.29 * W}
+ pd={2 * (W + 0.29)} ps={2 * (W + 0.29)} nrd={0.29 / W} nrs={0.29 / W} sa=0 sb=0 sd=0
cwp DP 0 8f
cwn DN 0 8f
.ends

xga18 dpa18 dna18 vsrc gates W=8
xgb18 dpb18 dnb18 vsrc gates W=8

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
