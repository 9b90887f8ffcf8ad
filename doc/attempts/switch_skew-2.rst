===============================================================
switch_skew at the crossed corners, attempt 2: a stiffer node c
===============================================================

The miss
========

As in attempt 1: the switching bench reads a leaf spread of up to 5.83 ps at
the crossed corners (sf_low_hot), against 5 ps, set by leaf 6 (the cell of
weight 1), whose CK and CKB falls come early at sf and whose CKB fall comes
late at fs.

Idea
====

In a 16-unit cell node c carries the 16 um cascode, and the clock edges that
reach it through the pass and dump gates move it little. In the cell of
weight 1 the dummies of 7.1 um sit on a node c that holds a 1 um cascode and
10 uA. The CK and CKB gates of that cell are thus coupled to each other
through a soft node, and how much depends on how the rise and the fall of the
tree's last stage overlap, which changes with the process. A device of the
missing cascode width on node c, gate on VCAS as in a 16-unit cell, should
make node c as stiff as there.

What was tried
==============

The sign-off's deck of the switching bench at fs_low_hot and sf_low_hot,
with the trimmed dummies of attempt 1, was run by hand in ngspice with two
nfet_01v8 devices of W = 15 um, L = 0.5 um added to the extracted core, drain
and source on xsa0_c and xsb0_c, gate on VCAS. The leaf times were read from
the bench's waveform file against the median leaf of each edge.

Result
======

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Leaf 6 against the median leaf
     - Without the device
     - With the device
   * - fs_low_hot, CK fall / CKB fall
     - +0.9 / +7.4 ps
     - +6.5 / +9.5 ps
   * - sf_low_hot, CK fall / CKB fall
     - -2.4 / -1.5 ps
     - +0.6 / +2.0 ps

The added device halves the gap between the CK and CKB falls at fs_low_hot
(6.5 to 3.0 ps), and it adds load, which a narrower dummy would take back.
But the range of leaf 6 over the two corners and both edges falls only from
9.8 to 8.9 ps, so no dummy width could hold its spread against the other
leaves (within about 1 ps of each other) under 5 ps at both corners. The
device was not kept.
