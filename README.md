<!-- ------------------------------------------------------------------------------
     README.md  ---  Kitrel transmit DAC, overview and results
     ------------------------------------------------------------------------------ -->

# Kitrel

Kitrel is an 8-bit, 200 MS/s current-steering transmit DAC in SKY130 (sky130A)
for the line driver of a copper Ethernet PHY. Two identical sub-DACs of 2.56 mA
full scale (10 uA LSB) resample every unit cell with its own clocked pair.
Sub-DAC B takes each word half a cycle after A, and the two return-to-zero
streams fill each other into one NRZ output. Between bursts the macro sleeps,
and a SystemVerilog sequencer brings it back from power-down.

## 1 Block diagram

The analog macro `kitrel_dac` holds every block below except the sequencer,
which runs in d_cosim beside it.

```
 CLK ─► PD gate ─► kitrel_clock ─► SCLK ───────────────────────► kitrel_sequencer ─► BEN REN MUTE
 PD ──┘            (NOR)        ├─► REN gate ─► splitter ─► RCK/RCKB ─► 5-level tree ─┐
                                └─► BEN gate ─► copy of the tree path ─► CKLA CKLB      │
 T[14:0] B[3:0] ─► 19 kitrel_latch (A, CLK fall) ─► 19 kitrel_latch (B, CLK rise)       ▼
                          └── DP/DN ──────────────────────────► 38 switching cells ─► OUTP/OUTN
 IREF 20 uA ─► kitrel_bias ─► VBN (15x line drive) ─► 2 × 255 kitrel_unit             │
                          └─► VCAS (0 V in power-down) ─► cascodes           kitrel_load, 2 × 125 Ω
```

| Block | Source | Contents |
|---|---|---|
| kitrel_unit | xschem | One nfet_01v8 unit source, 2 x 3.2 um |
| kitrel_switch16/8/4/2/1 | xschem | Cascode, resampling pair, data pair and trickle sink of one weight |
| kitrel_tree | xschem | One stage of the complementary resampling tree |
| kitrel_latch | xschem | Flip-flop, mute multiplexer and low-crossing driver |
| kitrel_clock | xschem | PD gate, REN and BEN gating, splitter, latch clocks through a copy of the tree path |
| kitrel_bias | xschem | Wide-swing bias, separate reference node, 15x active line drive |
| kitrel_load | xschem | Two 125 ohm res_high_po loads |
| kitrel_core | SPICE | Both unit arrays, 38 switching cells, 62-stage tree |
| kitrel_dac | SPICE | Core, 38 latches, clock, bias and loads |
| kitrel_sequencer | SystemVerilog | Reset synchroniser, BEN, settle count, REN, unmute |
| kitrel_model | SystemVerilog, real | Behavioural model of both sub-DACs, run in Verilator |

The datasheet is `doc/datasheet.rst`.

## 2 Results

The tables below give each row with its limit and the worst figure over the
corners or seeds that the row holds. The benches of the whole DAC simulate
transistors in ngspice, with the drawn core's extracted netlist (capacitance
only) in place of its schematic. The window and bias benches hold no part of
the core and simulate schematics. The model's figures come from its own bench
(section 5), whose block runs simulate the extracted core. The figures come
from a clean-clone `.ci/run` of commit 671b0d6 with an empty HOME, four
sign-off runs at a time (`build/signoff/*/spec/values.csv` and each bench's
`post.log`). Both configurations ended SIGNOFF PASS, and all four planted
faults were caught (three in the DAC's configuration, one in the core's).
The datasheet (`doc/datasheet.rst`) gives the same run's figures with their
least and greatest over the corners.

