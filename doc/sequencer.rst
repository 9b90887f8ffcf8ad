.. ------------------------------------------------------------------------------
.. sequencer.rst  ---  wake-up sequencer, ports and timing
.. ------------------------------------------------------------------------------

Wake-up sequencer
=================

1 Design
--------

The sequencer ``kitrel_sequencer`` brings the DAC out of power-down in a fixed order. It is
clocked by SCLK, the DAC's gated clock. The PD gate makes SCLK = CLK OR PD, so SCLK is held
high while PD is high. PD resets every
flip-flop asynchronously, so BEN and REN fall and MUTE rises as soon as PD is asserted, with no
clock edge. PD is the only reset, so it must be high at power-up.

When PD is released, a two-flop reset synchroniser is clocked first. A release shortly before a
CLK rise gives a rising edge of SCLK picoseconds after the reset is removed, which violates the
recovery time of the flip-flops. Only the first flop of the synchroniser has a changing input at
that moment, so it alone can go metastable, and the second flop absorbs it. BEN rises on the edge after the synchroniser, which restores the
bias. A counter then counts SETTLE cycles before REN starts the resampling clock, and UNMUTE
further cycles before MUTE is released. Every output is registered and changes only on a rising
edge of SCLK, apart from the assertion of PD.

SETTLE (default 28) and UNMUTE (default 4) must be at least 1, and elaboration stops otherwise.
SETTLE is set by the VBN line. Over the corners and crossed corners the line came within 0.6 mV
(1 LSB of a full-scale current) at most 147.5 ns after release, at fs, 1.71 V and -40 C after
a power-down entered in the middle of a wake. MUTE falls on edge 35, 170 to 175 ns after
release, which leaves at least 22.5 ns of margin over the line, so the first unmuted period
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
release. Edge 1 is the first rising edge of CLK after release. The time range at 200 MHz covers
every phase of the release against the host clock. The bench column is from
``benches/blocks/seq_cosim.sp`` at its first release, 50 ps before a CLK rise.

=============================== ========================= =============== ==========
Event                           SCLK edge                 At 200 MHz (ns) Bench (ns)
=============================== ========================= =============== ==========
BEN rises                       3                         10 to 15        10.2
REN rises                       31 (3 + SETTLE)           150 to 155      150.2
MUTE falls                      35 (3 + SETTLE + UNMUTE)  170 to 175      170.2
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

5 Testbenches
-------------

The self-checking testbench ``benches/seq/kitrel_seq_bench.sv`` runs the sequencer around the
behavioural model in Verilator, with SCLK = CLK OR PD and a fixed seed. The sign-off's ``seq``
bench makes every model parameter at tt in the same run: the model's block runs of the extracted
core and their fit, and the bias block's BEN step (the bias bench's own deck, stopped before its
test charge), from which the unit array's current after BEN rises scales every cell of the model
and the time at which VBN stays within 0.6 mV is read. In the model, BEN off sets the cell
currents to zero and clears the flip-flops, REN low holds the resampling clock with A passing and
B dumping, and MUTE plays code 128 at the drivers.

The stimulus is listed below. Every wake ends with at least 700 ns awake.

* A power-down of 2 us with CLK running.
* Releases at eight phases against CLK: 10, 40 and 100 ps, 0.5, 1.25, 2.5, 3.75 and 4.9 ns
  before a rise.
* PD asserted again on each rising and each falling SCLK edge from the first to the 36th after
  release.
* PD pulses of 1 ns while awake and at eight points of the wake.
* An idle stretch of 20 us.
* 200 random sequences of one to six PD pulses and releases at any phase, each with its own
  host code.

After every SCLK edge and every PD assertion the testbench compares BEN, REN and MUTE with the
count of SCLK rises since release: BEN from edge 3, REN from edge 3 + SETTLE and MUTE low from
edge 3 + SETTLE + UNMUTE, and the power-down state whenever PD is high. Each period's mean
output must stay within 1 LSB of the range between the mute code and the host code, and from
500 ns after the last release within 1 LSB of the host code's steady level. Both levels come
from a second copy of the model that is always awake. Every unmute must come at least 17.5 ns
after VBN is within 0.6 mV. The number of failed checks is the figure of row seq_bench.

The reset test ``benches/seq/kitrel_seq_reset.sv`` runs the sequencer alone in Icarus from an
unknown state. It asserts PD with the clock stopped and then running, releases it, and counts
every output bit that is X or Z after PD is asserted and at every clock edge through two wakes.
That count is the figure of row seq_reset.

Both ran in ``signoff sim signoff/kitrel.toml seq --corner tt``, which wrote the figures in the
table below to spec/values.csv. The transistor runs ran the extracted core with the other
blocks' schematics.

========== ============= ====== =====
Row        Limit         Figure Corner
========== ============= ====== =====
seq_bench  at most 0     0      tt
seq_reset  at most 0     0      tt
========== ============= ====== =====

The planted fault ``tests/faults/sequencer_ren_with_ben.patch`` raises REN on the same edge as
BEN, and the sign-off's fault check expects row seq_bench to fail with it.
