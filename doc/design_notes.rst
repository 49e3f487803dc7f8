.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=============
Design notes
=============

Each failure met while the blocks and benches were built is kept here with
its cause and its fix. Figures name the bench and corner that gave them.

1. Vcm buffer and bias
======================

1.1 Slow wake of the Vcm buffer
-------------------------------

With the first stage's output parked at VDD in power-down, the tail current
had to discharge the Miller capacitor before Vcm could move, and Vcm took
1.03 us to come within 20 mV of its final value at ss_cold (a scratch wake
deck of the buffer alone). A boost sink of three times the tail current now
pulls the first stage down while Vcm is below an NMOS threshold and turns
itself off above it. Vcm then settles within 20 mV in 0.31 us at ss_cold.
No pin was added.

1.2 Phase margin with the DAC load
----------------------------------

With a 4 kOhm zero resistor the phase margin was 62 to 64 deg with the heavy
DAC load (bench vcm_loop). A 10.4 kOhm resistor moves the zero near 8 MHz in
the left half plane and gives 76 to 77 deg at tt, ss_cold and ff_hot. The
margin hardly changes for a DAC gate resistance between 100 and 900 Ohm.

1.3 The bias starts on leakage alone
------------------------------------

In weak inversion with K = 4 the zero-current state of the beta multiplier
is unstable in the models, so the core starts even without its start-up
branch, given time. The startup bench therefore reads the 1 us ramp 200 ns
after the supply settles, the start-up time allowed. With the start-up
device removed it then reads a ratio of 0.0027 at ss_cold and fails its row.
At tt and ff_hot the core starts within that window even without the branch,
so the bench cannot show a dead start-up branch there.

1.4 Vcm steps up when power-down is entered
-------------------------------------------

Clamping the first stage to VDD in power-down couples about 90 mV onto Vcm
through the Miller capacitor, and Vcm then floats. At ff_hot it leaks to
about 0 V within 50 us. This bears on the top-plate excursion of review
finding R5, which the wake bench prints.

2. Converter and benches
========================

2.1 Operating point of the whole converter
------------------------------------------

The first levels run with every block on transistors stopped in its
operating point ("Transient op failed, timestep too small"): with the
supply present at time zero, the latches of the comparator, the logic's
bridges and the floating Vcm node left ngspice no unique solution. The
whole-converter benches now raise the supply from 0 V in 100 ns with PD
high, as the macro requires of its users, so the operating point is the
trivial one and every latch starts defined.

2.2 Run time of the synthesised logic
-------------------------------------

The kit's standard cells, about 300 of them, take about 9 CPU minutes for
each microsecond of transient at tt (logic alone, reltol 1e-4). A power
bench of 5.5 us would have taken most of an hour. The power bench now
averages power-down from 0.3 to 0.5 us, holds START across the release of
PD, and averages the converting current over the one conversion between
the first two READY pulses, which ends its record at 2.5 us.