SFDR is read from the spectrum of the continuous differential output over
exactly 128 periods, DC to Nyquist, so no placement of measuring windows
enters it. The period-average figure of earlier results reads 56.65, 58.67
and 57.17 dBc on the same records.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| sfdr_tt, SFDR at typical | at least 45 dBc | 56.88 dBc | tt | extracted core |
| sfdr, SFDR at every corner | at least 45 dBc | 56.88 dBc (57.73 at ss_cold, 57.10 at ff_hot) | tt | extracted core |
| power, active power | at most 22 mW | 12.52 mW | tt | extracted core |
| wake_tt, wake-up at typical | at most 500 ns | 177.5 ns | tt | extracted core |
| wake, wake-up at every corner | at most 500 ns | 177.5 ns | ss_cold | extracted core |
| wake_200 (stretch) | at most 200 ns | 177.5 ns, met | ss_cold | extracted core |
| ipd, power-down current | at most 20 uA | 12.5 uA (tt and ss_cold read the 0.1 uA bound) | ff_hot | extracted core |
| inl, 8 seeds | at most 1 LSB | 0.176 LSB | tt | extracted core |
| dnl, 8 seeds | at most 0.5 LSB | 0.125 LSB | tt | extracted core |
| sfdr_model, model to Nyquist | at least 48 dBc | 62.93 dBc (2003 cycles) | ss_cold | model |
| sfdr_model_56 (stretch) | at least 56 dBc | 62.93 dBc, met | ss_cold | model |
| model_agree, 15 cycles in 128 samples | at most 3 dB | 0.25 dB (0.14 at ss_cold) | tt | model and extracted core |
| seq_bench, failed checks of the sequencer bench | at most 0 | 0 | tt | logic around the model |
| seq_reset, unknown outputs after reset (Icarus) | at most 0 | 0 | | logic |
| flow_setup, worst setup slack, slow and fast libraries | at least 0 ns | 0.368 ns | slow | routed layout |
| flow_hold, worst hold slack, slow and fast libraries | at least 0 ns | 0.207 ns | fast | routed layout |
| flow_violations, routing DRC and antenna | at most 0 | 0 | | routed layout |

The project's own rows come from the review findings. Each holds at every
corner unless a corner is named.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| model_error_spur, largest error line, model against transistors | at most 3 dB | 1.51 dB (0.10 at tt) | ss_cold | model and extracted core |
| bias_tau, VBN recovery time constant | at most 20 ns | 16.4 ns | ff_hot | schematic |
| bias_vbn_settle, VBN within 0.3 mV | at most 150 ns | 109.2 ns | ss_cold | schematic |
| bias_vcas_settle, VCAS within 1 % | at most 75 ns | 46.4 ns | ss_cold | schematic |
| resampling_runs, leaf CK edges a period after a real wake | exactly 1 | 1 | every corner | extracted core |
| wake_excursion, outside the mute and host codes | at most 1 LSB | 0.69 LSB | ss_cold | extracted core |
| wake_vbn_settle, VBN within 0.6 mV after any release | at most 160 ns | 122.5 ns | ff_hot | extracted core |
| nrz, half-period error at the best window delay | at most 10 LSB | 3.27 LSB | ss_cold | extracted core |
| hold, cell 11 of both sub-DACs | at least 0.3 ns | 0.410 ns | ff_hot | extracted core |
| setup, cell 11 of both sub-DACs | at least 0.3 ns | 0.894 ns | ss_cold | extracted core |
| window_setup, setup margin at the pins against 1 ns | at least 0.3 ns | 1.85 ns | ff_hot | schematic |
| window_hold, hold margin at the pins against 2 ns | at least 0.3 ns | 0.49 ns | ss_cold | schematic |
| switch_hold, cells 0 and 18 of both sub-DACs | at least 0.3 ns | 0.413 ns | ff_hot | extracted core |
| switch_setup, cells 0 and 18 of both sub-DACs | at least 0.3 ns | 0.749 ns | ss_cold | extracted core |
| switch_skew, spread of the 19 real leaves | at most 5 ps | 2.87 ps (2.71 at tt, 2.15 at ss_cold) | ff_hot | extracted core |
| core_skew, leaf spread of the core alone (`signoff/kitrel_core.toml`) | at most 5 ps | 4.55 ps (2.85 at tt, 2.63 at ss_cold, 3.20 at ff_hot, 3.68 at sf_low_cold, 3.97 at sf_high_hot, 2.68 at fs_low_hot) | sf_low_hot | extracted core |

