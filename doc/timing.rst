.. ----------------------------------------------------------------------------
.. timing.rst  run time of each bench
.. ----------------------------------------------------------------------------

==============
Bench run time
==============

1. Clean-clone CI run
=====================

The times below come from one run of ``.ci/run`` on a clean clone of the
commit "End the power and logic_delay benches through one report helper"
(2026-12-25) on this machine's eight cores. Each is the time from the
creation of the run's deck (or command) to the last file that the run
wrote, taken from its folder under ``build/signoff/adc/spec``. Every ngspice
run uses one thread, and ``signoff run`` ran seven jobs of signoff/adc.toml
beside one of signoff/dac_array.toml, so a time below is close to that
run's CPU time but includes the slowing from the other runs sharing the
cores. The power bench prints the CPU time of each of its four ngspice
runs, two of which run at once.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 52

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - What it simulates
   * - levels
     - 599
     - 630
     - 560
     - whole converter, logic through d_cosim, extracted array, 5.1 us
   * - wake
     - 487
     - 510
     - 437
     - whole converter, logic through d_cosim, extracted array, 5.65 us
   * - power
     - 911
     - not run
     - not run
     - four runs, two at a time: converter with d_cosim (117 s of CPU
       converting, 19 s in power-down) and logic alone on the kit's cells
       (908 s converting, 99 s in power-down), 1143 s of CPU in all; its
       rows hold at tt only
   * - logic_delay
     - 158
     - 161
     - 157
     - synthesised logic alone on the kit's cells, 0.26 us
   * - sampling
     - 189
     - 193
     - 169
     - both sampling switches and arrays, Vcm buffer, 64 held samples
   * - droop
     - 166
     - 168
     - 149
     - front end, drivers and arrays, seven DC conversions
   * - idle
     - not run
     - not run
     - 98
     - front end, drivers and arrays, 100 us idle and two samples
   * - comparator
     - 14
     - 14
     - 14
     - comparator alone: .noise and the hold transient
   * - startup
     - 3
     - 3
     - 3
     - bias with 1 us and 1 ms supply ramps
   * - vcm_loop
     - 1
     - under 1
     - under 1
     - Vcm buffer loop, AC at two loads
   * - fault vcm_miller_to_ground
     - 2 (three corners together)
     -
     -
     - vcm_loop bench on the patched Vcm buffer

The CPU time of signoff/adc.toml sums to about 6030 s, 100.5 minutes, with
the power bench counted by its four runs. The whole of signoff/dac_array.toml
(extraction, DRC, LVS, the array bench at three corners and 20 seeds, and
the layout fault) took 26 s on one job, and the build and the tests about
5 s before the sign-off. ``signoff run signoff/adc.toml`` took 1106 s, and
the whole ``.ci/run`` 1111 s, 18.5 minutes (the shell's ``time`` gave
100.6 minutes of user CPU for the whole run).

The power bench is the longest run at 911 s, within its 20-minute limit.
Its logic record, 908 s of CPU, sets its length: the converter's record
runs beside it and has ended long before the logic's record pauses for the
comparator's decisions (design notes, section 4.2). In an earlier
clean-clone run, before that change, the logic's record waited for the
converter's, and the bench took 1141 s.

2. Budget for the next issue
============================

The next issue adds the real-number model, the linearity bench, the logic
bench with its reset test, the flow and two planted faults. The estimates
below take the block runs of the model as short decks of the kind above
(a front-end transient of five DC inputs as in the droop bench, a
settling transient of drivers, array and Vcm buffer, the comparator's
.noise and an AC run of the array) and the model in Icarus at about
20 s for 65,536 conversions.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Item
     - CPU (min)
     - Basis
   * - model bench
     - 11
     - block runs of about 3.5 minutes at each corner, then 4096 samples
   * - linearity bench
     - 27
     - the same block runs at each corner, then 20 seeds at each of three
       corners, each an AC run of the array and a slow ramp of 65,536
       conversions
   * - model agreement in levels
     - 11
     - the block runs beside the converter's transient at each corner
   * - logic bench and reset test
     - 1
     - Icarus
   * - flow
     - 5
     - the stock OpenROAD flow on about 300 cells
   * - model and logic faults
     - 5
     - the model bench at one corner and the logic bench

That is about 60 CPU minutes, which with the 101 minutes of this run gives
about 161 minutes, under the 200 minutes at which a 2-core machine would
still finish inside CI's 120-minute limit.
