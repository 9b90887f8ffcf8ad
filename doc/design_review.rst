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
a second reading of the plan, and R4 to R12 from a reading of the first whole
circuit's netlists and waveforms with the changed plan. M1 to M7 come from a
reading of the plan for the model, the sequencer's bench and the flow, R13
to R16 from held-out runs of the drawn core's extracted netlists, and R17 from
a run of the sequencer started with PD low. The last
column names the bench or test that covers each case. Where that bench has not run at every corner yet, the row in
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
     - ``benches/sine.sp`` (cell 11) and ``benches/blocks/switching.sp``
       (cells 0 and 18), both sub-DACs, rows ``hold`` and ``switch_hold`` at
       every corner
   * - D2
     - The INL bench runs operating points, so a capacitance-only extraction
       gives the schematic's INL and a source-rail drop is never seen.
     - serious
     - Rails are meshes fed from both sides. A resistive extraction of the
       core is recorded by a make target.
     - ``make core-rc`` (the INL sweep and the leaf skew on the core
       extracted with resistance) and ``make array-rx`` (signoff/pending)
   * - D3
     - A line boost fed from a copy biased by the line itself adds no
       conductance, and wake-up reaches 905 to 1024 ns.
     - serious
     - The VBN line is driven by a diode 15 times the reference, fed by 15
       copies mirrored from the separate reference node (13 gave 20.5 ns
       at the crossed corners with slow nfets at 85 C).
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
     - The sine bench starts awake (the wake bench carries the sequencer),
       INL is one .dc sweep a sub-DAC, and the planted circuit fault aims at
       the bias bench, which runs in seconds.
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
     - The wake bench runs the sequencer in d_cosim from power-down and
       counts the rising edges of a leaf clock after the last wake. The REN
       gate's latch is clocked by the ungated clock. The sine bench then
       starts awake.
     - ``benches/wake.sp``, row ``resampling_runs`` at every corner
   * - R2
     - A one-word lag of sub-DAC B is a linear filter, so every row passes
       while the output is not NRZ.
     - serious
     - Each half period is read on its own and fitted against the applied
       word.
     - ``benches/sine.sp`` prints ``nrz_error_lsb`` and ``half_gain_ratio``
   * - R3
     - The host has no stated data window, and the capture comes 0.5 to
       more than 1 ns after the pin's falling edge (1.0 to 1.3 ns at
       ss_cold, right on the old 1 ns hold).
     - serious
     - The host launches on the rising edge, and T and B must be valid from
       1 ns before to 2 ns after the falling edge, which any host flop with a
       clock-to-output of 1.5 ns or less meets. The sine bench drives the
       complement outside that window. The window bench finds the required
       setup and hold at the pins.
     - ``benches/blocks/window.sp``, rows ``window_setup`` and
       ``window_hold`` at every corner, and ``benches/sine.sp`` at every
       corner with ``build/stimulus/sine.pwl``
   * - R4
     - Every wake-up plays one period of code 0 at unmute, because MUTE
       clears the data flip-flops.
     - serious
     - The flip-flops clear only while BEN is low and their clocks are
       stopped. MUTE only selects the mute code at the drivers.
     - ``benches/wake.sp``, row ``wake_excursion`` at every corner
   * - R5
     - The settle count, not the circuit, sets the wake time, and the stretch
       200 ns misses by 2.5 ns.
     - minor
     - SETTLE is 28, from the VBN line's worst settling over the corners
       and crossed corners (within 0.6 mV at most 147.5 ns after release)
       plus at least 17.5 ns, so the wake is about 178 ns at every corner.
       The circuit itself allows about 150 ns. The line capacitor's bottom
       plate is raised with BEN at power-down, so a short power-down no
       longer leaves the line 78 mV low. The wake bench adds a short
       power-down and a power-down 50 ns into a wake.
     - ``benches/wake.sp`` (``wake_first_ns``, ``wake_last_ns``,
       ``vbn_settle_ns``), row ``wake_vbn_settle`` (at most 160 ns) at every
       corner, and ``make crossed``
   * - R6
     - CI takes 76 min, each whole-DAC transient about 70 CPU minutes, and
       ngspice cuts trtol to 1 when XSPICE devices are present.
     - serious
     - The sine bench starts awake and drives its pins from PWL sources, so
       no XSPICE device is present. The wake bench keeps the sequencer and
       sets ``xtrtol=7``, shown at tt to move its figures by 3 ps. The INL
       sweep continues from code to code (1.7 CPU minutes a sample).
     - Wall time printed at the end of ``.ci/run`` and each bench's
       ``minutes``
   * - R7
     - ff_hot: the data pair moves 0.308 ns after its pass device closes,
       while setup is 1.73 ns.
     - minor
     - The latch clock delays gained a long-channel inverter pair (A 1.0 and
       0.5 um, B 1.5 and 0.7 um), and each flip-flop delays its data by a
       further pair (0.7 and 0.3 um) after the capture, because the drawn
       tree's pass edge comes later than the schematic's. With the extracted
       core the switching bench reads at least 0.40 ns of hold and 0.76 ns
       of setup over cells 0 and 18 of both sub-DACs at the three corners.
     - ``benches/sine.sp`` (cell 11) and ``benches/blocks/switching.sp``
       (cells 0 and 18 of both sub-DACs), rows ``hold``, ``setup``,
       ``switch_hold`` and ``switch_setup``
   * - R8
     - ``nrz_error_lsb`` (6.07 LSB at tt) mixes the placement of the
       windows with the circuit's own half-period error.
     - minor
     - The half-period windows are moved by one common delay, searched up to
       0.5 ns, and the error is read at the best delay. At tt that gives
       2.03 LSB at 0.18 ns (5.99 LSB at the edges). Applied to the same tt
       record, a one-word lag of B or swapped halves read 97.9 LSB, ten times
       the limit of the row.
     - ``benches/sine.sp``, row ``nrz`` (at most 10 LSB) at every corner
   * - R9
     - The extracted core is probed by schematic names, and under a layout
       fault only nets labelled in the top cell can be probed.
     - minor
     - Every net that a bench probes (leaf clocks 6 to 24, drain nets of
       cells 11 and 18, nodes c and s of those cells) is labelled in the
       core's top cell. The extraction names such a net xsa11_c, and a probe
       of the core inside kitrel_dac is not renamed, so the benches probe
       that name.
     - The labels in ``layout/kitrel_core.tcl``, probed by the sine and
       switching benches on the extracted core. No bench has probed them
       under a layout fault, because the planted fault reruns LVS only.
   * - R10
     - All 38 drain nets cross the array's centre to reach the switching
       row, with jogs of up to about 133 um.
     - serious
     - A routing channel with one met3 track per drain net, dropping on met4
       to the switching row, and A(k) and B(k) in neighbouring column pairs
       and in the same slot of the row.
     - ``make core`` and ``signoff/kitrel_core.toml`` (DRC, LVS and
       extraction of the core: drain wiring 21 to 88 fF a net)
   * - R11
     - A source mesh fed from left and right leaves an even bow across the
       array.
     - minor
     - The source mesh is fed from the top and bottom edges (16 uV at the
       centre from the array script's strap widths).
     - ``make array-rx``: the spread of the source drop over the units is
       0.034 mV. The drop of 1.05 mV at a unit is mostly its own source
       contact (signoff/pending)
   * - R12
     - The dummy gate loads of the lighter switching cells have source and
       drain on VSS, so leaf 6 switches 18 to 28 ps after a 16-unit leaf.
     - minor
     - Moving the dummies onto each cell's own node c first cut that to a
       few ps, but their timing changed with the process and missed 5 ps at
       three crossed corners (``doc/failures.rst``). Every cell now drives its leaf
       with pass and dump devices near a 16-unit cell's and no dummies (7.2
       um in the 16-unit cells, 7.4 to 7.8 um in the others), and each edge
       leaf carries 8.8 um on VSS, the charge of a 16-unit pair. The
       switching bench reads a leaf spread of at most 4.31 ps over the 3
       sign-off and 12 crossed corners.
     - ``benches/blocks/switching.sp``, row ``switch_skew`` (at most 5 ps)
       at every corner; ``benches/blocks/core.sp``, row ``core_skew`` at the
       sign-off corners and four crossed ones
   * - M1
     - Both 15-cycle records sit near the quantiser's 57.4 dBc, so a model
       with no error mechanism meets the 3 dB agreement and reads 67 dBc to
       Nyquist whatever the transistors do.
     - serious
     - The model bench also prints the largest line of each record's error
       after an offset, gain and two-tap fit to the codes, and the project
       row ``model_error_spur`` holds model and transistors within 3 dB of
       each other on it.
     - ``kitrel.modelbench``, row ``model_error_spur`` at tt and ss_cold;
       ``tests/test_model.py`` (an ideal parameter file misses the recorded
       transistor error spur by more than 3 dB)
   * - M2
     - Two model benches with whole-DAC runs, a fault rerun of the model and
       the logic benches take CI to 230 to 250 CPU minutes.
     - serious
     - The sine deck plays four lead-in words in place of ten, shown at tt
       to move its figures by at most 0.01 dB and 1 ps. A looser relative
       tolerance was tried and dropped (``doc/failures.rst``). The model
       fault reruns only ``sfdr_model``, whose bench then leaves out the
       whole-DAC run, and the model bench has ``minutes = 90``. Ten
       settings of the sine deck were compared with a five times tighter run
       at tt and ss_cold (``doc/sine_settings.rst``); none that is cheaper
       stays within 0.2 dB of the defaults at both corners, so the deck keeps
       them. On the machine that runs CI here a whole-DAC run costs the
       same CPU time alone as with three others, about 33 minutes a sine
       run, so the eight whole-DAC runs that the rows need cost about 231
       CPU minutes. The 200-minute aim is out of reach, unmet, with three
       recorded attempts (``doc/attempts/ci_cpu_time-1.rst`` to ``-3``).
       CI starts at most four sign-off runs at a time, which holds the
       whole-DAC runs to about 10 GB. The logic fault reruns the sequencer
       bench, which makes its model's parameters from block runs at tt
       (M5) and takes about eight minutes rather than seconds. With the
       sequencer bench, the flow and that fault, a clean-clone CI took
       92 minutes and 289 CPU minutes on 8 cores.
     - CPU minutes and wall time printed at the end of ``.ci/run``
   * - M3
     - The fit needs scipy, which ``.ci/run`` did not install.
     - serious
     - ``.ci/run`` installs scipy, and the README names it.
     - A clean-clone ``.ci/run`` with an empty HOME
   * - M4
     - An edge charge that enters OUTP and OUTN alike cancels in the
       differential output, so its fit is degenerate.
     - minor
     - The charge q of each cell's pass edges enters the side that its data
       bit selects, and is fitted from steps of single cells.
     - ``tests/test_model.py`` (edge charge follows the data),
       ``kitrel/fit.py`` on the step run
   * - M5
     - The sequencer bench's model would take its wake part from typed-in
       design bounds.
     - minor
     - The sequencer bench runs the bias bench's own deck at tt up to its
       BEN step, and the unit array's current over its final value scales
       every cell of the model after BEN rises. The same run gives the time
       at which VBN stays within 0.6 mV, and every unmute must come 17.5 ns
       or more after it.
     - Row seq_bench at tt (``signoff sim signoff/kitrel.toml seq``)
   * - M6
     - With PD cut and no output constraints, the flow times only internal
       paths, and leakage read at -40 C is 2500 times too low.
     - minor
     - The flow's SDC gives REN an output delay against the falling clock
       and BEN and MUTE against the rising clock, each of a 0.5 ns budget
       for the CLK to SCLK delay, so REN is due 2.0 ns and BEN and MUTE
       4.5 ns after SCLK rises. The leakage is read with ff_100C_1v95
       (740 nW) and added to the power-down current in the datasheet.
     - Rows flow_setup, flow_hold and flow_violations
       (``signoff sim signoff/kitrel.toml flow``)
   * - M7
     - The built gate makes SCLK = CLK OR PD, while the sequencer's
       document and its cosimulation bench assume CLK AND NOT PD.
     - minor
     - The sequencer bench models SCLK = CLK OR PD and releases PD 10, 40
       and 100 ps before a CLK rise among its eight phases. The cosimulation
       deck's gate is now CLK OR PD, and the sequencer's timing table reads
       BEN at 10 to 15 ns, REN at 150 to 155 ns and unmute at 170 to 175 ns
       after release (10.2, 150.2 and 170.2 ns in that deck).
     - Row seq_bench at tt, ``benches/blocks/seq_cosim.sp`` and the wake
       bench
   * - R13
     - 63 cycles in 128 samples at ss_cold: the period-average SFDR of one
       record moves from 46.9 to 55.3 dBc as the windows slide, and it
       ignores the held output's sinc.
     - serious
     - ``sine.sfdr_dbc`` is the SFDR of the differential output's spectrum
       over exactly 128 periods, integrated on a grid of 32 points a
       period, DC to Nyquist. The model's output is read by the same code.
     - ``tests/test_spectrum.py`` (an ideal held staircase gives 57.63 dBc
       at 15 cycles and 54.85 dBc at 63, within 0.01 dB of any start), the
       sine bench at every corner, the model bench, ``make model-nyquist``
   * - R14
     - The one-unit cell's charge lands about 0.5 to 0.8 ns later than a
       unary cell's, which a DC run cannot show, and costs 2.8 dB near
       Nyquist at ss_cold.
     - serious
     - Measured and carried by the model as each cell's dead time and
       settling after its pass device opens (``doc/failures.rst``). The
       cell itself is to be redesigned once the specification is built.
     - ``late_*`` and ``dead_*`` figures of the model bench at tt and
       ss_cold, row ``model_error_spur``, ``make model-nyquist``
   * - R15
     - ``kitrel/crossed.py`` read the sign-off's log with regular
       expressions and judged each corner itself.
     - minor
     - ``kitrel/crossed.py`` and ``kitrel/mismatch.py`` take figures only
       from ``spec/values.csv`` and quote ``spec/table.md`` as it stands.
       Both documents were written anew by them from fresh runs.
     - ``tests/test_crossed.py``, ``tests/test_mismatch.py``,
       ``make crossed``, ``make mismatch``
   * - R16
     - A PD pulse of 3 ns while awake restarts the whole wake, a 175 ns
       outage of the line.
     - minor
     - Stated in the README as the behaviour of an asynchronous PD.
     - The wake bench (a short power-down during a wake) and the sequencer
       bench's 1 ns PD pulses, after which it expects the whole count again
   * - R17
     - Started with PD low, the sequencer can hold REN and MUTE low for
       good: sub-DAC A plays alone, unmuted.
     - serious
     - Documents: PD, the only reset, must be high at power-up.
     - None; both sequencer testbenches start from PD high.