The `wake` figure is set by the settle count (MUTE falls 170 to 175 ns after
release). The VBN line itself is within 0.6 mV at most 122.5 ns after a
release at these corners and 147.5 ns at the crossed corners, so the circuit
allows a wake of about 150 ns. PD is asynchronous, and any PD pulse, however
short, restarts the whole wake: a 3 ns pulse while awake takes the line off
for about 175 ns. A one-word lag of sub-DAC B, or swapped halves, applied to a
tt record of the schematic reads 97.9 LSB on the `nrz` figure, about ten
times its limit.

The light cells' charge lands late and short. Their resampling pairs are as
wide as a 16-unit cell's so that every leaf carries the same load, and after
each pass edge the cell's own 10 or 20 uA must first recharge its nodes c and
s. The model bench fits a dead time and a settling time constant to steps of
single cells, and prints each binary cell's delay against a unary cell. The
table gives them for sub-DAC A (B reads within 0.1 ns). The tt and ss_cold
figures come from the CI run, and ff_hot from `python3 -m kitrel.fit` on the
same block runs at ff_hot outside CI (extracted core).

| Cell (weight) | Dead time, tt | Charge delay against a unary cell, tt | ss_cold | ff_hot | Charge a period against its DC current, tt |
|---|---|---|---|---|---|
| 0 (1) | 0.71 ns | 1.08 ns | 1.04 ns | 1.12 ns | 0.72 |
| 1 (2) | 0.29 ns | 0.45 ns | 0.39 ns | 0.48 ns | 0.87 |
| 2 (4) | 0.09 ns | 0.14 ns | 0.15 ns | 0.16 ns | 0.95 |
| 3 (8) | 0.07 ns | 0.05 ns | 0.08 ns | 0.05 ns | 0.97 |
| 11 (16) | 0.05 ns | | | | 0.97 |

Further figures printed by the benches are listed below. They hold no row.

| Figure | Value | Meaning |
|---|---|---|
| sine.sfdr_period_dbc | 56.65, 58.67 and 57.17 dBc | SFDR of the period averages, which depends on where the windows sit |
| sine.error_spur_db, sine.error_rms_lsb | -16.9 dB and 0.25 LSB at tt, -15.0 dB and 0.34 LSB at ss_cold | Largest line and rms of the period values' error after an offset, gain and two-tap fit |
| model.sfdr_13_dbc ... model.sfdr_2003_dbc | 68.0, 68.2, 67.6, 67.7, 67.7, 67.1, 66.4, 66.3, 66.7, 66.1, 64.9 and 62.9 dBc | Model SFDR of each tone in 4096 samples at ss_cold |
| sine.nrz_error_at_edge_lsb | 11.8 LSB at ss_cold | Half-period error with the windows at the CK edges |
| sine.half_gain_ratio | 0.994 to 1.007 | Gain of B's half over A's half |
| sine.cascode_vds_min_mv | 305 mV at ss_cold, 384 mV at tt | Cascode drain-source voltage through the crossings (D7) |
| sine.lsb_mv, sine.fullscale_mv | 2.44 mV and 623 mV at tt | Differential LSB and full scale (D8) |
| CI time | 92 min and 289 CPU min | Whole clean-clone `.ci/run` of commit 671b0d6 on 8 cores, four sign-off runs at a time, nothing else running |

CI's CPU time is over the aim of 200 minutes, and it is recorded as out of
reach (`signoff/pending`, `doc/attempts/ci_cpu_time-1.rst` to `-3`). CI
makes eight whole-DAC transients: the sine bench at three corners, the model
bench's own sine run at tt and ss_cold, and the wake bench at three corners.
On the machine that runs CI here a Newton iteration of the whole DAC costs
25 ms, alone or with three other runs beside it, so a sine run of about
81 000 iterations costs 33 CPU minutes, a wake run 22, and the eight together
about 231 before any block run, INL sample, layout check or test. Ten
simulator settings of the sine deck were compared with a run at a five times
tighter tolerance at tt and ss_cold (`doc/sine_settings.rst`). No cheaper
setting stays within 0.2 dB of the defaults at both corners, and the deck
keeps them. It plays four lead-in words in place of ten, which moved its
figures at tt by at most 0.01 dB and 1 ps. `.ci/run` starts at most four
sign-off runs at a time, because each whole-DAC run holds about 2.4 GB.

