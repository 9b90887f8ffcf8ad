.. ------------------------------------------------------------------------------
.. sequencer.rst  ---  wake-up sequencer, ports and timing
.. ------------------------------------------------------------------------------

Wake-up sequencer
=================

1 Design
--------

The sequencer ``kitrel_sequencer`` brings the DAC out of power-down in a fixed order. It is
clocked by SCLK, the DAC's gated clock, which is stopped while PD is high. PD resets every
flip-flop asynchronously, so BEN and REN fall and MUTE rises as soon as PD is asserted, with no
clock edge.

When PD is released, a two-flop reset synchroniser is clocked first. Only its first flop has a
changing input at that moment, so a runt first pulse from the PD gate can upset that flop alone,
and the second flop absorbs it. BEN rises on the edge after the synchroniser, which restores the
bias. A counter then counts SETTLE cycles before REN starts the resampling clock, and UNMUTE
further cycles before MUTE is released. Every output is registered and changes only on a rising
edge of SCLK, apart from the assertion of PD.

SETTLE (default 28) and UNMUTE (default 4) must be at least 1, and elaboration stops otherwise.
SETTLE is set by the VBN line. Over the corners and crossed corners the line came within 0.6 mV
(1 LSB of a full-scale current) at most 147.5 ns after release, at fs, 1.71 V and -40 C after
a power-down entered in the middle of a wake. MUTE falls on edge 35, 165 to 175 ns after
release, which leaves at least 17.5 ns of margin over the line, so the first unmuted period
never carries more current than the host code asks for.
``make rtl`` reads the sequencer in Yosys and fails if any latch is inferred.

2 Ports
-------

The ports of the sequencer and their bits in the d_cosim wrapper ``kitrel_sequencer_cosim`` are
listed below.

====== ========= =========== ================ ===============================================
Port   Direction Wrapper bit d_cosim position Description
====== ========= =========== ================ ===============================================
clk    input     din[0]      input 1          SCLK, 200 MHz, stopped in power-down
pd     input     din[1]      input 0          Power-down, active high, asynchronous
ben    output    dout[0]     output 2         Bias enable, low in power-down
ren    output    dout[1]     output 1         Resampling clock enable, low in power-down
mute   output    dout[2]     output 0         Mute, high in power-down
====== ========= =========== ================ ===============================================

d_cosim places the most significant bit of a vector first, so the instance lists its
nodes as ``[pd sclk]`` and ``[mute ren ben]``.

3 Timing
--------

The table below gives each step as the rising edge of SCLK on which it occurs, counted from PD
release. Edge 1 is the first rising edge after release, and it is a runt pulse when PD is released
while the host clock is high. The time range at 200 MHz covers every phase of the release against
the host clock. The bench column is from ``benches/blocks/seq_cosim.sp`` at its first release,
which falls late in a high phase and gives a 0.3 ns runt pulse.

=============================== ========================= =============== ==========
Event                           SCLK edge                 At 200 MHz (ns) Bench (ns)
=============================== ========================= =============== ==========
BEN rises                       3                         5 to 15         7.9
REN rises                       31 (3 + SETTLE)           145 to 155      147.9
MUTE falls                      35 (3 + SETTLE + UNMUTE)  165 to 175      167.9
Outputs in power-down state     none, from PD assertion   0               0.075
=============================== ========================= =============== ==========

The bench times include its bridge delays (10 ps in, 10 ps in d_cosim, 100 ps output edges).
It also asserts PD during the settle count, where BEN falls within 0.075 ns and REN and MUTE stay
in their power-down states, and it checks that the next release counts the full settle time again
(REN 152.1 ns after a release in a low phase).

4 Co-simulation
---------------

``make rtl`` builds the wrapper and the sequencer with Verilator into
``build/rtl/kitrel_sequencer_cosim.so`` through ngspice's ``vlnggen`` script, and d_cosim
loads that library. The benches name it from the project root (``$ROOT`` in a sign-off deck).
The bench is run from the project root with ``ngspice -b benches/blocks/seq_cosim.sp``.

Icarus through d_cosim was tried first and dropped. Its shim prints an error line whenever
ngspice rejects a time step that lies after a logic event, and a sign-off run takes any error
line as a failed simulation. The Verilator shim steps to the same times without that message,
and the block bench gives the same figures with either.

The adc_bridge that feeds SCLK must have one threshold (``in_low`` equal to ``in_high``). A
window between the two passes X to the model, which a simulator can take as two rising edges,
and that doubles every count.

Note that the d_cosim outputs are 0 until PD has reached the model through the bridges. MUTE is
therefore low at the operating point of a deck that starts in power-down, and in the bench it
rises 61 ps into the transient. BEN is low from the operating point on, and a low BEN clears the
data flip-flops while their clocks are stopped. MUTE only selects the mute code at the
drivers, so the flip-flops keep capturing host words through the settle count and the first
unmuted period plays the host code.
