.. ----------------------------------------------------------------------------
.. timing.rst  run time of each bench
.. ----------------------------------------------------------------------------

==============
Bench run time
==============

1. Clean-clone CI run
=====================

The times below come from one run of ``.ci/run`` on a clean clone of the
commit "Hold the comparator in reset in the model's back-to-back
held-transfer deck" (6dc8567, 2026-12-25) on this machine's eight cores.
Each is the time from the creation of the run's deck (or command) to the
last file that the run wrote, taken from its folder under
``build/signoff/adc/spec``. Every ngspice run uses one thread.
``signoff run`` ran eight jobs of signoff/adc.toml beside one job that
signed off signoff/comparator.toml, signoff/dac_array.toml and
signoff/sample_switch.toml one after another. The power, levels and model
benches each run two ngspice processes in their one job, so at times more
runs than cores shared the machine, and a time below includes that
slowing.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 52

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - What it simulates
   * - levels
     - 669
     - 719
     - 651
     - whole converter, logic through d_cosim, extracted front end and array, 5.1 us, beside the model's block runs, then the model on the eight levels
   * - wake
     - 468
     - 464
     - 457
     - whole converter, logic through d_cosim, extracted front end and array, 5.65 us
   * - power
     - 558
     - not run
     - not run
     - four runs, two at a time: converter with d_cosim and the routed logic alone on the kit's cells; its rows hold at tt only
   * - model
     - 210
     - 214
     - 141
     - block runs, two at a time (the back-to-back held transfer, settling, comparator, offset, array capacitances), then 4096 samples in Icarus
   * - linearity
     - 1138 (20 runs, at most 97)
     - 971 (20 runs, at most 52)
     - 860 (20 runs, at most 46)
     - for each seed, the settling deck, the short front-end deck and the array capacitances with the kit's MIM mismatch, then 72,000 conversions in the Verilator build
   * - logic_delay
     - 238
     - 260
     - 222
     - routed logic alone on the kit's cells, 0.26 us
   * - sampling
     - 319
     - 323
     - 312
     - both extracted switches and arrays, the comparator in reset, Vcm buffer, 64 held samples
   * - droop
     - 193
     - 172
     - 149
     - front end, drivers, arrays and comparator, nine DC conversions
   * - switch_stress
     - 48
     - 49
     - 43
     - both extracted switches and arrays, nine holds of the over-range tone at 1.32 V
   * - idle
     - not run
     - not run
     - 111
     - front end, drivers and arrays, 100 us idle and two samples
   * - comparator
     - 20
     - 20
     - 19
     - extracted comparator alone: .noise and the hold transient
   * - startup, vcm_loop
     - 4, under 1
     - 4, under 1
     - 3, under 1
     - bias with 1 us and 1 ms supply ramps; Vcm buffer loop, AC at two loads
   * - logic, flow
     - under 5 each
     - 
     - 
     - the logic bench and reset test in Icarus; the flow bench reads the reports of the flow that ``make all`` ran

The planted faults of signoff/adc.toml took 213 s after the benches, most
of it the model bench on the patched drivers at three corners. The drawn
blocks' configurations took 492 s (signoff/comparator.toml, 753 s of it
the 20 offset seeds of model_offset at up to 87 s each, run one at a time),
34 s (signoff/dac_array.toml, with its layout fault) and 38 s
(signoff/sample_switch.toml), one after another beside the converter.
``signoff run signoff/adc.toml`` took 1488 s, and the whole ``.ci/run``
1592 s, 26.5 minutes, for 176.4 minutes of user CPU (the shell's
``time``, the build and the tests included).

2. Against the limits
=====================

The whole run stays inside its 30 minutes by 3.5 minutes, and its CPU sum
inside the 200 minutes at which a 2-core machine would still finish within
CI's 120-minute limit by 23.6 minutes. The longest single run is the
levels bench at ss_cold, 719 s, against 20 minutes.

The clean-clone CI run of the commit before it, with the model's
back-to-back deck clocking the comparator, took 1874 s and 201.2 minutes
of user CPU, past both limits. That deck runs nine times in a run (the
model and levels benches and the model's planted fault at three corners),
and holding its comparator in reset took it from about 190 s to 112 s of
CPU a corner (design notes, section 6.9). The supply and crossings runs of
``make supply`` and ``make crossings`` stay outside CI: each supply run
took 17 to 30 minutes of CPU, three runs a corner.
