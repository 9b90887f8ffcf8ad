Kitrel wake: power-down current and wake-up to a full-scale static code
* ------------------------------------------------------------------------------
* wake.sp  ---  power-down, release and wake-up of the whole DAC
* ------------------------------------------------------------------------------

.include $ROOT/spice/kitrel_dac.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* Bench drivers and the reference have their own supplies, so i(vdd) is the
* macro's own current.

vdd    vdd    0  {vdd}
vdrv   vdrv   0  {vdd}
viref  viref  0  {vdd}
iref   viref  iref  20u

* ------------------------------------------------------------------------------
* Host word and PD
* ------------------------------------------------------------------------------
* The host holds code 255 throughout. PD is high from the start, so the
* sequencer and the clock gating latches begin cleared, and falls at 150 ns.
* A short power-down at 420 ns follows the full wake, and PD is asserted
* again 50 ns into the next wake, so the last release starts from a partly
* discharged array.

* Each bridge gives the complement, and a kit inverter drives the pin.

astim  [d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b3 d_b2 d_b1 d_b0 d_pd]  host_words
abrg   [d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b3 d_b2 d_b1 d_b0 d_pd]
+      [s_t14 s_t13 s_t12 s_t11 s_t10 s_t9 s_t8 s_t7 s_t6 s_t5 s_t4 s_t3 s_t2 s_t1 s_t0 s_b3 s_b2 s_b1 s_b0 s_pd]  host_levels
.model host_words  d_source(input_file="$ROOT/build/stimulus/wake.vec")
.model host_levels dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2}
+                             input_load=1f t_rise=100p t_fall=100p)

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
xhpd  s_pd  0 0 vdrv vdrv pd  sky130_fd_sc_hd__inv_1

* clock: first rising edge at 2.5 ns
vclk   s_clk  0  pulse({vdd} 0 2.45n 100p 100p 2.4n 5n)
xhclk  s_clk  0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Sequencer in d_cosim
* ------------------------------------------------------------------------------

aseqin  [pd sclk] [q_pd q_sclk]  sequencer_in
aseq    [q_pd q_sclk] [q_mute q_ren q_ben]  sequencer
aseqout [q_mute q_ren q_ben] [s_mute s_ren s_ben]  sequencer_out
.model sequencer_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sequencer     d_cosim(simulation="$ROOT/build/rtl/kitrel_sequencer_cosim.so" delay=10p)
.model sequencer_out dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2}
+                               input_load=1f t_rise=100p t_fall=100p)
xhben   s_ben  0 0 vdrv vdrv ben  sky130_fd_sc_hd__inv_1
xhren   s_ren  0 0 vdrv vdrv ren  sky130_fd_sc_hd__inv_1
xhmute  s_mute 0 0 vdrv vdrv mute sky130_fd_sc_hd__inv_2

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
* ngspice cuts trtol to 1 for the XSPICE devices, which doubles the run.
* xtrtol=7 restores the default. At tt it moved the wake time and the VBN
* settling by less than 3 ps. The relative tolerance stays at its default:
* at 2e-3 the period averages of a static code varied by 5 mV from one
* period to the next at sf_high_cold, against 0.03 mV at the default.

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk pd ben ren mute outp outn vdd#branch xdac.vbn xdac.vcas xdac.xcore.ck17
tran 0.5n 800n
let vbn = v(xdac.vbn)
let vcas = v(xdac.vcas)
let ck = v(xdac.xcore.ck17)
wrdata wake.txt v(pd) v(clk) v(outp) v(outn) i(vdd) vbn vcas ck v(ben) v(ren) v(mute)
.endc

.end
