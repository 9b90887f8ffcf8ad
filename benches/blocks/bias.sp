kitrel_bias block bench
* ------------------------------------------------------------------------------
* bias.sp  ---  bias block wake-up, kick recovery and power
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd       vdd     0       {vdd}
vdrive    vdrive  0       {vdd}
vrefsup   refsup  0       1.8
iref      refsup  iref    20u
vcell     vcell   0       1.2

* ------------------------------------------------------------------------------
* Enable driver
* ------------------------------------------------------------------------------
vbenin    benin   0       pwl(0 0 300n 0 300.2n {vdd})
xdrive    benin 0 0 vdrive vdrive ben sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
xbias iref ben vbn vcas vdd 0 kitrel_bias

* ------------------------------------------------------------------------------
* Array load
* ------------------------------------------------------------------------------
* Four groups of 128 units, each with its cascodes and a feed resistor from a 1.2 V node.
* Multiplied devices share one mismatch draw, which is harmless here because the load
* only has to carry the gate charge and the drain kick of the real array.
xunit1  a1  vbn   0   0  sky130_fd_pr__nfet_01v8  L=3.2  W=2   nf=1  mult=128  m=128  ad=0.58  as=0.58  pd=4.58   ps=4.58   nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0
xunit2  a2  vbn   0   0  sky130_fd_pr__nfet_01v8  L=3.2  W=2   nf=1  mult=128  m=128  ad=0.58  as=0.58  pd=4.58   ps=4.58   nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0
xunit3  a3  vbn   0   0  sky130_fd_pr__nfet_01v8  L=3.2  W=2   nf=1  mult=128  m=128  ad=0.58  as=0.58  pd=4.58   ps=4.58   nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0
xunit4  a4  vbn   0   0  sky130_fd_pr__nfet_01v8  L=3.2  W=2   nf=1  mult=128  m=128  ad=0.58  as=0.58  pd=4.58   ps=4.58   nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0
xcas1   c1  vcas  a1  0  sky130_fd_pr__nfet_01v8  L=0.5  W=16  nf=1  mult=8    m=8    ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.018  nrs=0.018  sa=0 sb=0 sd=0
xcas2   c2  vcas  a2  0  sky130_fd_pr__nfet_01v8  L=0.5  W=16  nf=1  mult=8    m=8    ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.018  nrs=0.018  sa=0 sb=0 sd=0
xcas3   c3  vcas  a3  0  sky130_fd_pr__nfet_01v8  L=0.5  W=16  nf=1  mult=8    m=8    ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.018  nrs=0.018  sa=0 sb=0 sd=0
xcas4   c4  vcas  a4  0  sky130_fd_pr__nfet_01v8  L=0.5  W=16  nf=1  mult=8    m=8    ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.018  nrs=0.018  sa=0 sb=0 sd=0
xfeed1  vcell  c1  0  sky130_fd_pr__res_high_po_5p73  L=1.5  mult=1
xfeed2  vcell  c2  0  sky130_fd_pr__res_high_po_5p73  L=1.5  mult=1
xfeed3  vcell  c3  0  sky130_fd_pr__res_high_po_5p73  L=1.5  mult=1
xfeed4  vcell  c4  0  sky130_fd_pr__res_high_po_5p73  L=1.5  mult=1

* Estimated wire loads across the array
cwire_vbn   vbn   0  300f
cwire_vcas  vcas  0  200f

* ------------------------------------------------------------------------------
* Test charge
* ------------------------------------------------------------------------------
* 2.1 pC, the size of the wake kick, dropped on the settled line to time its recovery
ikick     0       vbn     pulse(0 2.1m 800n 0.1n 0.1n 0.9n 10u)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(ben) v(vbn) v(vcas) v(a1) v(vdd) i(vdd)
tran 0.1n 1100n 0 0.2n

* settled values, before the test charge
meas tran vdd_end    avg v(vdd)   from=700n to=800n
meas tran vbn_end    avg v(vbn)   from=700n to=800n
meas tran vcas_end   avg v(vcas)  from=700n to=800n
meas tran va_end     avg v(a1)    from=700n to=800n
meas tran ipd        avg i(vdd)   from=200n to=300n
meas tran iactive    avg i(vdd)   from=700n to=800n

* wake settling
let ben_mid = vdd_end / 2
meas tran t_ben      when v(ben)=$&ben_mid rise=1
let wake_window = time lt 800n
let dev_vbn     = abs(v(vbn) - vbn_end) * wake_window
let dev_vcas    = abs(v(vcas) - vcas_end) * wake_window
let vcas_band   = 0.01 * vcas_end
meas tran t_vbn      when dev_vbn=0.3m cross=last
meas tran t_vcas     when dev_vcas=$&vcas_band cross=last

* recovery from the test charge
let dev_kick    = v(vbn) - vbn_end
meas tran kick_peak  max dev_kick from=800n to=1100n
let level_high  = kick_peak / exp(1)
let level_low   = kick_peak / exp(3)
meas tran t_high     when dev_kick=$&level_high fall=last td=800n
meas tran t_low      when dev_kick=$&level_low  fall=last td=800n

let vbn_mv           = 1000 * vbn_end
let vcas_mv          = 1000 * vcas_end
let va_mv            = 1000 * va_end
let tau_vbn_ns       = 1e9 * (t_low - t_high) / 2
let t_vbn_settle_ns  = 1e9 * (t_vbn - t_ben)
let t_vcas_settle_ns = 1e9 * (t_vcas - t_ben)
let ipd_ua           = -1e6 * ipd
let power_mw         = -1e3 * iactive * vdd_end
print vbn_mv vcas_mv va_mv tau_vbn_ns t_vbn_settle_ns t_vcas_settle_ns ipd_ua power_mw
.endc

.end
