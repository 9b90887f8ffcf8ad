Kitrel clock tree: leaf skew of the tree extracted with resistance
* ------------------------------------------------------------------------------
* clocktree_rx.sp  ---  extracted clock tree, leaf skew at tt
* ------------------------------------------------------------------------------
* Runs from the directory of kitrel_clocktree_rc.spice (make clocktree-rx),
* which writes $PDK_ROOT and $ROOT into its copy of this deck.

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/cells/kitrel_core.spice
.include kitrel_clocktree_rc.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------
* 200 MHz with 100 ps edges, RCKB from the complement

vdd    vdd    0  {vdd}
vck    s_ck   0  pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd} 8.6n 0)
vckb   s_ckb  0  pwl(0 {vdd} 1n {vdd} 1.1n 0 3.5n 0 3.6n {vdd} 6n {vdd} 6.1n 0 8.5n 0 8.6n {vdd})
xdck   s_ck   0 0 vdd vdd rckb  sky130_fd_sc_hd__inv_4
xdckb  s_ckb  0 0 vdd vdd rck   sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Tree
* ------------------------------------------------------------------------------
xtree rck rckb ck0 ckb0 ck1 ckb1 ck2 ckb2 ck3 ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6 ck7 ckb7 ck8
+ ckb8 ck9 ckb9 ck10 ckb10 ck11 ckb11 ck12 ckb12 ck13 ckb13 ck14 ckb14 ck15 ckb15 ck16 ckb16
+ ck17 ckb17 ck18 ckb18 ck19 ckb19 ck20 ckb20 ck21 ckb21 ck22 ckb22 ck23 ckb23 ck24 ckb24 ck25
+ ckb25 ck26 ckb26 ck27 ckb27 ck28 ckb28 ck29 ckb29 ck30 ckb30 ck31 ckb31 vdd 0
+ kitrel_clocktree_rc

* ------------------------------------------------------------------------------
* Leaf loads
* ------------------------------------------------------------------------------
* A real leaf carries the resampling gates of one kitrel_switch16 pair: cell A
* passes on CK and dumps on CKB, cell B the other way. Their drains and
* sources are held at the operating levels (s near 0.86 V, the pair's common
* source 0.05 V below), since only the gate charge matters here.

.subckt clocktree_pair CK CKB S C VDD VSS
xap S   CK  C VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xad VDD CKB C VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xbp S   CKB C VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xbd VDD CK  C VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
.ends

vs     s_pair  0  0.86
vc     c_pair  0  0.81

xd0   ck0   ckb0   0 kitrel_leafload
xd1   ck1   ckb1   0 kitrel_leafload
xd2   ck2   ckb2   0 kitrel_leafload
xd3   ck3   ckb3   0 kitrel_leafload
xd4   ck4   ckb4   0 kitrel_leafload
xd5   ck5   ckb5   0 kitrel_leafload
xp6   ck6   ckb6   s_pair c_pair vdd 0 clocktree_pair
xp7   ck7   ckb7   s_pair c_pair vdd 0 clocktree_pair
xp8   ck8   ckb8   s_pair c_pair vdd 0 clocktree_pair
xp9   ck9   ckb9   s_pair c_pair vdd 0 clocktree_pair
xp10  ck10  ckb10  s_pair c_pair vdd 0 clocktree_pair
xp11  ck11  ckb11  s_pair c_pair vdd 0 clocktree_pair
xp12  ck12  ckb12  s_pair c_pair vdd 0 clocktree_pair
xp13  ck13  ckb13  s_pair c_pair vdd 0 clocktree_pair
xp14  ck14  ckb14  s_pair c_pair vdd 0 clocktree_pair
xp15  ck15  ckb15  s_pair c_pair vdd 0 clocktree_pair
xp16  ck16  ckb16  s_pair c_pair vdd 0 clocktree_pair
xp17  ck17  ckb17  s_pair c_pair vdd 0 clocktree_pair
xp18  ck18  ckb18  s_pair c_pair vdd 0 clocktree_pair
xp19  ck19  ckb19  s_pair c_pair vdd 0 clocktree_pair
xp20  ck20  ckb20  s_pair c_pair vdd 0 clocktree_pair
xp21  ck21  ckb21  s_pair c_pair vdd 0 clocktree_pair
xp22  ck22  ckb22  s_pair c_pair vdd 0 clocktree_pair
xp23  ck23  ckb23  s_pair c_pair vdd 0 clocktree_pair
xp24  ck24  ckb24  s_pair c_pair vdd 0 clocktree_pair
xd25  ck25  ckb25  0 kitrel_leafload
xd26  ck26  ckb26  0 kitrel_leafload
xd27  ck27  ckb27  0 kitrel_leafload
xd28  ck28  ckb28  0 kitrel_leafload
xd29  ck29  ckb29  0 kitrel_leafload
xd30  ck30  ckb30  0 kitrel_leafload
xd31  ck31  ckb31  0 kitrel_leafload

* ------------------------------------------------------------------------------
* Run and measurement
* ------------------------------------------------------------------------------
* Every mid-crossing is preset to -1, because a failed meas keeps the old value.

.control
set num_threads=1
save rck rckb ck6 ckb6 ck7 ckb7 ck8 ckb8 ck9 ckb9 ck10 ckb10 ck11 ckb11 ck12 ckb12 ck13
+ ckb13 ck14 ckb14 ck15 ckb15 ck16 ckb16 ck17 ckb17 ck18 ckb18 ck19 ckb19 ck20 ckb20 ck21
+ ckb21 ck22 ckb22 ck23 ckb23 ck24 ckb24
tran 1p 10n 0 2p
let failed = 0
foreach net ck ckb
  foreach edge rise fall
    let early = 1
    let late = 0
    foreach k 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
      let t$net$k$edge = -1
      meas tran t$net$k$edge when v($net$k)=0.9 $edge=2
      let value = t$net$k$edge
      if value < 0
        let failed = failed + 1
      end
      if value < early
        let early = value
      end
      if value > late
        let late = value
      end
    end
    let spread = (late - early) * 1e12
    let first = early * 1e9
    echo skew $net $edge $&spread ps first crossing $&first ns
  end
end
if failed > 0
  echo skew failed $&failed crossings
end
.endc

.end
