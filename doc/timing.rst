.. ----------------------------------------------------------------------------
.. timing.rst  run time of each bench (review finding R8)
.. ----------------------------------------------------------------------------

==============
Bench run time
==============

Review finding R8 asks for the CPU time of each bench. The times below are
wall-clock times of one run of ``.ci/run`` on a clean clone of the project
(commit "Give the power bench room for shared cores", 2026-12-24), taken
from each run folder under ``build/signoff/adc/spec`` as the time from the
deck's creation to the last write of its log. Every ngspice run uses one
thread, and ``signoff run`` ran up to eight at once on the machine's eight
logical processors, so a time below is close to that run's CPU time but
includes some slowing from the other runs sharing the cores.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 44

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - What it simulates
   * - levels
     - 1020
     - 1071
     - 979
     - whole converter, logic through d_cosim, 5.1 us
   * - wake
     - 856
     - 875
     - 727
     - whole converter, logic through d_cosim, 5.65 us
   * - power
     - 3051
     - not run
     - not run
     - whole converter with the synthesised logic on the kit's cells,
       2.5 us; its rows hold at tt only
   * - sampling
     - 348
     - 403
     - 361
     - both sampling switches and arrays, 64 held samples
   * - comparator
     - 27
     - 24
     - 29
     - comparator alone: .noise and the hold transient
   * - vcm_loop
     - 1
     - 1
     - 1
     - Vcm buffer loop, AC at two loads
   * - startup
     - 9
     - 9
     - 8
     - bias with 1 us and 1 ms supply ramps
   * - fault vcm_miller_to_ground
     - 4 (three corners together)
     -
     -
     - vcm_loop bench on the patched Vcm buffer

The whole ``signoff run signoff/adc.toml`` took 3419 s, and the whole
``.ci/run`` 3421 s. The power bench sets its length: it started about six
minutes into the run and ran alone after the others had ended. The aperture
bench is not run by ``signoff run``, since no row uses it; ``make aperture``
runs it at ss_cold.

The synthesised logic is the slow part of the power bench: about 300 of the
kit's cells (design notes, section 4.2). The bench's limit is 110 minutes,
which leaves room for the cores to be shared.
