.. ------------------------------------------------------------------------------
.. design_review.rst  ---  review findings and the runs that cover them
.. ------------------------------------------------------------------------------

=====================
Kitrel design review
=====================

1. Findings
===========

Reviewers who had no part in the plan worked concrete cases through it and
reported the faults below, each with its failing case. Cases R1 to R3 come from
a second reading of the plan. The last column names the bench or test that
covers each case. Where that bench has not run at every corner yet, the row in
``signoff/pending`` says so.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ff_hot: the data pair moves before the pass device closes, both data
       devices are off while current flows, and nodes s and c collapse by an
       amount that grows with the code step (43 to 48 dBc).
     - serious
     - Latch clocks pass through a copy of the tree path (splitter, five
       stages with a second-branch gate load each) and a delay.
     - ``benches/sine.sp`` prints ``hold_ns`` and ``setup_ns`` of cell 11 of
       both sub-DACs (``kitrel/post.py``)
   * - D2
     - The INL bench runs operating points, so a capacitance-only extraction
       gives the schematic's INL and a source-rail drop is never seen.
     - serious
     - Rails are meshes fed from both sides. A resistive extraction of the
       core is recorded by a make target.
     - Comes with the core's layout, which is not drawn yet (pending)
   * - D3
     - A line boost fed from a copy biased by the line itself adds no
       conductance, and wake-up reaches 905 to 1024 ns.
     - serious
     - The VBN line is driven by a diode 13 times the reference, fed by 13
       copies mirrored from the separate reference node.
     - ``benches/blocks/bias.sp``, rows ``bias_tau`` and
       ``bias_vbn_settle``, and the planted fault
       ``tests/faults/line_drive_one_copy.patch``
   * - D4
     - With the host clock running in power-down, the sequencer and the
       splitter's gating latches draw 25 to 34 uA at ff_hot.
     - serious
     - A NOR gate at the macro's CLK input stops the clock ahead of the
       splitter and the sequencer, which runs on the gated SCLK.
     - ``benches/wake.sp`` (``ipd_ua``) with the host clock running
   * - D5
     - The wake-up kick is about 2.1 pC, fifteen times the overlap charge,
       and a 50 ns line still gives 250 to 320 ns.
     - serious
     - Line time constant of 20 ns or less. The decoupling capacitor's
       bottom plate falls from VDD to VSS at wake and cancels most of the
       kick.
     - ``benches/blocks/bias.sp`` and ``benches/wake.sp``
   * - D6
     - CI at the plan's per-run limits needs 229 to 259 CPU minutes.
     - serious
     - The sine bench carries the wake-up and the record in one run, INL is
       one .dc sweep a sub-DAC, and the planted circuit fault aims at the
       bias bench, which runs in seconds.
     - Wall time printed at the end of ``.ci/run``
   * - D7
     - ss_cold: node s sits near 0.86 V, the spare is 0.1 to 0.15 V, and a
       resampling crossing at 75 % of VDD takes the cascode out of
       saturation.
     - minor
     - lvt data and resampling pairs, tree stages with a strong pull-up for
       a high crossing.
     - ``benches/sine.sp`` prints ``s_min_mv``, ``c_min_mv``,
       ``unit_vds_min_mv`` and ``cascode_vds_min_mv``
   * - D8
     - A 10 % trickle raises full scale to 3.06 mA and leaves a sixth of the
       output unresampled.
     - minor
     - The trickle is about 2.5 % of each cell and is cut with VCAS.
     - ``benches/sine.sp`` prints ``lsb_mv`` and ``fullscale_mv``
   * - D9
     - VCAS slews too slowly at 50 uA on 2.5 pF.
     - minor
     - VCAS gets about 110 uA in active mode.
     - ``benches/blocks/bias.sp``, row ``bias_vcas_settle``
   * - D10
     - The kit's size factors give 1.12 % unit mismatch for 2 x 2.5 um.
     - minor
     - Units of 2 x 3.2 um (6.4 um2).
     - ``benches/inl.sp`` with 8 fixed seeds
   * - R1
     - A bench that starts with REN already high never shows that the
       resampling clock starts after a real wake-up.
     - serious
     - The sine bench starts in power-down with the sequencer in d_cosim,
       and the REN gate's latch is clocked by the ungated clock.
     - ``benches/sine.sp``, row ``resampling_runs``
   * - R2
     - A one-word lag of sub-DAC B is a linear filter, so every row passes
       while the output is not NRZ.
     - serious
     - Each half period is read on its own and fitted against the applied
       word.
     - ``benches/sine.sp`` prints ``nrz_error_lsb`` and ``half_gain_ratio``
   * - R3
     - The host has no stated data window, and the capture comes 0.5 to
       1 ns after the pin's falling edge.
     - serious
     - The host launches on the rising edge, and T and B must be valid from
       1 ns before to 1 ns after the falling edge. The sine bench drives the
       complement outside that window.
     - ``benches/sine.sp`` with ``build/stimulus/sine.vec``. Open at ss_cold,
       where the capture comes later than the 1 ns hold (signoff/pending)
