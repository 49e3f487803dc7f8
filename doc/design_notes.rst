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

2. Comparator
=============

2.1 Noise against decision time over corners
--------------------------------------------

The current of the PMOS input pair changes about 25 times between ss_cold
and ff_hot. At ss_cold the pair runs in weak inversion with about 0.5 V of
source-gate voltage and is slow; at ff_hot it is fast, its integration
window shrinks to 0.13 ns and its noise rises. MIM integration capacitors of
38 fF on the drain nodes and a tail narrow enough to limit the ff_hot current
set the balance: 7.57 ns of decision at ss_cold against the 8 ns budget, and
405 uV rms of noise at ff_hot (bench comparator), above the 350 uV target and
below the 600 uV limit. Larger capacitors trade along the same curve
(53 fF: 365 uV and 9.4 ns; 63 fF: 316 uV and 11.9 ns), so the decision
budget was kept.

2.2 Integration window of the noise estimate
--------------------------------------------

The first noise window ended when the latch nodes reached a quarter of the
supply. It was 35 % too long at ff_hot and gave an optimistic 348 uV. The
window now ends at 10 % of the supply on the latch nodes; against scratch
transients with seeded noise over 400 comparisons a corner it agrees within
their confidence ranges (133 ps against 125 ps at ff_hot, 354 against
388 ps at tt, 4.40 against 4.4 ns at ss_cold).

2.3 Simulator stall at a clock edge
-----------------------------------

With ideal supplies the comparator transient at ff_hot stopped with
"timestep too small" at a clock edge. Each bench supply now has 1 Ohm in
series.

2.4 Review finding R1 checked
-----------------------------

With a NAND SR latch in place of the NOR latch the comparator bench counts
10 hold errors at ss_cold and ff_hot; with the NOR latch it counts none.

3. Sampling switch and DAC driver
=================================

3.1 Operating point of the sampling bench
-----------------------------------------

The sampling bench's operating point failed (NaN, "timestep too small")
because the held top plates float at DC. The bench now starts in track and
sets ``rshunt=1e9``, which droops a held sample by less than 3 uV.

3.2 Boost capacitor kicked below ground
---------------------------------------

Released at once when tracking began, the boost capacitor's bottom plate was
kicked about 0.4 V below ground, which put 1.62 V between sample and that
plate. It is now held grounded about 0.3 ns longer by
bottom_hold = NAND(sample, sample_late).

3.3 Cascode drain-source stress
-------------------------------

During the gate discharge the cascode's drain-source voltage reached 1.58 V
with a 2 um cascode over a 2 um pull-down, above the 1.5 V rating. Its source
sits one Vgs below VDD while the gate discharges, so it is now a 16 um
cascode over a 1 um pull-down, and the worst pair is 1.42 V with inputs 10 %
beyond full scale at ss_cold (a scratch deck with lumped arrays).

3.4 SFDR lost to the gate pass device
-------------------------------------

SFDR fell to 67 dB once the pull-down was weakened, because the boost pass
PMOS keeps feeding the gate until the bottom plate is grounded, for longer
at high inputs. A 1.5 um pass device and a 16 um main switch restored it to
80.8 dB at ff_hot (bench sampling).

3.5 Coupling onto weakly driven logic nodes
-------------------------------------------

sample_late was kicked 0.29 V above VDD and hold_mid 0.23 V below ground by
coupling from the boost nodes. The NAND's inputs were swapped, and the delay
is now set by an always-on long NMOS in series rather than a weak pull-up.

3.6 Vcm transmission gate at ss_cold
------------------------------------

At 1.08 V and -40 C a 0.13 um NMOS in the Vcm transmission gate gives about
40 kOhm um, and the PMOS barely conducts at 0.5 V. A 0.30 um NMOS gives about
7 kOhm um, so the NMOS carries the gate and the PMOS is kept small. The MSB
settles within 0.25 LSB in 5.9 ns at ss_cold, against 12 ns allowed (scratch
deck of the front end with VREF through 50 Ohm).

3.7 Gate to substrate voltage of the bootstrapped switch
--------------------------------------------------------

The boosted gate of the main and input switches stands up to 2.15 V above
the substrate at ff_hot with inputs 10 % beyond full scale. The channel is
inverted then, so the oxide itself sees about VDD; the drop to the substrate
lies across the channel's depletion region. The sampling bench prints this as
stress_bulk_v apart from stress_v, which holds gate-source, gate-drain and
drain-source pairs and stays below 1.5 V. A bulk NMOS switch has no cascode
that lowers the gate-to-substrate voltage.

4. Converter and benches
========================

4.1 Operating point of the whole converter
------------------------------------------

The first levels run with every block on transistors stopped in its
operating point ("Transient op failed, timestep too small"): with the
supply present at time zero, the latches of the comparator, the logic's
bridges and the floating Vcm node left ngspice no unique solution. The
whole-converter benches now raise the supply from 0 V in 100 ns with PD
high, as the macro requires of its users, so the operating point is the
trivial one and every latch starts defined.

``signoff run`` still notes for the levels and wake benches that their
operating point converged only through ngspice's transient fallback. With
the supply at 0 V at time zero every node starts near ground, and the
latches are set by the logic's reset once PD crosses its threshold during
the ramp. Every conversion of those runs read back a defined code (the
measurement fails on a bit between the rails), at all three corners. The
note stands in each run's report.

4.2 Run time of the synthesised logic
-------------------------------------

