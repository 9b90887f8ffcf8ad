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
