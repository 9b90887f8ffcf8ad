.. ------------------------------------------------------------------------------
.. datasheet.rst  ---  Kitrel transmit DAC datasheet
.. ------------------------------------------------------------------------------

==========================================
Kitrel 8-bit 200 MS/s transmit DAC
==========================================

1 Description
=============

Kitrel is an 8-bit, 200 MS/s current-steering DAC in SKY130 (sky130A) for the line driver of a
copper Ethernet PHY. Two identical sub-DACs of 2.56 mA full scale (10 uA LSB) resample every
unit cell with its own clocked pair. Sub-DAC B takes each word half a cycle after A, and the two
return-to-zero streams fill each other into one NRZ output across two on-chip 125 ohm loads.
Between bursts the macro is powered down, and a SystemVerilog sequencer brings it back in
under 200 ns.

The analog macro ``kitrel_dac`` holds every block below except the sequencer.

::

    CLK ─► PD gate ─► kitrel_clock ─► SCLK ───────────────────────► kitrel_sequencer ─► BEN REN MUTE
    PD ──┘            (NOR)        ├─► REN gate ─► splitter ─► RCK/RCKB ─► 5-level tree ─┐
                                   └─► BEN gate ─► copy of the tree path ─► CKLA CKLB      │
    T[14:0] B[3:0] ─► 19 kitrel_latch (A, CLK fall) ─► 19 kitrel_latch (B, CLK rise)       ▼
                             └── DP/DN ──────────────────────────► 38 switching cells ─► OUTP/OUTN
    IREF 20 uA ─► kitrel_bias ─► VBN (15x line drive) ─► 2 × 255 kitrel_unit             │
                             └─► VCAS (0 V in power-down) ─► cascodes           kitrel_load, 2 × 125 Ω

Each sub-DAC has four binary cells (1, 2, 4 and 8 units) and fifteen unary cells of 16 units.
A cell steers its current to OUTP or OUTN while its pass device is open and to the supply
while it is closed, so each output node sees every cell for exactly half a period from each
sub-DAC.

2 Pins
======

The pins of ``kitrel_dac`` and of the sequencer are listed below. Logic levels are those of VDD.

=============== ========= ====================================================================
Pin             Direction Function
=============== ========= ====================================================================
VDD, VSS        supply    1.71 to 1.89 V core supply and ground
CLK             input     200 MHz sample clock
PD              input     Power-down, active high, asynchronous. High at power-up.
T[14:0]         input     Thermometer-coded MSBs, T[j] high for j < code / 16
B[3:0]          input     Binary LSBs, code modulo 16
IREF            input     20 uA reference current into the pin
BEN, REN, MUTE  input     From the sequencer: bias enable, resampling clock enable, mute
SCLK            output    Gated clock for the sequencer, CLK OR PD
OUTP, OUTN      output    Differential current output into the on-chip 125 ohm loads
=============== ========= ====================================================================

3 Operating conditions
======================

Every figure in this datasheet holds at the three corners of the table below, which are the
sign-off's corners.

======== ======= ======= =========== ================
Corner   Process VDD (V) Temperature Resistors and
                         (C)         capacitors
======== ======= ======= =========== ================
ss_cold  ss      1.71    -40         high
tt       tt      1.80    27          typical
ff_hot   ff      1.89    85          low
======== ======= ======= =========== ================

The reference current is 20 uA into IREF. The clock runs at 200 MHz, and the host drives T and
B from flip-flops on the rising edge of CLK.

4 Electrical characteristics
============================

Every figure and curve comes from one run, CI, a clean-clone ``.ci/run`` of commit 671b0d6
with an empty HOME, which ended SIGNOFF PASS. The whole-DAC benches (sine, wake and inl), the
switching bench and the model's block runs simulate the drawn core's extracted netlist,
capacitance only, with the other blocks' schematics. The bias and window benches simulate
schematics. The netlist column of signoff sim's table reads schematic for all of them, and
configured for the flow's rows.

.. include:: datasheet_figures.rst

5 Host timing window
====================

Sub-DAC A captures each word through its latch clock, which follows the falling edge of CLK
through a copy of the resampling tree's path, and sub-DAC B takes it from A on the next rising
edge. The word at the pins must meet the window below at every corner.

==================================== ================================ ===================
Parameter                            Value                            Reference edge
==================================== ================================ ===================
Setup of T and B                     1.0 ns                           falling edge of CLK
Hold of T and B                      2.0 ns                           falling edge of CLK
NRZ period of a word at the output   from 0.5 to 1.5 periods after    falling edge of CLK
==================================== ================================ ===================

A host flop that launches on the rising edge meets the hold by construction, and meets the
setup with a clock-to-output of 1.5 ns or less. The margins against this window are rows
window_setup and window_hold in section 4.

6 Power-down and wake-up
========================

PD is asynchronous. PD must be high while VDD comes up and until CLK runs, because it is the
sequencer's only reset. Started with PD low, the sequencer can stay unmuted with REN low, and the
resampling clock then never starts. PD stops SCLK high, sets BEN and REN low and MUTE high at
once, turns the bias off (VCAS to 0 V) and clears the data flip-flops. When PD is released the
sequencer counts SCLK edges: two for its reset synchroniser, BEN on edge 3, REN on edge 31 and
unmute on edge 35, 170 to 175 ns after release. While muted the drivers play the mid-scale code
128, and the flip-flops keep capturing, so the first unmuted period plays the host word.

