.. ----------------------------------------------------------------------------
.. timing.rst  run time of each bench
.. ----------------------------------------------------------------------------

==============
Bench run time
==============

1. Clean-clone CI run
=====================

The times below come from one run of ``.ci/run`` on a clean clone of the
commit "Make the sampling switch two devices in series with the middle
node held at VDD, drawn compact in 695 um2" (7e368fe, 2026-12-26) on this
machine's eight cores. Each is the time from the creation of the run's
deck (or command) to the last file that the run wrote, taken from its
folder under ``build/signoff/adc/spec``. Every ngspice run uses one thread.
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
     - 862
     - 948
     - 829
     - whole converter, logic through d_cosim, extracted front end and array, 5.1 us, beside the model's block runs, then the model on the eight levels
   * - wake
     - 610
     - 603
     - 608
     - whole converter, logic through d_cosim, extracted front end and array, 5.65 us
   * - power
     - 703
     - not run
     - not run
     - four runs, two at a time: converter with d_cosim and the routed logic alone on the kit's cells; its rows hold at tt only
   * - model
     - 291
     - 321
     - 217
     - block runs, two at a time (the back-to-back held transfer with its four references, settling, comparator, offset, array capacitances, feedthrough), then 4096 samples in Icarus
   * - linearity
     - 1389 (20 runs, at most 103)
     - 1251 (20 runs, at most 74)
     - 1079 (20 runs, at most 59)
     - for each seed, the settling deck, the short front-end deck and the array capacitances with the kit's MIM mismatch, then 72,000 conversions in the Verilator build
   * - logic_delay
     - 283
     - 306
     - 258
     - routed logic alone on the kit's cells, 0.26 us
   * - sampling
     - 421
     - 458
     - 421
     - both extracted switches and arrays, the comparator in reset, Vcm buffer, 64 held samples
   * - droop
     - 352
     - 322
     - 286
     - front end, drivers, arrays and comparator, nine DC conversions and nine short reference conversions
   * - switch_stress
     - 62
     - 68
     - 63
     - both extracted switches and arrays, nine holds of the over-range tone at 1.32 V
   * - feedthrough
     - 3
     - 2
     - 2
     - four extracted switches on cap_cmim, one pair held while its input ramps
   * - idle
     - not run
     - not run
     - 163
     - front end, drivers and arrays, 100 us idle and two samples
   * - comparator
     - 25
     - 22
     - 18
     - extracted comparator alone: .noise and the hold transient
   * - startup, vcm_loop
     - 4, under 1
     - 4, under 1
     - 4, under 1
     - bias with 1 us and 1 ms supply ramps; Vcm buffer loop, AC at two loads
   * - logic, flow
     - under 5 each
     - 
     - 
     - the logic bench and reset test in Icarus; the flow bench reads the reports of the flow that ``make all`` ran

The planted faults of signoff/adc.toml took 319 s after the benches, most
of it the model bench on the patched drivers at three corners. The drawn
blocks' configurations took 544 s (signoff/comparator.toml, most of it the
20 offset seeds of model_offset, run one at a time), 37 s
(signoff/dac_array.toml, with its layout fault) and 58 s
(signoff/sample_switch.toml), one after another beside the converter.
``signoff run signoff/adc.toml`` took 2014 s, and the whole ``.ci/run``
2137 s, 35.6 minutes, for 233.2 minutes of user CPU (the shell's
``time``, the build and the tests included).

2. Against the limits
=====================

The run is past both of its limits on this machine: 5.6 minutes over the
30 minutes, and 33.2 minutes over the 200 CPU minutes at which a 2-core
machine would still finish within CI's 120-minute limit. The longest
single run is the levels bench at ss_cold, 948 s, against 20 minutes. The
overrun is listed in signoff/pending until the sign-off's CPU is cut.

The previous commit (7ad9583) took 1822 s, 30.4 minutes, and 201.9 CPU
minutes in a clean-clone ``.ci/run`` on this machine after this change's
runs, already just past both limits; doc/timing.rst's earlier record of
6dc8567 (1592 s, 176.4 CPU minutes) was taken on a faster machine. A
second clean-clone run of this change's documentation commit (f72f209),
with every figure of values.csv equal, took 2049 s and 224.1 CPU minutes.
The change therefore adds 22 to 31 CPU minutes and 4 to 5 minutes of wall
time. Summed over their corners, the benches moved as below against
7ad9583 (seconds, second run of this change).

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 52

   * - Bench
     - 7ad9583 (s)
     - this change (s)
     - Cause
   * - droop
     - 583
     - 941
     - a short reference conversion beside each of the nine
   * - model
     - 701
     - 870
     - four reference conversions in the held-transfer deck, the
       feedthrough block run
   * - linearity
     - 3370
     - 3628
     - the short deck's 14-period conversions and two more readings
   * - sampling, switch_stress, idle
     - 1414
     - 1608
     - the series switch's devices and middle capacitor
   * - wake, levels, logic_delay, power
     - 5363
     - 5605
     - unchanged benches but for the switch; the spread of the machine's
       load is about 5 %

The linearity bench's short deck reads its droop without a reference,
since references there doubled its CPU at ff_hot (design notes, section
3.16). The overrun is listed in signoff/pending until the sign-off's CPU
is cut. The supply and crossings runs of ``make supply`` and ``make
crossings`` stay outside CI.
