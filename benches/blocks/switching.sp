Kitrel switching: data edges against the leaf clocks, leaf skew and headroom
* ------------------------------------------------------------------------------
* switching.sp  ---  whole DAC awake, timing at the switching cells
* ------------------------------------------------------------------------------

.include $ROOT/spice/kitrel_dac.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vdrv   vdrv   0  {vdd}
viref  viref  0  {vdd}
iref   viref  iref  20u

* ------------------------------------------------------------------------------
* Clock, PD and sequencer outputs
* ------------------------------------------------------------------------------
* The DAC starts awake: BEN and REN high and MUTE low from the operating point.
* A PD pulse until 1 ns gives the clock-gating latches a defined start.

vclk   s_clk   0  pulse({vdd} 0 2.45n 100p 100p 2.4n 5n)
xhclk  s_clk   0 0 vdrv vdrv clk  sky130_fd_sc_hd__inv_2
vpd    s_pd    0  pwl(0 0 1n 0 1.1n {vdd})
xhpd   s_pd    0 0 vdrv vdrv pd   sky130_fd_sc_hd__inv_1
xhben  vdrv    0 0 vdrv vdrv ben  sky130_fd_sc_hd__buf_2
xhren  vdrv    0 0 vdrv vdrv ren  sky130_fd_sc_hd__buf_2
xhmute 0       0 0 vdrv vdrv mute sky130_fd_sc_hd__buf_2
xsclk  sclk    0 0 vdrv vdrv sclk_load sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Host words
* ------------------------------------------------------------------------------
* Codes 128, 128, 0, 255, 0, 255, 239, 240, 15 and 16, each launched 0.3 ns
* after a CLK rise from 7.8 ns on. Cells 0 and 18 move both ways, with full-scale
* steps and with the carries at 240 and 16. Each source is the complement of its
* pin, because a kit inverter drives the pin.