The kit's standard cells, about 300 of them, take about 9 CPU minutes for
each microsecond of transient at tt (logic alone, reltol 1e-4). A power
bench of 5.5 us would have taken most of an hour. The power bench now
averages power-down from 0.3 to 0.5 us, holds START across the release of
PD, and averages the converting current over the one conversion between
the first two READY pulses, which ends its record at 2.5 us.

4.3 Top plates below ground after power-down
--------------------------------------------

In power-down every pair returns to Vcm, which then floats on its
decoupling. The first wake bench at tt took a top plate to 0.18 V below
VSS, beyond the 0.1 V that review finding R5 allows. A clamp to VSS driven
by power-down alone did not cure it: the plate, clamped at 0 V while Vcm
floated near 0.67 V after the supply rose, was pushed to -0.18 V once the
clamp opened and the Vcm buffer pulled Vcm to 0.5 V. The logic now holds
the clamp from power-down until its reset is released and tracks the input
through the wake count, so a top plate is never left floating while Vcm
moves. The own row top_plate_excursion keeps the case.

That run still read -0.167 V at tt (bench wake). A run that saved the
plates placed the minimum 4 ns after the bench's transistor began to
discharge Vcm, which it does at about 0.12 V/ns: the array couples that fall
onto the top plate, and the 0.5 um clamp could not carry the current. The
clamp is now 4 um wide (about 2 fF more on a 3.2 pF plate), and the same
bench, with the same fast discharge, reads 0.077 V at tt. That lowest value
now falls 56 ns into the supply ramp, before PD crosses the logic's input
threshold and resets the registers.

4.4 Simulation hung with a 33-bit logic output
----------------------------------------------

Adding the clamp output made the logic's output vector 33 bits wide, and
the levels and wake benches then ran past their 40-minute limit at tt
without finishing. A 50 ns slice of the levels deck never left time zero.
A two-line d_cosim deck (one clock in, a vector of copies out, Icarus) ran
with 32 outputs and hung with 33, so ngspice's Icarus interface passes at
most 32 output bits. The logic's pd_analog output is PD itself, so the
wrapper drops it and the top feeds the analog blocks' power-down from the
PD pin through the core's digital_buffer; the output vector is 32 bits. The
50 ns slice then ran in 14 s.

4.5 Time reversal reported at ff_hot
------------------------------------

The levels and wake benches at ff_hot ran to the end, but their logs held
one line "Error: time reversal (7.2e-11->6.565e-11) in Icarus Shim VPI!",
and an error in the log voids a run. The clock's first edge came 72 ps into
the supply ramp; the logic had advanced to it when ngspice rejected the
time step and went back to 65.6 ps. The converter decks now start the
clock four periods in, after the supply is up and while PD is still high.
Its edges keep their times, so the wake count and every conversion are
where they were.

4.6 Wake record read with a shifted index
-----------------------------------------

At ss_cold READY rose for 4 ns while the supply ramped. The measurement of
the levels bench already skips a READY edge that comes before the switches
first open, but the wake measurement counted READY edges itself and took
its conversions by index, which the extra edge shifted past the end of the
list (IndexError in the post-script of the wake bench at ss_cold). The wake
measurement now takes each conversion with the time of its READY rise and
picks those after the release by time; tests/test_levels.py holds the case.

5. DAC unit array layout
========================

5.1 Top-plate straps on TopMetal1
---------------------------------

The first cut strapped each column's top plates on TopMetal1 and read
0.104 LSB of layout DNL at tt (bench dac_array of signoff/dac_array.toml),
above its 0.1 LSB row. The extraction gave every Metal3 bottom-plate track
under a strap about 0.17 fF of fringe to the strap's end, whatever its
group, and the Metal4 shield plane did not stop it. Each unit now has its
own TopMetal1 pad, and the columns are strapped on TopMetal2. That fringe
fell below 0.012 fF and the layout DNL to 0.011 LSB at tt.

5.2 Top-plate parasitic above its budget
----------------------------------------

The top plate carries 44.6 fF to nets other than its own bottom plates at
tt, 1.28 % of the 3.49 pF array, against the 1 % of the gain budget
(bench dac_array, tt). With TopMetal1 straps it was 65.2 fF. Most of what
is left is fringe where the straps cross the 0.25 um gaps between bottom
plates down to the Metal4 shield, and the gaps are already near the 0.24 um
minimum space. Halving the crossings would need two units a plate, which
breaks the rule that every unit sees the same surroundings, so the
overrun is kept and the gain error is read on the levels bench with the
extracted array at every corner.

5.3 Coupling between small groups
---------------------------------

With all ten bottom-plate tracks running under every column to their
buses, neighbouring small groups coupled by 0.74 pF (b0 to b1, b0 to bu).
A track whose group has no unit in a column is now tied to the shield plane
there, which brings that coupling to 19.5 fF, against 46.7 fF from b0 to
VSS. Coupling between bottom plates moves charge between driven nets only,
so it changes settling, not the charge balance on the top plate.

5.4 AC drive that stayed at zero
--------------------------------

In the array's AC bench, ``alter @vb8[acmag]`` left the drive at zero
without an error, and every group read 0 fF. ``alter vb8 acmag = 1`` works.

5.5 Density rules outside the deck's default run
------------------------------------------------

Metal5 covers about 90 % of the array, above the kit's 60 % maximum for
Metal5 (M5.k), and the Metal4 shield plane is wider than 35 um with about
2.4 % of openings, below the slit density of rule Slt.i. signoff's DRC of
the array runs without the density rules (the configuration does not set
``density``, since the array is not a finished tile), so neither is
checked. Both must be met where the array is placed in the macro, by fill
exclusion and slits of the shield plane.
