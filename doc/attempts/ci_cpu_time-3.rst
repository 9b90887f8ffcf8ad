==================================================
ci_cpu_time, attempt 3: fewer sign-off runs at once
==================================================

The miss
========

As in attempts 1 and 2. The design review measured 21 to 23 CPU minutes a sine
run with four whole-DAC runs at once and 38 to 40 with eight on its machine,
which points to memory bandwidth, so fewer runs at once might cost less CPU
time for the same work.

What was tried
==============

On the machine that runs CI here (8 cores, 35.8 MB of L3 cache), the sine
bench's deck at tt from a clean-clone sign-off run was cut to its first 200 ns
and run alone, with the sign-off's start-up file, and compared with the full
runs of the same clean-clone ``.ci/run``, four of them at once.

Result
======

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Runs at once
     - CPU time
     - Per Newton iteration
   * - Sine at tt, first 200 ns
     - 1
     - 10.3 min (23 873 iterations)
     - 25.0 ms
   * - Sine at tt, ss_cold and ff_hot, whole record
     - 4
     - 32.5 to 34.0 min (about 78 000 to 81 000 iterations)
     - 24 to 25 ms
   * - Wake at tt, whole record
     - 4
     - 21.7 min (about 50 600 iterations)
     - 25.7 ms

On this machine a run costs the same alone as with three others beside it, so
the number of runs at once sets the wall time and not the CPU time. The eight
whole-DAC transients that the rows need cost about 3 x 33 + 2 x 33 + 3 x 22 =
231 CPU minutes before any block run, INL sample, layout check or test, and
the 200-minute aim is out of reach with them. The model bench's sine run
repeats the sine bench's run at tt and ss_cold, and the plan keeps it, because
each bench makes its own runs and nothing is kept from one bench to the next;
without it, CI would still need about 225 CPU minutes. ``.ci/run`` keeps at
most four runs at once, which holds the whole-DAC runs to about 10 GB.
