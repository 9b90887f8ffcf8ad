Kitrel sequencer in d_cosim, wake and abort timing
* ------------------------------------------------------------------------------
* seq_cosim.sp  ---  sequencer d_cosim hookup and wake timing
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The host clock keeps running. PD is released 50 ps before a CLK rise at 55 ns,
* so SCLK rises picoseconds after release, then asserted with the sequence
* complete (303 ns), released in a high phase (401 ns), asserted during the
* settle count (503 ns) and released in a low phase (603 ns).

vclk   clk  0  pulse(0 1.8 0 100p 100p 2.4n 5n)
vpd    pd   0  pwl(0 1.8  54.9n 1.8  54.95n 0  303n 0  303.1n 1.8
+                  401n 1.8  401.1n 0  503n 0  503.1n 1.8  603n 1.8  603.1n 0)

* PD gate model: SCLK = CLK OR PD, high in power-down
bgate  sclk 0  v = max(v(clk), v(pd))

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* Both bridge thresholds sit at mid-supply. A window between in_low and in_high
* would pass X, which the logic simulator can take as a posedge of clk both ways,
* and that doubles every count.

ain    [pd sclk] [pd_d sclk_d]  sequencer_in
aseq   [pd_d sclk_d] [mute_d ren_d ben_d]  sequencer_cosim
aout   [mute_d ren_d ben_d] [mute ren ben]  sequencer_out

.model sequencer_in    adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model sequencer_cosim d_cosim(simulation="build/rtl/kitrel_sequencer_cosim.so"
+                              delay=10p)
.model sequencer_out   dac_bridge(out_low=0 out_high=1.8 out_undef=0.9
+                                 input_load=1p t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save pd sclk ben ren mute
tran 10p 800n

* Wake from PD release
meas tran ben_rise   trig v(pd) val=0.9 fall=1 targ v(ben)  val=0.9 rise=1
meas tran ren_rise   trig v(pd) val=0.9 fall=1 targ v(ren)  val=0.9 rise=1
meas tran mute_fall  trig v(pd) val=0.9 fall=1 targ v(mute) val=0.9 fall=1

* PD asserted when awake
* The d_cosim outputs start at 0 until the reset reaches them, so mute also
* rises at the start and every search below begins just before its PD edge.
meas tran ben_fall   trig v(pd) val=0.9 rise=1 targ v(ben)  val=0.9 fall=1 td=300n
meas tran ren_fall   trig v(pd) val=0.9 rise=1 targ v(ren)  val=0.9 fall=1 td=300n
meas tran mute_rise  trig v(pd) val=0.9 rise=1 targ v(mute) val=0.9 rise=1 td=300n

* PD asserted during the settle count
meas tran abort_ben_fall trig v(pd) val=0.9 rise=2 targ v(ben) val=0.9 fall=1 td=500n
meas tran abort_ren_max  max v(ren)  from=500n to=603n
meas tran abort_mute_min min v(mute) from=505n to=603n

* Restart from a cleared count
meas tran restart_ren_rise trig v(pd) val=0.9 fall=3 targ v(ren) val=0.9 rise=1 td=600n

* Figures
let ben_rise_ns         = ben_rise * 1e9
let ren_rise_ns         = ren_rise * 1e9
let mute_fall_ns        = mute_fall * 1e9
let ben_fall_ns         = ben_fall * 1e9
let ren_fall_ns         = ren_fall * 1e9
let mute_rise_ns        = mute_rise * 1e9
let abort_ben_fall_ns   = abort_ben_fall * 1e9
let restart_ren_rise_ns = restart_ren_rise * 1e9

* PD must act within 1 ns while SCLK is stopped, and a restart must count
* the full settle time again (within one clock period of the first wake).
let abort_errors = (ben_fall_ns gt 1) + (ren_fall_ns gt 1) + (mute_rise_ns gt 1)
+                + (abort_ben_fall_ns gt 1) + (abort_ren_max gt 0.9) + (abort_mute_min lt 0.9)
+                + (abs(restart_ren_rise_ns - ren_rise_ns) gt 5)

print ben_rise_ns ren_rise_ns mute_fall_ns
print ben_fall_ns ren_fall_ns mute_rise_ns
print abort_ben_fall_ns restart_ren_rise_ns abort_errors
.endc

.end
