=================================================
ci_cpu_time, attempt 2: gear at 4e-3 in the deck
=================================================

The miss
========

As in attempt 1: about 290 CPU minutes against 200, most of it in eight
whole-DAC transients.

Idea
====

Gear integration at a relative tolerance of 4e-3, the one setting of attempt 1
that saved a fifth of the iterations at tt and read within 0.10 dB and 36 ps
of the tight reference there.

What was tried
==============

The sine deck carried the setting in one commit, and a clean-clone
``.ci/run`` with an empty HOME ran it at the three corners.

Result
======

The sine read 57.07, 55.71 and 56.89 dBc at tt, ss_cold and ff_hot. At ss_cold
the copy of attempt 1 had read 56.67 dBc with the same setting, the same
period error (0.355 LSB rms) and the same hold and setup within 1 ps. The two
runs differed only in the start-up file and in which option line carried the
setting, and a copy of the CI run's folder with the sign-off's start-up file
read 55.71 dBc again to the last digit. The worst line at ss_cold therefore
depends on integration detail, and 55.71 dBc is 1.7 dB under the tight
reference (57.42 dBc). Even where it holds, the setting saves about a fifth of
the five sine runs, some 33 CPU minutes, and leaves CI near 260. The deck went
back to the defaults.