The model meets its rows with a wide margin. At 63 cycles in 128 samples at
ss_cold (`doc/model_nyquist.rst`) the transistors read 52.15 dBc and the
model 54.26 dBc against 54.85 dBc for an ideal held output, and both largest
error lines agree within 0.1 dB. The transistors show further low-frequency
lines (bins 1 and 2 at -57 dBc) that the model does not carry. With the
mismatch survey's eight seeds at tt the model's SFDR to Nyquist reads
59.52 dBc at worst and 60.97 dBc on average (`doc/model_seeds.rst`), and with
the leaf timing of the core extracted with resistance 62.99 against 63.30 dBc
(`doc/model_rc.rst`).

## 3 Interface

The pins of `kitrel_dac` are listed below. Logic levels are those of VDD.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V core supply and ground |
| CLK | input | 200 MHz sample clock |
| PD | input | Power-down, active high, asynchronous. High at power-up. |
| T[14:0] | input | Thermometer-coded MSBs, T[j] high for j < code / 16 |
| B[3:0] | input | Binary LSBs, code modulo 16 |
| IREF | input | 20 uA reference current into the pin |
| BEN, REN, MUTE | input | From the sequencer: bias enable, resampling clock enable, mute |
| SCLK | output | Gated clock for the sequencer |
| OUTP, OUTN | output | Differential current output into the on-chip 125 ohm loads |

The host launches each word on the rising edge of CLK. Sub-DAC A captures it
through its latch clock, which follows the falling edge through a copy of the
resampling tree's path, and sub-DAC B takes it from A on the next rising edge.
The word at the pins must meet the window below at every corner. A host flop
that launches on the rising edge meets the hold by construction, and meets the
setup with a clock-to-output of 1.5 ns or less. The sine bench holds each word
valid only inside this window and drives its complement outside it, so a
capture outside the window shows in the output.

| Parameter | Value | Reference edge |
|---|---|---|
| Setup of T and B | 1.0 ns | falling edge of CLK |
| Hold of T and B | 2.0 ns | falling edge of CLK |
| NRZ period of a word at the output | from 0.5 to 1.5 periods after | falling edge of CLK |

The window bench (`benches/blocks/window.sp`) finds the setup and hold that the
capture path needs at each corner (schematic, clean-clone CI). It needs a hold
of 1.02 ns at ff_hot to 1.51 ns at ss_cold after the CLK fall, and the data
may arrive up to 0.85 ns (ff_hot), 1.00 ns (tt) and 1.18 ns (ss_cold) after
the fall. Its margins against this window are rows of the sign-off and are
listed in section 2. The setup at ff_hot moved from 0.01 ns before the fall to
0.85 ns after it when each flip-flop gained its data delay, which separates Q
from the pass gate to the switching cell. A `signoff sim` at ff_hot of the
earlier bench, which holds all 38 flip-flops in place of the clock loads of
36, reads the same setup margin within 1 ps (1.854 against 1.853 ns). At the crossed corners the least hold margin
is 0.46 ns (ss_low_hot) and the least setup margin 1.78 ns (ff_high_cold,
`doc/crossed.rst`).

## 4 Layout

The core (`kitrel_core`) is drawn by Magic scripts in `layout/`, run by
`make core`: the unit array with its dummy ring and routing channel, the row of
38 switching cells and 13 edge-leaf loads, and the 62-stage clock tree, 326 x
209 um in all. Magic and KLayout find no DRC error and netgen matches it to the
core's netlist. `signoff/kitrel_core.toml` repeats DRC,
LVS and extraction and holds the row `core_skew` on the extracted core alone.
The planted layout fault (a dummy tile whose drain tie is left out) is caught
by its LVS. `doc/layout.rst` gives the floorplan, the checks and what the
extraction showed.

![kitrel_core layout](doc/kitrel_core.png)

