.. ------------------------------------------------------------------------------
.. failures.rst  ---  design failures met on the way, with their fixes
.. ------------------------------------------------------------------------------

==========================
Kitrel design failures
==========================

Each failure below was met while the whole circuit was built at the typical
corner and then run over the corners. The table gives what failed, its cause, its fix and the run
that showed it. Scratch runs were plain ngspice decks on the same netlists and
models as the sign-off benches.

.. list-table::
   :header-rows: 1
   :widths: 22 30 28 20

   * - What failed
     - Cause
     - Fix
     - Shown by
   * - The first core run stopped with "could not find a valid modelname" on
       the trickle device of the one-unit cell.
     - A 0.42 um device needs L = 27 um for 2.5 % of a unit, and the kit's
       nfet_01v8 bins end at L = 8 um.
     - The trickle sink of the 1, 2 and 4-unit cells is a stack of 6.72 um
       devices (4, 2 and 1 of them); 8 and 16-unit cells use one shorter
       device.
     - Scratch transient of kitrel_core at tt
   * - The first whole-DAC run stopped with "device already exists" in
       kitrel_latch.
     - A transmission gate and an inverter of the flip-flop had the same
       instance names.
     - Transmission gates carry their own prefix.
     - Scratch transient of kitrel_dac at tt
   * - In power-down the clock stops with one half of every flip-flop and one
       clock-gating latch opaque, so their state came from the operating
       point, which may be metastable and draw crossover current.
     - Nothing cleared the opaque halves.
     - MUTE clears both halves of each data flip-flop through NOR and NAND
       keepers, and PD clears the BEN and REN gating latches the same way.
     - Found while the wake bench's start was written, before its first run
   * - Switching the VBN line diode on with BEN dipped the line by about
       185 mV at wake-up.
     - The diode drained the line before its 13 feed copies were up.
     - The line diode joins the line only when VCAS is up, through an enable
       made from VCAS.
     - Scratch transient of the bias block bench at tt
   * - After a second power-down the VBN line collapsed.
     - The line diode stayed on while its feed was cut.
     - A NOR of BEN and the VCAS detector drops the line diode at once.
     - Scratch transient of the bias block bench, power-down after active
   * - The sequencer counted every clock edge twice in the block bench.
     - The adc_bridge had separate low and high thresholds, so the clock
       passed through X, which the logic simulator took as a rising edge both ways.
     - One threshold at half the supply for every bridge into the sequencer.
     - ``benches/blocks/seq_cosim.sp`` at tt
   * - The VBN settling of the bias bench read 135 ns instead of 84 ns, and
       its time constant 20.3 ns instead of 17.2 ns.
     - ngspice's device bypass (``bypass=1``), tried to speed up the
       whole-DAC transients, skips devices whose voltages change little and
       so stalls a slow exponential.
     - The sign-off runs use KLU without bypass. KLU alone gave the same
       figures as the default solver.
     - ``signoff sim signoff/kitrel.toml bias --corner tt``, with and without
       bypass
   * - The first wake run at tt gave no figures.
     - The Icarus shim of d_cosim prints an error line whenever ngspice
       rejects a time step after a logic event, and such a line voids a run.
     - The sequencer is loaded through Verilator (``vlnggen``), whose shim
       steps the same way without the message.
     - ``signoff sim signoff/kitrel.toml wake --corner tt``
   * - Every INL sample reached its 30-minute limit.
     - Plain Newton fails from one code to the next in this sweep, and with
       KLU the fallbacks ended in source stepping, about a minute a code.
     - The sweep skips the plain attempt and uses gmin stepping in small
       steps (``optran`` and ``gminfactor=3``), about 1.2 s a code. With the
       transient fallback off, an unconverged code stops the run, and a
       code solved into a false state leaves the supply current, bias and
       clock levels moved, so its table is not written.
     - First clean-clone CI run, and scratch runs of ``benches/inl.sp`` at
       tt with the sign-off's seeds 1 and 2
   * - The rows held at every corner were never run at ss_cold and ff_hot.
     - The cells were given to the sign-off as ``netlist`` files, which it
       reads as characterised netlists of one corner.
     - The cells are given as ``schematic`` files.
     - ``signoff run --only spec`` on a copy with 1 ns transients
   * - At ss_cold the sine bench read vd falling as the code rose, and gave no
       SFDR.
     - The host word was valid only from 1 ns before to 1 ns after the CLK
       fall, and the flip-flops of sub-DAC A capture about 1.0 to 1.3 ns
       after the fall at the slow corner (PD gate, gating, splitter, copy of
       the tree path, delay and clock buffers), so they raced the complement
       that the bench drove from 1 ns on.
     - The pin window is 1 ns setup and 2 ns hold. A host that launches on
       the rising edge meets the hold by construction and the setup with a
       clock-to-output of 1.5 ns or less. The window bench states the
       required setup and hold at every corner, and the sine bench drives the
       complement outside the new window.
     - Clean-clone CI run, ``benches/sine.sp`` at ss_cold
   * - An INL sample still took 10 to 17 minutes at tt, because every code of
       the DC sweep went to gmin stepping (about 1.2 s a code).
     - The sign-off runs ngspice in HSPICE compatibility (``ngbehavior=hsa``),
       and in that mode ``dc`` solves every point as a fresh operating point
       instead of starting from the last one. This circuit does not converge
       from a cold start by plain Newton, so each code needed gmin stepping.
       A sweep of an added source that changes nothing behaved the same, and
       the same deck without ``hsa`` went from point to point by plain
       Newton. Newton from the neighbouring code had never been tried, so the
       cause given in the row on the 30-minute limit was wrong.
     - The deck holds one unconnected XSPICE pull-down, so ``dc`` takes its
       event-driven branch, which starts each code from the last one and
       falls back to a fresh operating point only where that fails. Only the
       first code of each sweep needs gmin stepping. A sample takes under
       2 minutes of one core, and the tables of seeds 1 and 2 agree with the
       old ones to 1 nV.
     - Scratch ``dc`` sweeps of the INL deck at tt with and without ``hsa``,
       and ``signoff sim signoff/kitrel.toml inl --corner tt --samples 2``
       before and after the change
   * - Every wake-up played one full period of code 0 at unmute, down to
       -480 mV of vd at ss_cold, at every corner.
     - MUTE cleared the data flip-flops, so the first period after unmute
       showed the cleared state until the next capture.
     - Each flip-flop has a BEN input and clears only while BEN is low and
       its clocks are stopped. MUTE only selects the mute code at the
       driver, so the flip-flops capture host words through the settle count.
       The wake bench now prints the largest excursion outside the range of
       the mute and host codes, 0.51 LSB at worst, which is the unbiased
       output (code 127.5) before the cells are enabled.
     - ``benches/wake.sp`` at tt, ss_cold and ff_hot, before and after the
       change
   * - After a short power-down the VBN line sat 78 mV low at the next
       release, and the wake after it took 165 ns to bring the line within
       0.6 mV at ss_cold.
     - At power-down the unit drains fall into triode and draw about 2 pC
       from the line within a few nanoseconds, while the bottom plate of the
       line capacitor, which returns that charge, was raised only by the weak
       pull-up of the VCAS detector. The 20 uA reference diode alone then
       restores the line with a time constant near 180 ns.
     - A 2 um PMOS raises the bottom plate as soon as BEN falls, so its charge
       meets the drain charge at power-down. The line is within 0.6 mV at
       most 123 ns after any release at the three sign-off corners and
       147.5 ns at the crossed corners, and SETTLE is 28 (unmute 165 to
       175 ns after release).
     - Wake bench with a short power-down and a power-down 50 ns into a
       wake, at tt, ss_cold and ff_hot, and a scratch run of the bias block
       bench with the same BEN pattern
   * - A whole-DAC transient took 70 minutes of one core.
     - ngspice cuts ``trtol`` to 1 whenever XSPICE devices are present, and
       the sine bench fed its host words through d_source and dac_bridge.
       It also played a full wake-up of 220 ns before its record. Of what
       remains, about 4 minutes of each whole-DAC run go to subcircuit and
       parameter expansion of about 600 000 model lines.
     - The sine bench drives its pins from PWL sources made from the same
       vector file and starts awake, since the wake bench shows the
       resampling clock starting after a real wake-up. The wake bench keeps
       the sequencer in d_cosim and sets ``xtrtol=7``. At tt that left the
       wake time and the VBN settling unchanged to 3 ps against the run
       without it (197.544 and 197.545 ns, SETTLE 32).
     - ``signoff sim signoff/kitrel.toml sine --corner tt`` (28.8 CPU
       minutes) and ``wake`` at tt with and without ``xtrtol``
   * - The VBN line's recovery time constant read 20.4 and 20.5 ns at the
       crossed corners ss_low_hot and fs_low_hot, over the 20 ns of row
       ``bias_tau``.
     - The line diode's transconductance falls with slow nfets at 85 C, and
       13 copies of the reference left no margin there.
     - The line diode and its feed are 15 copies of the reference (about
       40 uA and 0.07 mW more), which scales the time constant by 13/15.
     - ``make crossed`` (``signoff sim crossed/kitrel_crossed.toml bias``)
   * - The wake bench gave no figures at the crossed corner sf, 1.89 V,
       -40 C: its power-down current read -11 nA and failed the sign check.
     - At the cold corners the power-down current is a few nA, under the
       integration noise of i(vdd) over the 100 ns before release.
     - The bench reports 0.1 uA, its resolution, as the bound of any reading
       between -0.1 and 0.1 uA, and a reading below -0.1 uA still fails as a
       sign error. tt and ss_cold now read 0.1 uA, ff_hot 12.6 uA.
     - ``make crossed`` (wake at sf_high_cold)
   * - With SETTLE at 24, the VBN line came within 0.6 mV only 147.5 ns after
       the last release at fs, 1.71 V, -40 C, after the unmute at 145 to
       155 ns.
     - After a power-down 50 ns into a wake the cancelling charge outweighs
       the smaller drain charge, and the line recovers from 12 mV below with
       a time constant near 40 ns at that corner.
     - SETTLE is 28 (unmute 165 to 175 ns after release), and row
       ``wake_vbn_settle`` holds the line within 0.6 mV by 160 ns at every
       corner.
     - ``make crossed`` (wake at fs_low_cold, SETTLE 24, 13 copies of line
       drive)
   * - At ff_hot the data pair of cell 0 in sub-DAC B moved 0.22 ns after
       its pass device closed, under the 0.3 ns hold budget, while the setup
       at ss_cold still held 1.22 ns (cell 18 of A).
     - The delay behind the copy of the tree path was two short inverters,
       so the data edge sat early in the dump half at every corner. B's data
       moved 50 to 130 ps earlier against its own leaf than A's, so B had the
       least hold.
     - The first inverter of each delay has L = 1.4 um (A) or 1.5 um (B) and
       drives a second one of L = 0.5 or 0.7 um, which adds about 0.4 ns to A
       and 0.55 ns to B. The delay of these long-channel stages changes little
       between ff_hot and ss_cold, so the hold gained at ff_hot costs about as
       much setup at ss_cold. Hold and setup now keep at least 0.65 ns at every
       corner, and the hold margin of the pins is 0.38 ns at ss_cold.
     - ``benches/blocks/switching.sp`` and ``benches/blocks/window.sp`` at tt,
       ss_cold and ff_hot, and scratch decks of the pin window bench with
       six delay variants
   * - Leaf 6 (cell 0) switched 8 to 31 ps after the 16-unit leaves, and
       leaves 7 to 9 up to 29 ps after them.
     - The dummy gates that pad cells 0 to 3 to the load of a 16-unit cell had
       source and drain on VSS. Their channels formed from about 0.4 V of gate
       swing, while the pass and dump devices, with sources near 0.9 V, form
       theirs only above about 1.3 V.
     - The dummies sit on the cell's own node c, 3 to 5 % narrower because
       they stay in triode where the dump device they stand in for is
       saturated. The spread of the VDD/2 crossings over the 19 real leaves is
       at most 4.6 ps, and that of the CK and CKB crossing points at most
       2.1 ps. Two other ties were run and dropped: dummies on VSS at 0.61 of
       the width matched at tt and ff_hot but left CKB 10 ps early at ss_cold,
       and dummies on VBN left the falls 10 ps late at ff_hot, where VBN sits
       0.2 V below node c. The light cells' node c now carries the dummies,
       which in a scratch run at tt moved the period average at full scale by
       about 0.3 mV.
     - ``benches/blocks/switching.sp`` at tt, ss_cold and ff_hot, and scratch
       runs of it with each kind of dummy
   * - The switching bench read a setup of 0.66 ns at ss_cold where a run with
       a 10 ps step reads 0.79 ns, and at tt it read the minimum of node c
       70 mV high.
     - Without a step limit the slow approach of the data pair to 90 % of VDD
       and the short dips of node c fall between time points 60 to 500 ps
       apart, and the crossings are interpolated across them.
     - The bench limits the step to 20 ps, which keeps every margin within
       5 ps of the 10 ps run. The sine bench still runs without a limit.
     - Scratch runs of the switching bench at ss_cold with limits of 10, 20
       and 50 ps and without one
   * - The first pin window search spent about 100 s of every step before
       its transient started.
     - ``alterparam`` takes effect only through ``reset``, which reads the
       circuit and about 375 000 model lines again.
     - The search rewrites the data source's PWL with ``alter``, which needs
       no reset.
     - ``signoff sim signoff/kitrel.toml window --corner tt``
   * - At the crossed corner ss_low_hot (ss, 1.71 V, 85 C) the pin window bench
       read a hold margin of 0.293 ns against the 2 ns stated hold, under the
       0.3 ns that the window must keep.
     - The long-channel inverter that moves A's data edge into its dump half
       also delays A's capture, and its delay is largest with slow, hot
       transistors at low supply (1.68 ns from the CLK fall).
     - The first inverter of A's delay has L = 1.0 um instead of 1.4 um. A's
       capture comes 0.17 ns earlier at ss_low_hot, so the hold margin there
       is 0.46 ns, and the switching hold of A at ff_hot falls from 0.65 to
       0.56 ns. B's delay is unchanged, because B captures A's word half a
       cycle later and does not see the pins.
     - ``make crossed`` (window at the 12 crossed corners), then scratch runs
       of the window bench at ss_low_hot and ss_cold and of the switching
       bench at ff_hot with L = 1.0 and 1.1 um
   * - The first drawn core shorted VDD to VBN.
     - The met4 strip that brought the tree's VDD rail to the row's VDD strap
       crossed the met4 strap that carries VBN from the row up to the array's
       gate mesh.
     - The VDD join runs on met5 between two via4 stacks. LVS of the core
       found the short, and Magic's DRC then asked for the via4 cut to be drawn
       at 1.18 um with its enclosure.
     - ``make core`` (netgen: ports VDD and VBN electrically shorted)
   * - The drawn drain nets carry up to 88 fF (AA17 and AA18, about 375 um
       from the far column to the switching cell), four times the 20 fF
       that the schematic had estimated.
     - The estimate took the longest jog within the array alone. The routing
       channel and the drop to a switching row of 320 um add about 80 um.
     - Nothing in the circuit. The estimates are gone from the core's
       netlist, and every bench that includes the core simulates its
       extracted netlist.
     - ``make row`` (extracted drain wiring)
   * - The sine bench's hold and setup of cell 11 were suspected to read
       wrong, because the switching bench had read its setup 0.13 ns short
       without a step limit.
     - Without a step limit the crossings of slow edges are interpolated
       between time points up to 0.5 ns apart.
     - Nothing changed. The sine at tt with a 20 ps step limit reads 57.90
       dBc, a hold of 0.815 ns and a setup of 1.150 ns against 57.71 dBc,
       0.833 ns and 1.096 ns without one, within 0.2 dB and 60 ps. The limit
       costs about twice the CPU time (56 against 27 minutes), so the sine
       keeps the default step and the switching bench keeps its 20 ps.
     - The sine at tt, once with ``tran 0.5n 705n 0 20p`` from a copy of the
       sign-off's deck and once as signed off (``signoff sim`` at tt)
   * - With the drawn core extracted, the switching bench read a hold of
       0.24 ns at ff_hot and 0.19 ns at the crossed corner ff_high_cold, and
       the sine read 0.27 ns for cell 11 at ff_hot, against 0.3 ns.
     - The latch clocks follow a replica of the tree's path that was matched
       to the schematic's wire estimates (3 to 10 fF a level). The drawn tree
       carries 9 to 30 fF a level, and its supply grid adds met4 over the
       lanes, so its leaves fall 1.19 ns after CLK at tt against 0.69 ns on
       the schematic. A later latch clock would restore the hold but would
       move the pin window, whose hold margin at ss_cold was 0.48 ns.
     - Each flip-flop delays its data after the capture by two inverters, the
       first with L = 0.7 um (about 0.3 ns at tt). The capture and the pin
       window stay where they were. The wire estimates are gone from the
       core's netlist, and every bench that includes the core simulates its
       extracted netlist. The switching bench now reads a hold of at least
       0.40 ns (ff_hot) and a setup of at least 0.76 ns (ss_cold).
     - ``signoff sim`` of the switching bench at tt, ss_cold and ff_hot, with
       the core's layout key set, before and after the delay
   * - Extracted with resistance, the leaves of the drawn core spread by
       26 ps on the CK rise at tt, against 5 ps.
     - Every row of the tree has met1 rails of 0.48 um over 326 um, fed from
       one side only (VDD from the left, VSS from the right). The stages far
       from the feed see the largest drop while the tree switches.
     - The tree's rows got met4 supply stripes, tied to their rails at each
       slot and fed on met5 near both ends. The spread with resistance fell
       to 8.71 ps at tt, and to 5.70 ps once the light cells lost their dummy
       loads (the last entry of this table), still over 5 ps: it stands in
       ``signoff/pending``, with leaves 6 and 7 early and leaf 24 late.
     - ``signoff sim rc/kitrel_rc.toml core --corner tt``, before and after
       the grid
   * - With the core's layout key set, the switching bench ran its transient
       and then stopped at ``wrdata`` with "no such vector
       xdac.xcore.xsa18.c", and the sine's node c and s figures were missing.
     - The extraction names a switching cell's inner net xsa18_c, and a probe
       of the core placed inside kitrel_dac is not renamed to it.
     - The benches probe xsa18_c and xsa11_c, the names of the drawn core's
       labels, because they simulate the extracted core.
     - ``make crossed`` (switching at the 12 crossed corners, extracted core)
   * - With the extracted core in every bench of the whole DAC, CI would
       have needed about 230 CPU minutes, over the 200 that it may take.
     - The extracted wiring adds 6.1 pF, the flip-flops' data delay adds 152
       devices, and the sine took 35 to 37 CPU minutes a corner, the wake 23
       and the switching bench 7 on a loaded machine. A run of a deck by hand
       without the sign-off's ngspice init (``ngbehavior=hsa``) spends about
       4 minutes in its operating point, which the sign-off's runs do in
       about 20 s, so that cost is not the one seen in CI.
     - The window bench keeps the flip-flops of cell 18 and replaces the
       other 36, which hold a static word, by the devices on their clock
       pins: the margins at tt agree to 0.3 ps in a third of the time. The
       wake bench runs with ``reltol=2e-3``, 30 % less, which left the wake
       time and the VBN settling within 9 ps and the excursion within 0.002
       LSB at tt. The switching bench steps at 40 ps in place of 20 ps, a
       third less, which moved its margins at tt by at most 25 ps and its
       leaf skew by 0.04 ps. The sine keeps ngspice's tolerances, because
       ``trtol=10`` saved 23 % but moved its SFDR at tt by 0.66 dB (57.15
       against 56.49 dBc).
     - ``signoff sim`` of the window, wake, switching and sine benches at tt,
       and ngspice on copies of their sign-off decks with each setting
   * - At the crossed corners the switching bench on the extracted core read
       a leaf spread of 5.76 ps (fs_low_hot), 5.71 (sf_low_hot) and 5.10 ps
       (sf_low_cold), against 5 ps, and the core bench 5.88 ps at
       sf_low_hot. The three sign-off corners were within it.
     - The cells of weight 1 to 8 had pass and dump devices of 0.5 um a unit
       and dummy gates on their own node c for the rest of a 16-unit cell's
       load. Node c of a light cell holds a small cascode and little current,
       so the dummies' charge, and with it the timing of leaves 6 to 9,
       changed with the process: their falls came up to 4.5 ps early at sf
       and the CKB fall of leaf 6 up to 5.7 ps late at fs. Trimming the
       dummies (``doc/attempts/switch_skew-1.rst``) or stiffening node c
       (``switch_skew-2.rst``) moved the miss from one process to the other.
     - Every cell now drives its leaf with pass and dump devices near a
       16-unit cell's and no dummies (``switch_skew-3.rst``): 7.2 um in the
       16-unit cells, 7.6, 7.8, 7.6 and 7.4 um in the cells of weight 8, 4,
       2 and 1, and 8.8 um on VSS at each edge leaf. The switching bench
       reads at most 4.31 ps over the 3 sign-off and 12 crossed corners, the
       core bench 4.55 ps, and ``core_skew`` now holds in CI at the four
       crossed corners where it was missed.
     - ``make crossed`` (switching part) and ``signoff sim`` of the switching
       bench at tt, ss_cold and ff_hot, before and after, and of the core
       bench at the 15 corners
   * - With the light cells' new pass and dump devices, the wake bench at the
       crossed corner sf_high_cold stopped with "output never settles": the
       period averages of the static host code still moved by up to 5.1 mV
       (about 2 LSB) from one period to the next at the end of the record.
     - The bench ran with ``reltol=2e-3`` to save CPU time. With it the
       dip and ringing after each CK fall came out different from one
       period to the next; the same deck at ngspice's default tolerance
       gives periods that agree within 0.03 mV and a deeper dip (185
       against 205 mV). The loose tolerance, not the circuit, made the
       excursion.
     - The wake bench runs at ngspice's default relative tolerance again,
       which costs about 45 % more time per run.
     - ``make crossed`` (wake part), then ngspice on copies of its deck at
       sf_high_cold, as run and with the default tolerance
   * - On the core extracted with resistance, seeds 5 and 7 of the INL sweep
       stopped in the sweep of sub-DAC B: the bench's own check found that
       the nodes it holds had moved, and no table was written.
     - Not found yet. Both seeds needed gmin stepping at many codes and ran
       for more than 40 minutes; the other six ran to the end.
     - Not mended (``signoff/pending``, core_resistive_extraction).
     - ``signoff sim rc/kitrel_rc.toml inl --corner tt --samples 8``
   * - The SFDR of one 63-cycle record at ss_cold read anywhere from 46.9
       to 55.3 dBc as the period windows slid from 2.5 to 4.5 ns after the
       CLK fall.
     - Each period's output settles after its resampling edges, and a
       window that cuts a settling edge reads part of the neighbouring
       word. Near Nyquist the words change by a large step every period.
     - ``sine.sfdr_dbc`` comes from the spectrum of the continuous output
       over exactly 128 periods. The period values still serve the NRZ
       figures and the model's error spur.
     - Held-out runs of the sine deck at 63 cycles on the extracted core
   * - The light cells' charge lands late and short: in a step of a single
       cell at tt the one-unit cell passes nothing for about 0.7 ns after
       its pass device opens and then rises with a time constant of about
       0.46 ns, and it
       delivers 72 to 77 % of the charge of its DC current, against 97 to
       99 % for a 16-unit cell.
     - The light cells' resampling pairs are 7.4 to 7.8 um wide, like a
       16-unit cell's, so that every leaf carries the same load. Nodes c
       and s of such a cell must move by a few hundred mV at each pass
       edge, and only the cell's own 10 or 20 uA moves them. The charge
       that recharges them goes to the dump device, not to the output.
     - Not mended in the circuit: the pairs are to scale with the weight
       again, with separate dummy gates on the light leaves. The model
       carries the mechanism as each cell's dead time td and settling tc
       after its pass edge, fitted from the step run.
     - ``python3 -m kitrel.fit`` on the model's block runs at tt, ss_cold
       and ff_hot (figures ``dead_*``, ``late_*`` and ``charge_ratio_*``)
   * - The first fit took each pass window from the mid-supply crossings of
       its gate and gave every cell, unary ones included, about 10 % more
       charge a period than the step run showed (charge ratio 0.87 to 0.92
       for the 16-unit cell).
     - The resampling pair crosses high, so both devices conduct near
       mid-supply and the current moves where the two gates cross. A
       window from CK high at mid-supply is 2.71 ns long at tt, 0.21 ns
       more than the cell passes.
     - The windows come from the crossings of CK and CKB at each leaf (A
       while CK is above CKB), which makes B's window the complement of
       A's. The unary cell's charge ratio is then 0.97 to 0.99.
     - ``python3 -m kitrel.fit`` on the block runs at tt, before and after
   * - With only a settling time constant and an edge charge, the fit left
       5 to 11 % of each single-cell step as residual, and could not give
       the one-unit cell's lost charge.
     - Both terms keep the charge of a period, while the light cells lose
       part of it at every pass edge.
     - A dead time td per cell delays the start of its current and edge
       charge. The residual fell from 1.17 to 0.44 mV rms at tt.
     - ``python3 -m kitrel.fit`` on the block runs at tt, before and after
   * - The model's period values at 64 time steps a period read a dead
       time's charge 2 % short.
     - The output pole (about 105 ps) is shorter than a step of 78 ps, and
       the readout interpolates linearly between step boundaries.
     - The model bench runs at 128 steps a period. The model's dead-time
       test runs at 512 steps.
     - ``tests/test_model.py`` (dead time), scratch runs at 64 and 256
       steps
   * - The step run stopped at tt with "Timestep too small" at 132.88 ns.
     - Data edges at whole multiples of the time step limit.
     - The data sources switch 0.617 ns and 1.883 ns into their words.
     - ``kitrel.blocks`` on the step deck at tt
   * - The DC sweep of the model's block runs read a one-unit cell's
       output conductance 0.44 nA off at ngspice's default tolerance, where
       g times 0.1 V is about 0.07 nA.
     - The default relative tolerance stops Newton's iterations early
       for a 2.5 mA branch.
     - The DC deck runs with a relative tolerance of 1e-5, which agrees
       with 1e-7 within 0.0003 nA.
     - ``kitrel.blocks`` on the DC deck at tt with three tolerances
   * - To save CPU time the sine deck was run with a relative tolerance of
       1.5e-3. At tt it moved the SFDR by 0.09 dB, but in the model bench's
       whole-DAC run at ss_cold the transistors read 50.6 dBc and the
       period values scattered by up to 2.5 LSB over the whole record.
     - The looser tolerance lets the settling after each resampling edge
       come out different from one period to the next at ss_cold, as a
       tolerance of 2e-3 did in the wake bench.
     - The sine deck keeps ngspice's default tolerances. It plays four
       lead-in words in place of ten, which moved its figures at tt by at
       most 0.01 dB and 1 ps.
     - ``signoff sim`` of the sine bench at tt with 1e-3, 1.5e-3 and 2e-3,
       and of the model bench at tt and ss_cold
   * - A clean-clone CI run took 326 CPU minutes against 200, and the
       sine deck's figures at ngspice's defaults were 0.29 and 0.34 dB from
       a run at a five times tighter tolerance, with 0.34 LSB rms of period
       error at ss_cold against 0.21.
     - Five whole-DAC sine runs of about 80 000 Newton iterations each.
       The default run's excess period error at ss_cold is numerical: gear
       at the same tolerance and the model read 0.20 and 0.22 LSB rms, and a
       looser trapezoidal run (trtol 10) read 53.1 dBc there.
     - None. Gear at a relative tolerance of 4e-3 took a fifth off the
       iterations and stayed within 0.10 dB of the tight run at tt, but its
       ss_cold figure moved between 55.7 and 56.7 dBc with the start-up file
       alone, so the deck keeps the trapezoidal defaults. A run costs the
       same alone as with three others beside it (25 ms a Newton
       iteration), so the eight whole-DAC runs that the rows need cost about
       231 CPU minutes, and the aim stays out of reach, unmet
       (``doc/attempts/ci_cpu_time-1.rst`` to ``-3``).
     - Copies of the CI run's sine folders at tt and ss_cold with ten
       settings, a clean-clone CI run with gear at 4e-3
       (``doc/sine_settings.rst``), and the sine deck's first 200 ns run
       alone beside a clean-clone CI run's four at once
   * - The CI run that was meant to start one sign-off run a core did not
       finish within 120 minutes, and a later clean-clone run showed
       ``signoff run -j 1``.
     - ``.ci/run`` sets OMP_NUM_THREADS=1 for numpy before it counts the
       cores, and ``nproc`` answers OMP_NUM_THREADS.
     - ``.ci/run`` counts the cores without OMP_NUM_THREADS and starts at
       most four sign-off runs at a time.
     - The process list of a clean-clone ``.ci/run``
