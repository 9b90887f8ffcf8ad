==========================================================
switch_skew at the crossed corners, attempt 1: dummy trim
==========================================================

The miss
========

At the crossed corners the switching bench on the extracted core reads a
spread of the 19 real leaves of 5.83 ps (sf_low_hot), 5.76 (fs_low_hot), 5.33
(sf_low_cold) and 5.11 ps (sf_high_hot), against the 5 ps of the row
``switch_skew``. The three sign-off corners are within it (at most 4.37 ps, at
ff_hot). The spread comes from leaves 6 to 9, which carry the cells of weight
1, 2, 4 and 8. Their leaves see the gates of small pass and dump devices and
of dummy devices whose source and drain sit on the cell's own node c, which
stand in for the rest of a 16-unit cell's gate load.

What was tried
==============

The core bench (``benches/blocks/core.sp``, code 128, static) was run on the
extracted core at tt, sf_low_hot, fs_low_hot and sf_low_cold with the dummy
widths as signed off (7.1, 6.65, 5.8 and 4 um for weights 1, 2, 4 and 8) and
with each changed by +0.5, +0.95, +1.0 and -0.5 um. A dummy micrometre moved
its leaf's fall by about 4 ps and its rise by about 2.6 ps at tt. A linear
fit of the two runs chose 7.35, 6.9, 5.95 and 3.75 um as the least worst
spread, and the core bench then read at most 4.23 ps over the 3 sign-off and
12 crossed corners (2.72 ps at tt, against 5.88 ps at sf_low_hot and 4.31 ps
at tt before).

Result
======

The switching bench, which runs the whole DAC with cells 0 and 18 switching
their data, read with the trimmed dummies (``make crossed``, switching part):

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Corner
     - Leaf spread (ps)
   * - sf_low_cold
     - 3.87
   * - sf_low_hot
     - 4.02
   * - sf_high_cold
     - 3.29
   * - sf_high_hot
     - 3.94
   * - fs_low_cold
     - 4.88
   * - fs_low_hot
     - 7.50
   * - fs_high_cold
     - 3.74
   * - fs_high_hot
     - 6.06
   * - ss_low_hot
     - 6.22
   * - ff_high_cold
     - 2.89
   * - ss_cold_passives_low
     - 3.23
   * - ff_hot_passives_high
     - 3.55

The sf corners came within the budget, but the CKB fall of leaf 6 arrived
7.4 ps after the median leaf at fs_low_hot (6.1 ps at ss_low_hot, 6.0 ps at
fs_high_hot), while its CK fall was within 1 ps. The static core bench had
shown this asymmetry only as 3.2 ps at fs_low_hot. The worst spread rose from
5.83 to 7.50 ps, so the trim was not kept. Interpolating between the two sets
of widths, the least worst spread over sf_low_hot and fs_low_hot is about
5.8 ps, at the widths as signed off: the width of the dummies alone cannot
meet the budget at both skewed processes.