Every bench of the whole DAC simulates the extracted core. The drawn tree is
slower than the schematic had estimated (its leaves fall 1.19 ns after CLK at
tt against 0.69 ns), so each flip-flop delays its data by about 0.3 ns after
the capture, and the pin window stays where it was. With resistance the leaf
skew is 5.70 ps at tt against 5 ps, with the tree's supply grid, and stands in
`signoff/pending`. `make model-rc` runs the model with the leaf timing of that
extraction (`doc/model_rc.rst`). Each unit's own source contact drops 0.95 mV,
the same in every unit, which lowers the full scale by about 0.65 % and leaves
the linearity untouched. The spread of the source drop between units is
0.034 mV, within the mesh budget of 0.1 mV (`doc/layout.rst`).

## 5 Model

`kitrel_model` (`rtl/kitrel_model.sv`) is a real-number model of both sub-DACs
in SystemVerilog, run in Verilator (`make model`). It stands in for the
transistors where a record is too long for them: tones from DC to Nyquist in
4096 samples and the model's mismatch survey. Each of the 38 cells steers its
current to the side that its data bit selects while its pass window is open,
and the two outputs are the 125 ohm loads with their capacitance.

| Term | Parameter | Block run that gives it |
|---|---|---|
| Cell current against its output's voltage | i0, g, v0 | DC sweep with the resampling clock held for one sub-DAC, each cell alone, at two load supplies 0.1 V apart |
| Trickle | trickle | The same sweep, read in the dumping sub-DAC |
| Loads and output node | r_load, c_out | DC sweep, and the output admittance at 200 and 500 MHz |
| Pass windows | t_b, delta, tau | Crossings of CK and CKB at the 19 real leaves in a transient with the resampling clock running |
| Dead time, settling and edge charge after each pass edge | td, tc, q | Steps of single cells (0 to 3 and 11 of each sub-DAC) in the same transient, fitted with scipy.optimize |

The block runs simulate the drawn core's extracted netlist with the bias
generator and the loads, through the sign-off's header and netlist at the
bench's corner (`benches/model/`, `kitrel/blocks.py`, `kitrel/fit.py`). The
model bench (`kitrel/modelbench.py`) then plays twelve coherent tones of 13,
29, 61, 127, 251, 397, 601, 797, 1009, 1291, 1597 and 2003 cycles in 4096
samples, runs the sine deck on the whole DAC at the same corner, and plays the
same codes through the model. Both outputs are read by the same code. Nothing
is typed in or kept from one run to the next.

| Figure | Definition |
|---|---|
| model.sfdr_nyquist_dbc | Worst SFDR of the twelve tones, continuous output, DC to Nyquist |
| model.agree_db | Difference of the model's and the transistors' SFDR, 15 cycles in 128 samples |
| model.error_spur_db | Difference of the largest line of each record's error after an offset, gain and two-tap fit to the codes |

The sequencer's bench (`signoff` bench `seq`) runs the sequencer around the
model in Verilator (`benches/seq/kitrel_seq_bench.sv`, `make seq`). It makes
the model's parameters at tt as the model bench does, and runs the bias
bench's deck up to its BEN step: the unit array's current after BEN rises
scales every cell of the model, and the same run gives the time at which VBN
is within 0.6 mV. With SCLK = CLK OR PD it covers a long power-down, releases
at eight phases (among them 10, 40 and 100 ps before a CLK rise), PD asserted
again on every SCLK edge of the wake, 1 ns PD pulses awake and waking, a long
idle and 200 seeded random PD sequences. It checks BEN, REN and MUTE against
the count of SCLK edges after every edge, each period's output against the
mute and host codes, the output within 1 LSB of the host code from 500 ns
after release, and unmute at least 17.5 ns after VBN is within 0.6 mV. The
reset test (`benches/seq/kitrel_seq_reset.sv`) runs the sequencer alone in
Icarus from unknown state. `doc/sequencer.rst` describes both.

The sequencer is taken through the stock OpenROAD flow on sky130hd
(`flow/config.mk`, `flow/constraint.sdc`, read by the slang front end of
Yosys) and routed on a 50 um square die. The flow repairs timing at a slow
library (ss, -40 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V) with a hold
margin of 0.1 ns. `python3 -m kitrel.flow` (bench `flow`) runs it in about
two minutes, then times the routed design at each library in its own
session with its extracted parasitics and a 5 % derate, counts routing DRC
and antenna violations, and reads the leakage with the ff 100 C 1.95 V
library. SCLK lags CLK by a budgeted 0.5 ns, and each output delay covers
that lag.

