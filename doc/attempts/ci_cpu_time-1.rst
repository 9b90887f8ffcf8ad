===========================================================
ci_cpu_time, attempt 1: simulator settings of the sine deck
===========================================================

The miss
========

A clean-clone ``.ci/run`` takes about 290 CPU minutes against the aim of 200.
Eight whole-DAC transients carry most of it: the sine bench at three corners,
the model bench's own sine run at tt and ss_cold, and the wake bench at three
corners.

Idea
====

The transient's cost is its Newton iterations: about 81 000 for a sine run,
each of which evaluates every transistor of the macro. A looser tolerance or
another integration method could cut the iterations while the figures stay
where the default run puts them.

What was tried
==============

Ten settings of the ``.option`` line, each at tt and ss_cold on the extracted
core, in copies of the sine bench's run folders from a clean-clone CI run, read
by the sine bench's own measurement. They are recorded with their figures in
the settings study of the sine deck (``doc/sine_settings.rst``).

Result
======

No setting that is cheaper than the trapezoidal defaults stays within 0.2 dB
of them at both corners. The settings that save a fifth of the iterations or
more move the SFDR at ss_cold by 1 to 7 dB: trtol 10 reads 53.1 dBc, and a
relative tolerance of 1.5e-3 read 50.6 dBc, against 57.8 dBc. Gear at 4e-3
saves a fifth at tt (64 722 iterations against 81 433) within 0.1 dB of a run
at a five times tighter tolerance, and is tried in the circuit in attempt 2.
The deck keeps ngspice's defaults.
