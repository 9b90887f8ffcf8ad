.. ------------------------------------------------------------------------------
.. failures.rst  ---  design failures met on the way, with their fixes
.. ------------------------------------------------------------------------------

==========================
Kitrel design failures
==========================

Each failure below was met while the first whole circuit was built at the
typical corner. The table gives what failed, its cause, its fix and the run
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
     - The host word is valid only from 1 ns before to 1 ns after the CLK
       fall, and the flip-flops of sub-DAC A capture later than that at the
       slow corner (PD gate, gating, splitter, copy of the tree path, delay
       and clock buffers), so they take the complement. Not fixed yet.
     - Open: the capture delay must be cut, or the stated host window moved.
     - Clean-clone CI run, ``benches/sine.sp`` at ss_cold