| Port | Constraint | Budget after the SCLK rise |
|---|---|---|
| clk | SCLK, 5 ns (200 MHz) | |
| ren | Latch closes at the CLK fall | 2.0 ns |
| ben, mute | Taken on the next CLK rise | 4.5 ns |
| pd | Asynchronous reset, release synchronised, path cut | |

The flow reads a leakage of 740 nW (0.38 uA at 1.95 V) at ff_100C_1v95. The
sequencer is clocked by the gated SCLK and sits beside the macro, so this
adds to the power-down current of row `ipd`: 12.54 uA at ff_hot becomes
12.92 uA against the limit of 20 uA.

## 6 Use

The tools come with the machine: ngspice, xschem, Verilator, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Magic, netgen,
KLayout and the sky130A PDK. Python needs numpy, scipy (the model's
parameter fit) and pytest. The sign-off tool `signoff` is also required. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

The main job, the sine bench at the typical corner, printing its SFDR (about
half an hour of one core for 134 samples of the whole DAC at transistor level):

    make sine

The tests (measurement tests, then `signoff run` on every configuration in
`signoff/`):

    make check

`.ci/run` installs the Python packages and runs the same command.

The layout targets run by CI are `make array` and `make core` (which `make
check` builds first). Outside CI, `make array-rx CELL=kitrel_core` and `make
core-rc` extract with resistance, `make clocktree-rx` runs the tree alone with
resistance, and `make layout-png CELL=kitrel_core` redraws the picture.

The crossed corners run outside CI too. Each block's shortest bench (bias,
pin window, switching and wake) runs at twelve crossings of process, supply,
temperature and passives (`crossed/kitrel_corners.toml`), and the figures go
to `doc/crossed.rst`. The core's row `core_skew` also holds in CI at the four
crossed corners where the leaf skew was once missed:

    make crossed

The mismatch survey runs outside CI too. It simulates 32 INL seeds and 8 sine
seeds at tt, none of them a seed of the sign-off rows, and `doc/mismatch.rst`
gives each seed's figures as the sign-off wrote them in `spec/values.csv`,
with its `spec/table.md` quoted. On this design the worst of 32 seeds reads an
INL of 0.264 LSB and a DNL of 0.136 LSB, and the worst of 8 sine seeds
56.27 dBc (mean 57.08 dBc), all on the extracted core:

    make mismatch

Both documents were written from fresh runs of this design by the commands
of these two targets.

Three model records run outside CI, each writing its own document: 63 cycles
in 128 samples at ss_cold for the model and the whole DAC
(`doc/model_nyquist.rst`), the model's SFDR to Nyquist with the mismatch
survey's seeds (`doc/model_seeds.rst`), and the model with the leaf timing of
the core extracted with resistance (`doc/model_rc.rst`):

    make model-nyquist model-seeds model-rc

The datasheet's table and curves are remade from a finished sign-off run
(`build/signoff/kitrel` after `make check`), with matplotlib:

    make datasheet

## 7 Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells |
| `spice/` | kitrel_core and kitrel_dac, and the references of the drawn parts |
| `rtl/` | Sequencer and its d_cosim wrapper, the behavioural model and its runner |
| `benches/` | sine, wake and inl decks; `blocks/` holds block benches, `model/` the model's block runs and `seq/` the sequencer's testbenches |
| `flow/` | OpenROAD flow settings and constraints of the sequencer |
| `kitrel/` | Measurement code, stimulus generator, the model's block runs, fit and bench |
| `tests/` | Measurement tests, `cases/` and planted faults in `faults/` |
| `signoff/` | Configuration, locked limits and the pending list |
| `doc/` | Datasheet and its curves, design review, design failures, the sequencer, the mismatch survey, crossed corners, layout and its picture, model records, simulator settings of the sine deck |
| `layout/` | Magic scripts of the array, switching row, clock tree and core, with their netgen setups |
| `crossed/` | Configuration of the crossed corners |
| `rc/` | Configuration of the core extracted with resistance |
| `seeds/` | Sampled rows for the mismatch surveys of the sine and the model |
