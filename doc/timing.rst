.. ----------------------------------------------------------------------------
.. timing.rst  run time of each bench
.. ----------------------------------------------------------------------------

==============
Bench run time
==============

1. Clean-clone CI run
=====================

The times below come from one run of ``.ci/run`` on a clean clone of the
commit "Drop an unused variable and imports of the model and its benches"
(7ff5534, 2026-12-25) on this machine's eight cores. Each is the time from
the creation of the run's deck (or command) to the last file that the run
wrote, taken from its folder under ``build/signoff/adc/spec``. Every ngspice
run uses one thread, and ``signoff run`` ran seven jobs of signoff/adc.toml
beside one of signoff/dac_array.toml. The power, levels and model benches
each run two ngspice processes in their one job, so at times more runs
than cores shared the machine, and a time below includes that slowing.
The command benches print the CPU time of each of their ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 52

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - What it simulates
   * - levels
     - 644
     - 694
     - 622
     - whole converter, logic through d_cosim, extracted array, 5.1 us
       (585, 636 and 552 s of CPU), beside the model's block runs (180,
       191 and 173 s of CPU), then the model on the eight levels
   * - wake
     - 477
     - 506
     - 408
     - whole converter, logic through d_cosim, extracted array, 5.65 us
   * - power
     - 630
     - not run
     - not run
     - four runs, two at a time: converter with d_cosim (109 s of CPU
       converting, 16 s in power-down) and the routed logic alone on the
       kit's cells (627 s converting, 118 s in power-down), 870 s of CPU in
       all; its rows hold at tt only
   * - model
     - 196
     - 156
     - 124
     - block runs, two at a time: front end at seven DC inputs (112 to
       135 s of CPU), settling (26 to 31 s), comparator (14 s), offset
       (7 s) and array capacitances (2 to 3 s), then 4096 samples in
       Icarus
   * - linearity
     - 657 (20 runs, at most 40)
     - 682 (20 runs, at most 38)
     - 569 (20 runs, at most 34)
     - for each seed, the settling deck and the array capacitances with
       the kit's MIM mismatch, then 72,000 conversions in the Verilator
       build
   * - logic_delay
     - 235
     - 254
     - 216
     - routed logic alone on the kit's cells, 0.26 us
   * - sampling
     - 254
     - 264
     - 225
     - both sampling switches and arrays, Vcm buffer, 64 held samples
   * - droop
     - 140
     - 135
     - 126
     - front end, drivers and arrays, seven DC conversions
   * - idle
     - not run
     - not run
     - 103
     - front end, drivers and arrays, 100 us idle and two samples
   * - comparator
     - 16
     - 16
     - 15
     - comparator alone: .noise and the hold transient
   * - startup
     - 4
     - 3
     - 3
     - bias with 1 us and 1 ms supply ramps
   * - vcm_loop
     - under 1
     - 1
     - under 1
     - Vcm buffer loop, AC at two loads
   * - logic, flow
     - under 5 each
     -
     -
     - the logic bench and reset test in Icarus; the flow bench reads the
       reports of the flow that ``make all`` ran (69 s of stages)
   * - fault driver_mid_gate_short
     - 131
     - 148
     - 131
     - model bench on the patched drivers
   * - faults vcm_miller_to_ground, emcs_reversal_wrong_pair
     - under 2 each
     -
     -
     - vcm_loop bench at three corners, logic bench

The CPU time of signoff/adc.toml sums to about 9,460 s, 158 minutes, with
the command benches counted by their runs. The whole of
signoff/dac_array.toml (extraction, DRC, LVS, the array bench at three
corners and 20 seeds, and the layout fault) took 48 s on one job, and the
build (the flow, the Verilator build of the model, the layout) and the
tests about 110 s before the sign-off. ``signoff run signoff/adc.toml``
took 1477 s, and the whole ``.ci/run`` 1594 s, 26.6 minutes (the shell's
``time`` gave 158.9 minutes of user CPU for the whole run).

2. Against the limits
=====================

The whole run stays inside its 30 minutes by 3.4 minutes, and its CPU sum
inside the 200 minutes at which a 2-core machine would still finish within
CI's 120-minute limit by 41 minutes. The longest single run is the levels
bench at ss_cold, 694 s, against 20 minutes. The planted faults run once
the benches have ended, and the model bench's fault, at about 150 s a
corner, sets the last four minutes of the run. The power bench, the
longest run before its converting logic record went to reltol 1e-3
(design notes, section 4.2), took 630 s.
