=====================================================================
switch_skew at the crossed corners, attempt 3: the same clocked gates
=====================================================================

The miss
========

As in attempts 1 and 2: with dummy gates on node c standing in for the rest
of a 16-unit cell's gate load, the leaves of the cells of weight 1 to 8 move
against the 16-unit leaves by amounts that change with the process. The
switching bench read up to 5.76 ps (fs_low_hot), 5.71 (sf_low_hot) and 5.10 ps
(sf_low_cold) at the crossed corners, against 5 ps.

Idea
====

Give every cell the pass and dump devices of a 16-unit cell (8 um, L = 0.15
um) and drop the dummies, so that each leaf drives the same gates with the
same terminals: the pass device's drain on node s, the dump device's drain on
VDD, both sources on node c. A wide pass device in triode costs a cell of one
unit nothing in headroom, and its clock charge reaches node s and the supply
in equal and opposite parts at the two edges of a pass window.

What was tried
==============

First, by hand: the sign-off's deck of the switching bench at eight crossed
corners, with the extracted core edited (devices of cells 0 to 3 widened to
8 um, dummies removed, their wiring left in place). The worst spread was
4.7 ps (fs_low_hot).

Then in the circuit: ``xschem/kitrel_switch1.sch`` to ``kitrel_switch8.sch``
with 8 um pass and dump devices and no dummies, the row drawn anew (DRC
clean, LVS match), and the switching bench run by ``signoff sim`` at the three
sign-off corners and by ``make crossed`` at the crossed corners.

Result
======

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Corner
     - Leaf spread (ps)
   * - tt / ss_cold / ff_hot
     - 3.92 / 3.94 / 4.29
   * - sf_low_cold / sf_low_hot
     - 5.05 / 5.79
   * - sf_high_cold / sf_high_hot
     - 4.21 / 5.11
   * - fs_low_cold / fs_low_hot
     - 3.60 / 4.99
   * - fs_high_cold / fs_high_hot
     - 3.05 / 4.38
   * - ss_low_hot / ff_high_cold
     - 4.83 / 3.22
   * - ss_cold_passives_low
     - 3.86
   * - ff_hot_passives_high
     - not run to the end (its folder was moved while it ran)

The hand run had left the dummies' gate wiring on the leaves, about 1 fF,
which made the light leaves later. Drawn without it, the leaves of the cells
of weight 1, 2 and 4 fell 2.4 to 4.8 ps before the 16-unit leaves and the
leaf of weight 8 about 1.5 ps before, at every corner. The offset changed
little with the process (the gap between the CK and CKB falls of leaf 6 at
fs_low_hot fell from 6.2 to about 3 ps), so it could be taken out by the
widths.

Trim
====

Two more runs of the same benches set the widths. With the 16-unit cells'
pass and dump devices at 7.2 um, the weight-8 cell's at 7.6 um, the lighter
cells' at 8 um and the edge leaves' loads at 8.8 um on VSS (the charge of a
7.2 um pair), the light leaves came 1.5 to 5.2 ps late (5.28 ps at
fs_low_hot). With the cells of weight 1, 2 and 4 at 7.4, 7.6 and 7.8 um the
switching bench reads:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Leaf spread (ps)
     - CK/CKB crossing spread (ps)
   * - tt / ss_cold / ff_hot
     - 2.71 / 2.15 / 2.87
     - 4.52 / 1.80 / 5.43
   * - sf_low_cold / sf_low_hot
     - 3.93 / 4.31
     - 2.38 / 4.47
   * - sf_high_cold / sf_high_hot
     - 3.16 / 3.79
     - 3.71 / 2.46
   * - fs_low_cold / fs_low_hot
     - 1.94 / 2.55
     - 3.49 / 2.54
   * - fs_high_cold / fs_high_hot
     - 1.67 / 2.27
     - 3.01 / 1.44
   * - ss_low_hot / ff_high_cold
     - 3.15 / 2.23
     - 2.93 / 1.86
   * - ss_cold_passives_low / ff_hot_passives_high
     - 2.15 / 2.94
     - 1.74 / 5.55

The row ``switch_skew`` is met at all 15 corners, against up to 5.76 ps
before, and the crossing spread, which holds no row, is at most 5.55 ps
against up to 7.55 ps before (fs_low_cold). The core bench reads at most
4.55 ps (sf_low_hot) over the same corners. This is the design kept.