vs_t14  s_t14  0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 32.8n 0 32.85n {vdd} 37.8n {vdd} 37.85n 0 42.8n 0 42.85n {vdd})
vs_t13  s_t13  0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t12  s_t12  0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t11  s_t11  0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t10  s_t10  0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t9   s_t9   0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t8   s_t8   0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t7   s_t7   0 pwl(0n 0 12.8n 0 12.85n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t6   s_t6   0 pwl(0n 0 12.8n 0 12.85n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t5   s_t5   0 pwl(0n 0 12.8n 0 12.85n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t4   s_t4   0 pwl(0n 0 12.8n 0 12.85n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t3   s_t3   0 pwl(0n 0 12.8n 0 12.85n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t2   s_t2   0 pwl(0n 0 12.8n 0 12.85n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t1   s_t1   0 pwl(0n 0 12.8n 0 12.85n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd})
vs_t0   s_t0   0 pwl(0n 0 12.8n 0 12.85n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 42.8n 0 42.85n {vdd} 47.8n {vdd} 47.85n 0)
vs_b3   s_b3   0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 37.8n 0 37.85n {vdd} 42.8n {vdd} 42.85n 0 47.8n 0 47.85n {vdd})
vs_b2   s_b2   0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 37.8n 0 37.85n {vdd} 42.8n {vdd} 42.85n 0 47.8n 0 47.85n {vdd})
vs_b1   s_b1   0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 37.8n 0 37.85n {vdd} 42.8n {vdd} 42.85n 0 47.8n 0 47.85n {vdd})
vs_b0   s_b0   0 pwl(0n {vdd} 17.8n {vdd} 17.85n 0 22.8n 0 22.85n {vdd} 27.8n {vdd} 27.85n 0 37.8n 0 37.85n {vdd} 42.8n {vdd} 42.85n 0 47.8n 0 47.85n {vdd})

xht14 s_t14 0 0 vdrv vdrv t14 sky130_fd_sc_hd__inv_1
xht13 s_t13 0 0 vdrv vdrv t13 sky130_fd_sc_hd__inv_1
xht12 s_t12 0 0 vdrv vdrv t12 sky130_fd_sc_hd__inv_1
xht11 s_t11 0 0 vdrv vdrv t11 sky130_fd_sc_hd__inv_1
xht10 s_t10 0 0 vdrv vdrv t10 sky130_fd_sc_hd__inv_1
xht9  s_t9  0 0 vdrv vdrv t9  sky130_fd_sc_hd__inv_1
xht8  s_t8  0 0 vdrv vdrv t8  sky130_fd_sc_hd__inv_1
xht7  s_t7  0 0 vdrv vdrv t7  sky130_fd_sc_hd__inv_1
xht6  s_t6  0 0 vdrv vdrv t6  sky130_fd_sc_hd__inv_1
xht5  s_t5  0 0 vdrv vdrv t5  sky130_fd_sc_hd__inv_1
xht4  s_t4  0 0 vdrv vdrv t4  sky130_fd_sc_hd__inv_1
xht3  s_t3  0 0 vdrv vdrv t3  sky130_fd_sc_hd__inv_1
xht2  s_t2  0 0 vdrv vdrv t2  sky130_fd_sc_hd__inv_1
xht1  s_t1  0 0 vdrv vdrv t1  sky130_fd_sc_hd__inv_1
xht0  s_t0  0 0 vdrv vdrv t0  sky130_fd_sc_hd__inv_1
xhb3  s_b3  0 0 vdrv vdrv b3  sky130_fd_sc_hd__inv_1
xhb2  s_b2  0 0 vdrv vdrv b2  sky130_fd_sc_hd__inv_1
xhb1  s_b1  0 0 vdrv vdrv b1  sky130_fd_sc_hd__inv_1
xhb0  s_b0  0 0 vdrv vdrv b0  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* DAC and line driver input
* ------------------------------------------------------------------------------

xdac vdd 0 clk pd
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ iref ben ren mute sclk outp outn kitrel_dac

* line driver input, about 0.45 pF a side
xcp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
xcn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Leaves 6 to 24 carry the real cells. Cell 18 (16 units, leaf 24) and cell 0
* (one unit, leaf 6) of both sub-DACs give the margins, and cell 18 the headroom.
* The step is held to 40 ps because the slow tails of the data pair and the dips
* of node c fall between the default steps: with 0.5 ns the setup at ss_cold
* read 120 ps short. Against a 20 ps step, 40 ps moved the margins at tt by at
* most 25 ps and the leaf skew by 0.04 ps, and takes a third less time.
* The core is its extracted layout, whose inner nodes carry the names of the
* top cell's labels (xsa18_c for xsa18's node c).

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk outp outn
+ xdac.xcore.ck6  xdac.xcore.ck7  xdac.xcore.ck8  xdac.xcore.ck9  xdac.xcore.ck10
+ xdac.xcore.ck11 xdac.xcore.ck12 xdac.xcore.ck13 xdac.xcore.ck14 xdac.xcore.ck15
+ xdac.xcore.ck16 xdac.xcore.ck17 xdac.xcore.ck18 xdac.xcore.ck19 xdac.xcore.ck20
+ xdac.xcore.ck21 xdac.xcore.ck22 xdac.xcore.ck23 xdac.xcore.ck24
+ xdac.xcore.ckb6  xdac.xcore.ckb7  xdac.xcore.ckb8  xdac.xcore.ckb9  xdac.xcore.ckb10
+ xdac.xcore.ckb11 xdac.xcore.ckb12 xdac.xcore.ckb13 xdac.xcore.ckb14 xdac.xcore.ckb15
+ xdac.xcore.ckb16 xdac.xcore.ckb17 xdac.xcore.ckb18 xdac.xcore.ckb19 xdac.xcore.ckb20
+ xdac.xcore.ckb21 xdac.xcore.ckb22 xdac.xcore.ckb23 xdac.xcore.ckb24
+ xdac.dpa18 xdac.dna18 xdac.dpb18 xdac.dnb18 xdac.dpa0 xdac.dna0 xdac.dpb0 xdac.dnb0
+ xdac.xcore.aa18 xdac.xcore.xsa18_c xdac.xcore.xsa18_s
+ xdac.xcore.ab18 xdac.xcore.xsb18_c xdac.xcore.xsb18_s
tran 0.5n 57n 0 40p

wrdata switching.txt clk outp outn
+ xdac.xcore.ck6  xdac.xcore.ck7  xdac.xcore.ck8  xdac.xcore.ck9  xdac.xcore.ck10
+ xdac.xcore.ck11 xdac.xcore.ck12 xdac.xcore.ck13 xdac.xcore.ck14 xdac.xcore.ck15
+ xdac.xcore.ck16 xdac.xcore.ck17 xdac.xcore.ck18 xdac.xcore.ck19 xdac.xcore.ck20
+ xdac.xcore.ck21 xdac.xcore.ck22 xdac.xcore.ck23 xdac.xcore.ck24
+ xdac.xcore.ckb6  xdac.xcore.ckb7  xdac.xcore.ckb8  xdac.xcore.ckb9  xdac.xcore.ckb10
+ xdac.xcore.ckb11 xdac.xcore.ckb12 xdac.xcore.ckb13 xdac.xcore.ckb14 xdac.xcore.ckb15
+ xdac.xcore.ckb16 xdac.xcore.ckb17 xdac.xcore.ckb18 xdac.xcore.ckb19 xdac.xcore.ckb20
+ xdac.xcore.ckb21 xdac.xcore.ckb22 xdac.xcore.ckb23 xdac.xcore.ckb24
+ xdac.dpa18 xdac.dna18 xdac.dpb18 xdac.dnb18 xdac.dpa0 xdac.dna0 xdac.dpb0 xdac.dnb0
+ xdac.xcore.aa18 xdac.xcore.xsa18_c xdac.xcore.xsa18_s
+ xdac.xcore.ab18 xdac.xcore.xsb18_c xdac.xcore.xsb18_s
.endc

.end