.. image:: datasheet_wake.png
   :width: 100 %

The figure shows the wake bench at tt (extracted core, the CI run of section 4) with code
255: a release at 150 ns, PD asserted again at 420 ns while awake, released, asserted during
the wake and released once more. When PD is asserted while awake the output falls to zero
within about 1.5 ns and swings to -68 mV on the way, for about half a nanosecond. No row holds
this power-down transient. The wake-up time,
its excursion outside the range between the mute code and the host code, and the power-down
current with the host clock running are rows wake, wake_excursion and ipd in section 4. Any
PD pulse, however short, restarts the whole wake, so a pulse of a few nanoseconds while awake
takes the line off for about 175 ns.

The sequencer's flip-flops leak while the macro is powered down. The flow bench of the CI run
printed 740 nW (0.38 uA at 1.95 V) from the ff_100C_1v95 library, which adds to the power-down
current of row ipd: 12.54 uA at ff_hot becomes 12.92 uA against the limit of 20 uA.

7 Static linearity
==================

INL and DNL are taken from a DC sweep of each sub-DAC at tt with eight fixed mismatch seeds,
against the endpoint line. The worst figures are rows inl and dnl in section 4. The figure shows
all sixteen curves of the CI run.

.. image:: datasheet_linearity.png
   :width: 100 %

A longer survey outside CI (``make mismatch``, ``doc/mismatch.rst``) gives the worst INL and DNL
of 32 other seeds as 0.264 and 0.136 LSB on the extracted core.

8 Dynamic performance
=====================

SFDR is read from the spectrum of the continuous differential output over exactly 128 periods,
DC to Nyquist, with 15 cycles of a full-scale sine in 128 samples. The figure shows the
spectrum of the CI run at tt on the extracted core. Rows sfdr_tt and sfdr in section 4 give the
figures at every corner.

.. image:: datasheet_spectrum_tt.png
   :width: 100 %

9 Layout
========

The core (``kitrel_core``) is drawn by Magic scripts: the unit array with its dummy ring and
routing channel on top, the row of 38 switching cells and 13 edge-leaf loads, and the 62-stage
clock tree at the bottom, 326 x 209 um (0.068 mm²) in all. Magic and KLayout find no DRC error
and netgen matches it to the core's netlist. ``doc/layout.rst`` gives the floorplan and the
checks. The bias, clock, latches and loads are not drawn yet.

.. image:: kitrel_core.png
   :width: 100 %

10 Behavioural model
====================

``kitrel_model`` is a real-number model of both sub-DACs in SystemVerilog, run in Verilator. Each
of the 38 cells steers its current to the side that its data bit selects while its pass window
is open, and the outputs are the 125 ohm loads with their capacitance. Every parameter is
fitted at the bench's corner from block runs of the extracted core in the same run, as the
table below lists.

=========================================== ================= =====================================
Term                                        Parameter         Block run that gives it
=========================================== ================= =====================================
Cell current against its output's voltage   i0, g, v0         DC sweep of each cell alone, at two
                                                              load supplies 0.1 V apart
Trickle                                     trickle           The same sweep, dumping sub-DAC
Loads and output node                       r_load, c_out     DC sweep and output admittance
Pass windows                                t_b, delta, tau   Leaf crossings with the clock running
Dead time, settling and edge charge         td, tc, q         Steps of single cells, fitted with
                                                              scipy.optimize
Wake (sequencer bench only)                 bias against time The bias bench's BEN step
=========================================== ================= =====================================

The model bench plays twelve coherent tones from 13 to 2003 cycles in 4096 samples. Its worst
SFDR is row sfdr_model, and rows model_agree and model_error_spur compare it with a whole-DAC
transistor run on the same codes. The figure shows the worst tone at ss_cold, made by running
the model again with the CI run's parameter file.

.. image:: datasheet_model_ss_cold.png
   :width: 100 %

11 Sequencer logic
==================

The sequencer is tested by a self-checking testbench around the model in Verilator and by a
reset test in Icarus (``doc/sequencer.rst``), rows seq_bench and seq_reset. It is taken through
the stock OpenROAD flow on sky130hd at 200 MHz, with a slow library at 1.60 V and -40 C, a
fast one at 1.95 V and -40 C, a hold margin of 0.1 ns, a 5 % derate, PD cut as an asynchronous input, REN due half a
period after SCLK rises and BEN and MUTE a whole period after, each less a 0.5 ns budget for the
PD gate. Rows flow_setup, flow_hold and flow_violations give the routed result.

12 Pending
==========

The items below are open in ``signoff/pending`` with their reasons.

* The core extracted with resistance gives a leaf skew of 5.70 ps at tt against 5 ps. With that
  leaf timing the model's SFDR to Nyquist is 62.99 dBc against 63.30 dBc without resistance
  (``doc/model_rc.rst``).
* CI's CPU time is 289 minutes in the CI run (92 minutes of wall time on 8 cores) against the
  aim of 200, and it is recorded as out of reach after three attempts (``doc/attempts/``). The
  wall time misses the aim of 30 minutes for the same reason, because one whole-DAC transient
  alone takes about 33 minutes of one core.
