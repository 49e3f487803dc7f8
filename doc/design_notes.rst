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
budget was kept. The drawn comparator's wiring later took that budget, and
section 2.5 cut the capacitors to about 16 fF.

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

2.5 Drawn comparator
--------------------

The input pair is drawn in one row, dummy, A, B, B, A, dummy, each device
two 5 um fingers, with the integration capacitors and the latch mirror
images about the pair's axis. Four faults were met on the way to the
configuration signoff/comparator.toml (development runs of its bench
comparator, extracted):

* The first drawing failed DRC (pSD gaps between fingers, Metal3 and
  Metal4 minimum area, nBuLay spacing between ntaps, a Metal1 notch) and
  LVS, because the tail's PCell takes w as the total of its two fingers.
* At ss_cold the first extraction counted three hold errors and found no
  1 mV decision. The drain and latch nets coupled unequally (drain_p to
  latch_p 3.36 fF against 2.52 fF on the other side, clk_b to latch_n
  2.64 fF against 1.20 fF), a systematic offset of 6 mV at tt that was 0
  with the wiring capacitance removed. The pair's orientation, a clock
  inverter split into mirrored halves, grounded shields and drain tracks
  beside the PMOS row cured it.
* At ff_hot three hold errors remained, because latch_p ran on the lower
  channel track across the whole width. latch_p and latch_n now swap
  tracks at the axis, and the systematic offset at tt fell to 0.2 mV.
* With the 38 fF capacitors of section 2.1 the extracted comparator took
  10.29 ns to decide at ss_cold, against the 8 ns of the own row: about
  9 fF of wiring on each drain node and 8 fF on each latch node (1.3 and
  1.9 ns of it, from scratch copies of the extraction). Moving the NOR
  latch beside the axis and spacing the latch tracks was not enough, so the
  capacitors went from 5 um to 3.2 um a side (about 16 fF): 7.23 ns at
  ss_cold, with 448 uV rms of noise at ff_hot against the 600 uV row
  (3.8 um gave 8.14 ns, 3.4 um 7.54 ns).

The offset bench searched only +-0.8 mV with a staircase, so 14 of 20
mismatch seeds printed nothing. It now bisects each threshold over
+-20 mV, and at tt over 20 seeds of the kit's mismatch the offset has a
mean of 0.12 mV and a sigma of 2.91 mV, 1.49 LSB (bench model_offset,
signoff/comparator.toml, development run). A reading of -3 nV on q was
first taken for no reading at all; the test is now a threshold at
-0.5 V.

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

3.8 Droop of the held plates
----------------------------

The open main switch leaks by subthreshold conduction on the side whose
input lies below its plate, with its gate at 0 V and its source near 0 V at
the trough of a -1 dBFS input at ff_hot's 0.45 V common mode. The droop
bench, which converts seven DC inputs with the plates moved by the EMCS
rule, read 1.07 LSB at ff_hot with the 16 um switch in two fingers (extracted
array). A longer channel leaks more in this kit (at 16 um, ff and 85 C: 23,
35, 58 and 73 nA at 0.13, 0.15, 0.18 and 0.2 um), so the length was kept.
Narrow fingers leak less per micron: 8 um in eight 1 um fingers leaks
6.4 nA against 23 nA for 16 um in two fingers, for about 2.4 times the
on-resistance. With that switch the droop bench reads 0.0005, 0.0026 and
0.218 LSB at tt, ss_cold and ff_hot.

The first versions of the bench counted the unsettled return of every pair
to Vcm as droop. When all nine pairs return at once, Vcm dips by 27 mV at
ss_cold and needs about 1.5 cycles to recover. The second reading is
therefore taken at the end of cycle 15, with every pair back at Vcm since
cycle 13, which spans 464 ns against the 321 ns from the first comparison
to the last, so the figure errs high. A start with the plates clamped to
0 V pulled common-mode charge through the drivers and left Vcm 41 mV low
at the first reading, so each run now starts with the plates at the input.

3.9 Sampled SFDR at ff_hot and after the droop fix
--------------------------------------------------

With the 16 um switch, SFDR was 91.8 dB at tt and 81.0 dB at ff_hot. Short
runs of the sampling deck at ff_hot showed a clean input node (97.4 dB) and
a clean tracked plate just before the hold (98.3 dB). The third harmonic
comes from the step of the held sample as the switch opens, -80.4 dBc at
ff_hot against -91.1 dBc at tt. At 31.25 kHz that step falls to
-92.6 dBc, so at ff_hot the opening instant depends on the slewing input.
Moving the common mode from 0.45 to 0.5 V gives 84.8 dB, so about 3.4 dB of
the loss comes from the trough reaching 4 mV.

The narrower switch makes the opening step worse, and the sampled SFDR
fell to 77.0, 75.1 and 78.9 dB at tt, ss_cold and ff_hot (bench sampling,
extracted array). The step is static, since it appears with a 31.25 kHz
tone too, and it is set by width (at tt, 16 um in eight fingers gives
90.9 dB, 8 um in two fingers 80.7 dB). A narrower boost-to-gate PMOS, a
stronger or weaker gate pull-down and a larger boost capacitor did not
recover it.

The step came from the device input, which ties the boost capacitor's
bottom plate to the input while tracking. The bottom plate is grounded
while the gate is still high, so input draws charge from the signal through
its source resistance as the main switch opens. At 2 um that kick reached
68 mV at mid-scale through 200 Ohm at tt. At 1 um, one finger, the sampled
SFDR is 90.6, 81.6 and 92.2 dB at tt, ss_cold and ff_hot, with a switch
stress of 1.342, 1.344 and 1.405 V (development runs of the sampling bench
of the adc configuration, one corner each, extracted array, real Vcm buffer
and bias). Narrower than 1 um the gate stands more than 1.45 V above the
grounded plate in that moment, so 1 um was kept.

3.10 Levels error at ff_hot
---------------------------

The 1.43 LSB levels error at ff_hot, against 0.57 LSB at tt (the first
converter, 16 um switch, schematic array), was traced with the droop deck
at the eight level inputs. At the first comparison the held samples lie on
a line within 0.04 LSB. By the last comparison the +-0.9 V levels had
drooped outward by 1.48 LSB at ff_hot (0.01 LSB at tt), because the low
input side sits near 0 V, and that bends the endpoint line by up to
1.04 LSB. Converting the held samples with ideal decisions and a fitted DAC
gain gives all eight tt codes and six of the eight ff_hot codes, so the
rest of the 1.43 LSB comes from a one-code difference at two levels that
these front-end runs do not contain. The comparator and logic timing are
not tested by them.

3.11 Operating point of the front-end decks at ss_cold
------------------------------------------------------

With the 1 um input device, the droop bench at ss_cold stopped at its fifth
input (0.3 V): gmin and source stepping failed, and every node of the Vcm
buffer and the bias stood at NaN ("trouble with node vref"). A run of that
input alone failed the same way, so it was no state left by the earlier
inputs. Either a node set of Vcm at half the reference or ngspice's KLU
solver let the operating point converge, to the same held sample within
2 uV. The droop, idle and sampling decks, which start from an operating
point with the Vcm buffer and bias awake, now set Vcm to half the reference
as a guess for the operating point only.

3.12 Switch stress at the over-range crossing
---------------------------------------------

The switch_stress row read a -1 dBFS tone at each corner's own common mode.
The switch_stress bench drives a tone 10 % beyond full scale (0.55 V a side)
at 0.55 V common mode and 1.32 V at every corner's process and temperature.
On the first switch it read 1.531 V at ss, -40 C, 1.32 V (bench
switch_stress, ss_cold with the row's supply and common mode, adc
configuration, development run). The worst pair was not the cascode
(1.473 V) but the input device: at the hold the boost capacitor's bottom
plate was grounded before the gate fell, and the boost pass device stops
conducting about a threshold above VDD, so the gate stood that far above
the grounded plate. A stronger pull-down alone did not help: at 4 um it
loaded sample_b (1.516 V), and at 1 um the gate fell too slowly
(1.572 V). The gate now falls through a diode-connected device in parallel
with an upper cascode, over a lower cascode and a 2 um pull-down, and the
sample_b inverter is twice as wide, so the discharge starts ahead of the
plate. The worst pair is then the boost pass device's gate to source,
1.485 V at ss_cold on the schematic (1.415 V at tt, 1.397 V at ff_hot).
The wider inverter cost sampled SFDR, from 90.5 to 81.7 dB at tt and from
92.2 to 83.2 dB at ff_hot (bench sampling, schematic switch, development
runs), well above the specification's 68 dB.

3.13 Droop at the ends of the input range
-----------------------------------------

The droop deck now converts nine inputs, out to +-1.0 V, where the low
input lies 50 mV below ground at 0.45 V common mode. At ff_hot it reads
1.25 LSB at -1.0 V against the own row's 0.5 LSB, and 0.218 LSB at
+-0.8913 V (bench droop, ff_hot, adc configuration, development run). The
cause is the open main switch, whose source (the input) falls below its
grounded gate while the plate converges to about 0.44 V. Three remedies
were tried on the switch in scratch decks at ff_hot and -1.0 V:

* two main switches in series with the middle node pulled towards VDD
  while open;
* the same with the middle node pulled towards ground;
* stacked power-down clamps in place of the single clamp.

With the middle held, both plates tracked a reference switch whose gate
was held at -0.3 V to within 0.02 mV up to the last comparison, so the
series switch cures the leak during the conversion. The droop deck still
read 1.1 to 1.4 mV with it, because it takes its second reading after every
pair has returned to Vcm. That return puts the low plate back near
-0.056 V for about 2.5 cycles, and the held middle node then leaks into
it, a phase that a real conversion never reaches before it samples again.
The series switch also needs about six more devices, a 20 um boost
capacitor and gives 193 to 349 ohm at ss_cold, so it was not adopted. The
row stays open at ff_hot in signoff/pending with its best figure, until
the deck reads the held charge at the last comparison and the series
switch is drawn. Both came later (sections 3.15 and 3.16).

3.14 Drawn switch
-----------------

The first layout ran the sample and sample_b tracks side by side, with
12 fF between them, and every rising edge of sample kicked sample_b to
1.58 V, past the 1.5 V of the switch's own row. One free track now lies
between neighbours, with sample between static tracks, and the row reads
1.45 V (configuration sample_switch, development run). A long gate track
from the pass devices to the main switch first gave a sampled SFDR of
70.4 and 72.7 dB at ss_cold and ff_hot with the extracted switch; with
every device on the boosted gate beside the main switch it reads 74.1 dB
at both (bench sampling, development runs with the switch's extraction),
against 81.3 and 83.2 dB on the schematic.

3.15 Series switch
------------------

Each side's main switch is now two devices in series, xmain_input from the
input to a middle node and xmain_top from the middle node to the plate,
with one boosted gate. While the switch is open a PMOS holds the middle
node at VDD, so the plate's device has its gate at least a plate voltage
below its source and the input's device leaks into the middle node only.
The hold turns on a few nanoseconds after sample falls, through a delay
with a long PMOS, so that it never feeds the plate through a switch still
conducting.

The first schematic read 1.70 V of switch stress at ss_cold on the
over-range tone (switch_alone, development run). The gate's fall coupled
the floating middle node down to -0.38 V at the hold through both devices'
overlap, which turned the plate's device back on, and its rise at the
start of tracking lifted the middle node to 2.0 V. A 10 um square cap_cmim
from the middle node to VSS holds it within -0.07 and 1.39 V. The two
devices then loaded the gate three times as much as the single device, the
gate fell later and the input device stood 1.500 V above the grounded boost
plate. A gate discharge half as wide again (diode and upper cascode 6 um,
lower cascode 12 um, pull-down 3 um) and a sample_b inverter half as wide
again brought it to 1.454 V. Two 10 um main devices in place of 12 um
gave 1.481 V and were not kept.

The plate's device still leaks from the held middle node while its plate
sits below ground, which happens at the ends of the range at ff_hot until
the first move lifts the low plate, half a cycle after the first
comparison. With 12 um devices in 2 um fingers the droop read 0.27 LSB at
ff_hot and -1.0 V. The plate's device is now 8 um in 1 um fingers, which
leak less per um, and the input's 16 um in 2 um fingers. The droop reads
0.18 LSB there and the sampled SFDR rose from 81.0 to 83.2 dB at ss_cold
(85.2 dB at ff_hot), since the smaller device on the plate injects less
charge. The boost capacitor grew from 14.1 to 18 um square for the larger
gate. Figures of this section come from development runs of the droop and
sampling benches of the adc configuration with the schematic switch and
the extracted array and comparator, and of switch_alone on the schematic.

3.16 Droop read at the last comparison
--------------------------------------

The droop deck took its second reading after every pair had returned to
Vcm, in a phase that no conversion reaches before it samples again. With
the series switch the low plate then sits below ground for 2.5 cycles and
the held middle node leaks into it, 2.0 LSB at ff_hot and -1.0 V, while the
change up to the last comparison is under 0.2 LSB. The deck now reads the
held sample at the first and at the last comparison and subtracts the
change of a reference conversion of the same input. A first reference,
with the inputs moved to vicm after the hold, was blind to the series
switch's own leak, which flows from the middle node and not from the
input. The reference therefore converts at half the supply as common mode,
where no plate falls below 40 mV, with every pair moved at once to the
conversion's final state. At tt, where nothing leaks, the two runs part by
at most 0.024 LSB over the nine inputs, the resolution of the figure. The
reading after the return is printed as a residue only.

The model's held-transfer deck (benches/held_chain.py) reads the same way.
Each conversion now takes the converter's 14 periods, and one reference
conversion a magnitude of input runs after the chain in 7 periods, so the
model's droop spans the nine periods from the first comparison to the last.
The linearity bench's short deck moves every pair at once, so its plates
stand still but for that one move, and its droop is read in two stretches
without a reference: up to the move, and from the settled plates to the
last comparison, whose rate also stands for the 2.5 periods of settling
between. References there had doubled its CPU at ff_hot, from 14 to 30 s a
seed, which the 60 runs of a CI run could not afford.

3.17 Series switch drawn compact
--------------------------------

The series switch is drawn in 31.7 by 21.9 um (695 um2 against 2,905 um2
for the one-row drawing). Three rows of the kit's transistors lie under the
two MIM capacitors, and every net runs on short Metal3 tracks over its own
row and changes rows on Metal4 straps. The bottom row carries the two main
devices at the right edge, at the top-plate pin, with the NMOS on the
boosted gate to their left under the boost capacitor, whose Metal5 bottom
plate covers them. The middle row holds the PMOS of the switch's logic and
the boost_top well with top_pass and charge_top. The top row holds the
logic's NMOS, the release chain and the middle hold, under the middle
capacitor, whose bottom plate is tied to VSS. The input enters at the left
edge on the lowest track and ends at the input device. The top plate's
strips leave the main device and the clamp downwards, to one track below
the row that runs to the right edge, so no input wiring lies beside or
under the top net and no track crosses the block.

Two tracks first lay beside sample and were kicked by it at every edge:
release_b, which took the release chain to 1.484 V, and gate_drive, which
took top_pass to 1.464 V. Both were moved away, and the switch's own row
reads 1.448 V at ss_cold against 1.453 V for the schematic in the same
deck (configuration sample_switch, development run).

The extraction gives the top net 2.3 fF of wiring against 9.0 fF before,
0.003 fF of it to vin against 6.2 fF, and the boosted gate 3.7 fF to nets
that do not move with it against 7.9 fF. The held switch loads the top
plate with 10.1 fF at ff_hot in an AC run of the extracted cell (16.8 fF
for the one-row drawing in the same run, 7.0 fF for the schematic
devices, of which about 4.5 fF is the plate's main device and 2.5 fF the
clamp). The 6 fF aimed at is therefore out of reach with these two
devices at their sizes, and is not met.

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
bench of 5.5 us would have taken most of an hour, and the first split of it
(2.5 us of the whole converter with the logic on the kit's cells) took
51 minutes in CI (review finding R11).

The power bench is now a command bench of four single-threaded ngspice
runs, two at a time. The converter runs with the logic through d_cosim,
whose logic draws nothing; the synthesised logic runs alone on the kit's
cells, under the same supply, CLK, START and PD, loaded by the
digital_buffer inputs that it drives, with those buffers on a supply of
their own. Each half has a power-down record (0.5 us, PD high, averaged
from 0.3 to 0.5 us) and a converting record that ends after the first
conversion. The logic's converting record replays the comparator output of
the converter's record, so it takes the same decisions; the bench fails if
the two records convert from different clock edges or to different codes.
At first the logic's converting record started only once the converter's
record had ended, and in the clean-clone CI run of the commit "Split the
power bench into side-by-side analog and logic runs" the bench took 1141 s
(141 s of converter, then 997 s of logic), against its 20-minute limit.
Both converting records now start together. The logic's record pauses at
1 us, before the first START is taken, waits for the converter's record,
and resumes with the comparator's output in place of its low q (ngspice's
stop, alter and resume).
The macro's current is the sum of the converter's VDD and VREF current and
the logic's VDD current. At tt (development run of the power bench, adc
configuration, extracted array) it read 135.96 uA converting (56.97 uA
analog supply, 13.07 uA reference, 65.92 uA logic) and 0.456 uA in
power-down (0.399 uA of it the logic), in 901 s of wall time and 1007 s of
CPU: the logic's converting record alone took 791 s.

The routed netlist of the stock flow has 451 cells instead of 313, with 17
clock buffers, 33 clock inverters, 72 repair buffers and three hold cells.
On it the logic's converting record took 1290 s at reltol 1e-4 (power
bench at tt, development run), past the 20 minutes that one run may take.
At reltol 1e-3 the same record took 617 s and converted to the same code
(668), with 76.7 uA of logic current in the conversion window against
75.4 uA, so that record alone runs at 1e-3, 1.7 % high against a limit
that it meets by more than a factor of two. The power-down records, whose
row has the smaller margin, keep 1e-4.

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

4.7 Logic delay at the slow corner
----------------------------------

Every converter run gave the logic 10 ps of delay (review finding R16). The
logic_delay bench runs the synthesised logic alone on the kit's cells, with
the D input of each output register (up, dn, track_end, compare_window)
cut to a source that changes 5 ns after every rising edge, so that each
output moves at every other falling edge without a whole conversion's
worth of sequencing. Every output is loaded by the digital_buffer that it
drives in the converter. From the last clock crossing before each output's
crossing (development runs of the logic_delay bench, adc configuration):

.. list-table::
   :header-rows: 1

   * - Corner
     - up, dn (ns)
     - comp_clk (ns)
     - sample (ns)
   * - tt
     - 0.80
     - 0.85
     - 1.95
   * - ss_cold
     - 1.32
     - 1.37
     - 3.15
   * - ff_hot
     - 0.60
     - 0.62
     - 1.35

up and dn come from registers on the falling edge, and comp_clk is the
gated clock ANDed with the compare window, so the two reach the array and
the comparator within 0.06 ns of each other at every corner: the half
period in which a pair settles before the next comparison is nearly whole.
What the delay takes is the comparator's time, from comp_clk rising to the
falling edge at which the logic registers q. The converter decks now give
d_cosim 3.5 ns for every output at every corner, more than the slowest
output at ss_cold, which leaves the comparator 14.4 ns against its 7.57 ns
decision time at 1 mV at ss_cold. The own row logic_delay holds the cells'
slowest output to the 3.5 ns, and the model's settling deck starts every
move 3.5 ns after its clock edge too (section 6.1).

The first logic_delay run at ss_cold did not finish in its 20 minutes with
ngspice's default Sparse 1.3 solver, against 3 minutes at tt. The first
60 ns of the deck took 33 s with KLU and more than 150 s with Sparse 1.3,
with the same delays at tt to 0.1 ps, so the deck selects KLU.

4.8 Operating point of the wake deck
-----------------------------------

Section 4.1 left the levels and wake decks to ngspice's transient
fallback at time zero, where the supply is at 0 V while VREF and the
inputs are already up. An operating-point run of the wake deck alone at tt
shows why Newton's method fails there: VREF forward-biases the drivers'
PMOS wells into the unpowered VDD (VREF settles at 0.876 V behind its
50 Ohm), and the floating plates and latch nodes have no path to ground.
Gmin and source stepping both failed. A shunt of 1 Gohm on every node
(``.option rshunt``) let the operating point converge directly, but
moved the wake bench's codes at tt from 200 to 202, so that value was
dropped. With 1 Tohm the operating point converges directly too, the log
holds no "Transient op" line, and the codes are those of the fallback
(first and settled code 200 at tt, ss_cold and ff_hot, bench wake,
development runs, adc configuration). The lowest top-plate voltage during
the supply ramp moves with the start, from -0.031 to -0.053 V at tt,
inside the 0.1 V of the own row top_plate_excursion (-0.030 V at ss_cold
and -0.036 V at ff_hot).

4.9 Supply and ground bounce at the decisions
---------------------------------------------

Every converter deck feeds VDD and VSS from ideal sources, while VSS is
the DAC's low reference and the logic draws its charge at the clock edges
that start each comparison. The supply bench (``make supply``, outside CI)
runs the levels deck with each rail through a bond wire and package trace
(0.3 Ohm, 1.5 nH) to a pad, 200 pF of the chip's decoupling with 2 Ohm in
series across the pads, and 2 Ohm of grid to the macro's pin, and it
replays the routed logic's supply current from the power bench's
cell-level record at tt on the macro's rails (38.6 pC a conversion). It
compares the comparator's differential input at every decision with that
of the same deck with the rails shorted. The power bench's logic record
does not run at ss_cold, where the comparator's output moves during the
supply ramp before the logic's run pauses for it, so both corners replay
the tt record, which at 1.2 V draws about a tenth more charge than the
logic would at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest shift at a decision (LSB)
     - Codes of the eight levels, rails shorted
     - Codes, package and grid
   * - tt
     - 0.311
     - 43 177 311 445 579 712 846 980
     - 43 177 311 445 579 713 846 980
   * - ss_cold
     - 0.394
     - 43 177 311 445 579 713 847 980
     - 43 177 311 445 579 713 847 981

(bench supply, adc configuration with the extracted switch and array,
schematic comparator, development runs.) Both shifts exceed the 0.25 LSB
set for them, so the logic gets a supply pair of its own, VDDD and VSSD,
with the same package, decoupling and grid, and the logic-to-analog
buffers stay on VDD. The bench now runs three decks at each corner: rails
shorted, the logic on VDD and VSS, and the logic on VDDD and VSSD. Its
rerun with the extracted switch, comparator and array and the power
record of the drawn comparator (development runs of ``make supply``'s
bench, adc configuration) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest shift, logic on VDD and VSS (LSB)
     - Largest shift, logic on VDDD and VSSD (LSB)
     - Codes moved of eight, shared / own pair
   * - tt
     - 0.314
     - 0.155
     - 0 / 4
   * - ss_cold
     - 0.372
     - 0.148
     - 1 / 0

The shift is compared only in conversions whose codes agree with the
shorted run, since one different decision moves every later comparison.
With the logic's own pair the largest shift falls below the 0.25 LSB at
both corners. At tt four of the eight codes still moved by one with the
own pair, all outwards (42, 176, 310 and 981 against 43, 177, 311 and
980), which the shift leaves out. The analog blocks' own current, the
drivers' above all, still flows through the package on VSS, the DAC's low
reference, and was not separated from the logic's in these runs. With
0.5 Ohm in series with the chip's decoupling the package rang at about
200 MHz after every clock edge, and the first run took more than 40
minutes; with 2 Ohm each run takes 17 to 30 minutes of CPU.

4.10 Comparator powered up high in the power bench
--------------------------------------------------

In the clean-clone CI run of the commit "Hold the comparator in reset in
the sampling deck" the power bench stopped at tt: the drawn comparator's q
rose at 57 ns, while the supply ramps with PD high, and the bench refused
a comparator that moves before the logic's run pauses at 1 us. The same
had stopped it at ss_cold with the schematic comparator. While PD is high
the logic holds its registers in reset and never samples q, so the replay
now holds q at its level at PD's release, and a move between the release
and the pause still stops the bench. The power bench at tt then read
146.6 uA converting and 0.475 uA in power-down (development run, adc
configuration).

4.11 Comparator clocked in the sampling deck
--------------------------------------------

With the comparator in place of its 18 fF estimate and clocked at 28 MHz
through the whole 32.5 us record, the sampling deck ran more than 30
minutes at ss_cold without finishing, against about 4 minutes before. The
switches open while comp_clk is low, so the deck now holds the comparator
in reset, which loads the top plates as at the sampling instant.

4.12 Logic run stopped on a time step
-------------------------------------

With the series switch's decisions replayed, the power bench's converting
logic run (reltol 1e-3, KLU) stopped at 1.47 us with "timestep too small"
on an inner node of the routed logic at tt (development run with the
schematic switch). The same deck without the pause for the comparator's
record ran through, and the stop came back exactly with the pause, so the
failure is a property of the solver's path, not of the logic. A 1 Tohm
shunt on every node (rshunt) let the run finish, and the converting run
now carries it. It draws at most a few nA against the logic's 76 uA.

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

Variants of the layout script, each extracted by the dac_array bench at tt
(development runs, not kept): without the Metal4 shield the parasitic
falls to 17.4 fF but the DNL rises from 0.012 to 0.29 LSB, since every
group's tracks then reach the top plate; slots in the shield under the
gaps between columns, where no track runs, give 39.4 fF at the same DNL;
dropping the dummy ring's TopMetal1 strap under the header gives 42.7 fF;
the header one pitch higher, beyond the ring, 50.8 fF. The shield stayed
whole in the first cut; section 5.6 cuts the parasitic at the shield. With the switch, the comparator and their wiring the converter's
gain error reads 1.67 % at tt and ss_cold and 1.89 % at ff_hot (development
runs of the levels bench, adc configuration, extracted array), inside the
2 % of the specification; at ff_hot the two end codes lie one code further
out than at tt.

5.3 Bus capacitance of the bottom plates
----------------------------------------

The first cut ran all ten bottom-plate tracks under every column to their
buses, at minimum pitch, and tied a track whose group had no unit in that
column to the shield plane. That loaded each group far beyond its share of
the units. At tt b5 carried 218 fF of units, 482 fF to VSS and 673 fF and
350 fF of coupling to b6 and b4, and b7 and b8 coupled by 1.12 pF.

Coupling between bottom plates moves no charge onto the top plate once
every driver has settled, but it slows the settling. The first levels run
on the extracted array read 3.43 LSB at ss_cold (bench levels, against the
2 LSB row), with codes 177 and 846 for the levels at -0.64 V and +0.64 V.
A run that saved the bottom plates showed b5, parked at Vcm, kicked to
0.65 V when b6 stepped, and still 0.21 V from Vcm 18 ns after its own
return, at the next comparison. Two changes followed.

* The Vcm gates and the rail switches of dac_driver, sized in proportion
  to the units for the schematic's estimated bus loads, now carry a fixed
  width on top of that share (Vcm gate 0.07 um a unit plus 2.4 um, rail
  NMOS 0.02 um a unit plus 0.6 um, rail PMOS 0.08 um a unit plus 1.2 um).
  With the first cut of the array, the same levels run then read 0.43 LSB
  at ss_cold.
* The array's second cut runs a group's track only in the columns where
  it has units, in five lanes a column on an even pitch with no two
  neighbouring groups on one layer (b8 and b7 on Metal3, b6 and b5 on
  Metal2, the one small group of the column on Metal1), and drops the
  tied-off tracks. b5 and b4 units in the upper half tap up to a second
  bus above the array. The load on each node fell three to eight times for
  b7 to b0 (b5: 335 fF in all, b0: 12.1 fF), and the coupling between
  neighbouring groups fell to 38.6 fF (b6 to b7), 26.9 fF (b5 to b6) and
  6.0 fF (b4 to b5). What is left between b7 and b8 (552 fF) is mostly the
  plates' own fringe across the 0.25 um gaps, about 3.75 fF from a unit to
  its b8 neighbours, which no wiring change removes. The minimum-width
  track under the shield costs about 0.13 fF/um on every layer, so b4 to b0
  still carry 1.1 to 1.25 times their own capacitance. The wider drivers
  were kept, for margin at ss_cold.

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

5.6 Top-plate parasitic cut at the shield
-----------------------------------------

With the front end drawn the gain error must keep a margin to the
specification's 2 %, aiming at 1.5 % at every corner, and the top plate's
parasitic is its largest term. Three changes were tried on the array, each
extracted by the dac_array bench of signoff/dac_array.toml at tt and
ff_hot (development runs).

.. list-table::
   :header-rows: 1

   * - Layout
     - Top-plate parasitic (fF)
     - Layout DNL at tt / ff_hot (LSB)
   * - shield whole, the first cut
     - 44.4
     - 0.012 / 0.013
   * - 0.4 um slots in the Metal4 shield under the 33 column gaps, where
       no track runs
     - 39.3
     - 0.012 / 0.013
   * - and the dummy row under the top-plate header reduced to its Metal5
       plate, with no MIM, TopVia1 or TopMetal1 strap under the header
     - 35.6
     - 0.013 / 0.014
   * - and the Metal5 plates of that row dropped as well
     - 35.1
     - 0.015 / 0.015

The second change is kept. The third gains 0.5 fF, leaves the units of the
top row without their outer neighbour and leaves the row's Via4 ties
without a plate, so it was not kept. The dummies of the other three sides
keep their MIM and their TopMetal1 straps. The slots are drawn as openings
of the shield. Rule Slt.i counts the slit layer (Metal4 datatype 24) on
drawn metal, not openings, so the slit density of the shield is still to
be met where the array is placed in the macro (section 5.5).

With the switch and the comparator drawn, the gain error reads 1.888 % at
ff_hot (bench levels, ff_hot, adc configuration, development run with the
extracted switch, comparator and array), the same as before the array's
changes, so the 1.5 % aimed at is not reached. The gain error is the top
plate's parasitic over the array's capacitance, 3.18 pF at ff_hot with
the bcs capacitors. Its terms at ff_hot, a side, are:

.. list-table::
   :header-rows: 1

   * - Term
     - Capacitance (fF)
     - Share of the gain error (%)
   * - array, to everything but its own bottom plates (bench dac_array)
     - 35.6
     - 1.12
   * - switch's wiring on the top net (its extraction): 6.2 fF to vin,
       2.6 fF to VSS, 0.2 fF to its gate and clamp nets
     - 9.0
     - 0.28
   * - switch's devices on the top net, the main switch's drain and
       overlap and the clamp's drain (estimate from their sizes)
     - about 4
     - 0.13
   * - comparator input, devices and its own wiring (bench comparator,
       input_ff, extracted)
     - 12.7
     - 0.40
   * - top-plate route between the blocks (floor-plan estimate)
     - 2.7
     - 0.08
   * - sum
     - about 64
     - 2.0

The endpoint line counts whole codes, so the bench resolves about 0.1 %.
The 8.8 fF that the array gave up came back as the switch's wiring, most
of it the 6.2 fF between the top and vin nets, which the main switch's
eight fingers bring side by side; where along them it lies was not traced.
The next steps are a switch drawn with the top and vin wiring apart, and a
comparator pair of less width, which would trade noise
(448 uV at ff_hot against the 600 uV row) for input capacitance.

The compact series switch (section 3.17) was the fourth attempt. Its
held load on the top plate is 10.1 fF at ff_hot in an AC run of its
extraction, against 16.8 fF for the one-row drawing in the same run (which
the table above splits into 9.0 fF of wiring and about 4 fF of devices,
an estimate that fell short by about 4 fF). The gain error reads 1.780 %
at ff_hot (bench levels, ff_hot, adc configuration, development run with
the extracted series switch, comparator and array), so about 0.1 % was
won back and the 1.5 % aimed at is still not reached. Of the switch's
10.1 fF, 7.0 fF is its devices, mostly the plate's main device and the
clamp, and the comparator's 12.7 fF and the array's 35.6 fF are now the
larger terms.

6. Real-number model
====================

6.1 Settling deck with the registers on the kit's cells
-------------------------------------------------------

The first settling deck clocked nine of the kit's flip-flops, each through
its own inverter behind the kit's clock gate, so that every move started
after the register's own delay. Its 2 us took 170 s at tt, 141 s of which
went to loading the devices at some 26,000 iterations, most of them at the
78 clock edges on which no plate moved. The registers gave way to PWL
edges 3.5 ns after each falling clock edge, the delay that the converter
decks give d_cosim and to which the logic_delay row holds the slowest
register-to-output path on the kit's cells at every corner (1.35 to
3.15 ns). The residuals are thus those of the slowest logic. Each move now
gets two periods, and the 1.39 us deck takes 31 s at tt (model_settling
in a run folder of build/work, header of the tt corner).

6.2 Variable names glued to a literal in ngspice
------------------------------------------------

``echo "$kind""_first_b$&k = ..."`` printed the quotes themselves, and
``echo "$kind_first ..."`` reads a variable named kind_first. ngspice
takes ``{$kind}_first_b$&k``, which the array deck (``cap_{$side}_b$bit``)
uses too. A string test (``if $kind eq mid``) did not select its branch
either, so the settling deck loops over a number.

6.3 The bench script shadowed the model package
-----------------------------------------------

A command ``python3 benches/model.py`` puts benches/ first on the module
path, so ``from model import parameters`` found the script itself and
stopped with a circular import. The script is benches/model_tone.py.

6.4 Ramp length in Icarus
-------------------------

The model converts 4096 samples in 2.3 s in Icarus, after the settled part
of the charge balance was kept as a running sum and only pairs still
settling are evaluated at a comparison (4.3 s before). The linearity
ramp needs 72,000 conversions, which at that rate would take about 40 s
in Icarus for each of its 60 runs. The same sources built by Verilator (``make model``) give the
same codes (tests/test_model.py compares a noisy tone) in 0.05 s for 4096.

6.5 Time step of the front-end deck
-----------------------------------

The droop deck, which the model and levels benches also run for the held
transfer and the droop, took 166 s at tt with its step capped at 0.5 ns.
With a 2 ns cap the truncation control still resolves the sampling and
switching edges, the seven readings move by at most 3 uV (0.0015 LSB),
and the deck takes 123 s.

6.6 Planted circuit fault of the model
--------------------------------------

The fault driver_mid_gate_short draws the drivers' Vcm gates at 0.13 um,
the minimum length, where section 3.6 explains the 0.30 um. At ss_cold
pair 8 then leaves 11 LSB of its return to Vcm at the next comparison, and
the model's SNDR falls from 60.8 dB to 43.4 dB (model bench at ss_cold,
single runs, the clean netlist and a patched copy).

6.7 Agreement with the transistors at the ends of the range
-----------------------------------------------------------

On the eight levels the model gives 43, 177, 311, 445, 578, 712, 846 and
980 at every corner. The transistors give the same at tt, 44 and 979 for
the end levels at ss_cold, and 42, 176, 310, 713, 847 and 981 for six of
the levels at ff_hot (levels bench, clean-clone CI run of 7ff5534), so
model_agreement reads 0, 1 and 1 LSB.

The model's residues at its comparisons show how near each level lies to
a code transition (a copy of the model that prints its residue at each
comparison, kept outside the project, on the parameter files of the same
run's levels bench). At ss_cold the two end levels come within 0.04 LSB of
one, at the eighth comparison, so a difference of that size between model
and transistors moves them by a code. At ff_hot the nearest approach of
the six levels that differ is 0.24 to 0.36 LSB, at the last comparison, so
there the transistors read about 0.4 LSB further out than the model at
+-0.9 V, a gain error larger by about 0.09 %. Two causes were ruled out by
runs at ss_cold: the top-plate capacitance changes by under 1 fF between
0.1 and 1.0 V on the plate (array deck with the plate's bias stepped), and
the comparator's kickback moves the held difference by 0.04 mV at the
first comparison of a 0.9 V input and by 1 uV after that (settling deck
with the comparator clocked).

A rerun of the levels deck at ss_cold that saved the top plates (outside
CI, same netlist) locates the difference at the sample itself. Just before
the first comparison the transistors hold 0.99839 of the input at 0.9 V,
against 0.99924 in the front-end deck from which the model takes its
transfer (0.77 mV, 0.39 LSB), and the difference shrinks in proportion
towards mid-scale. Over the conversion it falls to 0.14 to 0.16 LSB from
the fourth comparison on, and at the eighth comparison of the end levels
that is more than the 0.04 LSB by which the model clears the transition. The real comparator in the front-end deck, in place of
its 18 fF estimate, left the front-end deck's transfer unchanged. The
front-end deck samples once, from an operating point with the boost
capacitors fully charged, while the converter samples back to back with
11 cycles to recharge them, which is the likely cause and was not tested.
The row holds with no margin at ss_cold and ff_hot.


6.8 The levels deck ran away from its corner
--------------------------------------------

The levels deck carried a line ``.param vref=1.0 vicm=0.5 vdd=1.2`` after
the header. signoff drops such lines from plain decks, but the levels bench
writes its deck itself, so at ss_cold and ff_hot the converter ran at
1.2 V and 0.5 V common mode while the model's front-end runs used the
corner's values. The level-0 input read 0.05 V at ss_cold, where the
corner's 0.55 V common mode gives 0.10 V. The line is gone, and the deck
says why. With the corner's values the converter at ss_cold holds 0.99921
of a 0.9 V input, against 0.99924 in the single-sample deck, so the
0.99839 of section 6.7 came from this fault, and every earlier levels
figure at ss_cold and ff_hot (levels error, gain error, model agreement)
was taken at 1.2 V. The wake and aperture benches are plain decks, so
signoff's own values held there (the wake run at ss_cold averages 1.070 V
of supply).

6.9 The model's held sample taken back to back
----------------------------------------------

The model's held transfer now comes from model_held.sp, which converts
seven inputs (-1.0, -0.8913, -0.6, 0.03, 0.6, 0.8913 and +1.0 V) back to
back in one transient, each conversion after one of the previous input,
read at its first comparison and at cycle 16. It ran with the comparator
clocked at first, 160 to 190 s of CPU a corner, and it runs nine times in
a CI run (the model and levels benches and the model's planted fault), so
the comparator is now held in reset there, as in the linearity deck: 112 s
at ss_cold, with the model's SNDR at 60.77 dB against 60.77 dB (model
bench, ss_cold, development runs).
It is typed out by benches/held_chain.py. Between conversions it keeps a
gap of two cycles that the converter does not have, so that the last
reading is clean. A conversion's held sample moves by about -5.4e-5 of
the input step from the one before it, about 0.03 LSB for a 1 V step, and
a start from the operating point with the plates at the input matches a
predecessor of the same input to within 10 uV. The model has no term for
that memory, which on a near-Nyquist tone, with steps of about 2 V between
samples, is worth about 0.1 LSB.

The levels bench reads the transistors' held sample 1 ns before the first
comparison clock and the model writes its own, and held_error_lsb is the
largest difference: 0.026, 0.012 and 0.037 LSB at tt, ss_cold and ff_hot
(bench levels, development runs, adc configuration, schematic switch and
comparator). At ss_cold the model still reads 45 and 978 for the end levels
where the transistors read 44 and 979, so model_agreement stays at its
1 LSB there, and the difference lies after the sample (array ratios,
settling or decision). It was not traced.

6.10 Linearity with the corner's front end
------------------------------------------

The linearity bench runs linearity_held.sp for each seed: +0.6 V and then
+1.0 V back to back, every pair moved to its final state at once, the
pairs returned in cycle 13 and the comparator held in reset. The model
mirrors the two points through zero. It leaves out the negative inputs,
a point between 0.6 and 1.0 V (the droop is interpolated linearly there,
which overstates it near 0.9 V, so INL and DNL err high), the comparator's
kickback (at most 21 uV at ff_hot) and the sequential moves (moving at
once reads 11 % more droop at ff_hot). A first version returned the pairs
in cycle 5 to save time, and at ff_hot it read 211 uV of droop at 1.0 V
against 2714 uV with the whole hold (scratch runs, no mismatch), so the
hold went back to 13 cycles. Clocking the comparator in this deck took
37.9 s against 14.2 s in reset. The deck adds 14 to 22 s of CPU a run, 60
runs in all.

6.11 The array's step against its capacitance ratios
----------------------------------------------------

The levels bench prints the comparator's input at each of the ten
decisions of one level, on the transistors 1 ns before each comparator
clock edge and in the model at the same decision. The level shown is the
one whose codes differ most, or, where all agree, the one that comes
nearest a transition in the model.

On the old drawn switch at tt this print showed two terms that the model
lacked (levels bench, development run). After pair 8 moved, the
transistors stood 0.13 to 0.16 LSB nearer zero, and the difference
followed the array's total move, so every step was about 0.06 % shorter
than the capacitance ratios give. From the fifth comparison on, the seven
levels that have a successor gained a further 0.21 to 0.25 LSB, because
the levels deck steps to the next level 3.5 ns before that comparison and
that switch passed 1.76e-3 of the step to the held plates. At the last
decision six levels then lay 0.05 to 0.44 mV above the model's residue,
across the comparator's threshold, and model_agreement read 1 LSB. The
threshold itself agreed with the offset deck's 0.195 mV, because the
transistors decided 0 at 0.160 mV and 1 at 0.246 mV.

The shorter step has two causes, and the model now takes both from block
runs at its corner. The comparator couples the two top plates (1.18 fF
at tt, and none with the comparator left out of the array deck). A
differential step charges that coupling from both sides, so pair k moves
the difference by C_k VREF / (C_top + C_c) rather than C_k VREF / C_top.
The Vcm buffer's divider also draws about 5 uA through the reference's
50 Ohm, so the drivers switch to 0.99974 V instead of 1.0 V. The array
deck prints the coupling and the settling deck the drivers' reference.
The model bench's level mode takes the next level once the fourth
comparison of a conversion is over, as the levels deck does, so that the
model's feedthrough term sees the same step.

The model's step of pair 8 with both terms is compared below with the
step that the settling deck reads, together with the largest difference
between transistors and model over the decisions after the first (levels
bench, development runs, series switch drawn). The second runs followed
a new drawing of the switch and a new front-end deck. The figures before
are those of the same runs with the model given no coupling and the
pin's reference.

.. list-table::
   :header-rows: 1

   * - Run
     - Coupling (fF)
     - Drivers' VREF (V)
     - Pair 8 step, model before / after / settling deck (V)
     - Largest difference before / after (LSB)
     - model_agreement before / after (LSB)
   * - tt
     - 1.18
     - 0.99974
     - 0.490964 / 0.490675 / 0.490675
     - 0.27 / 0.027
     - 0 / 0
   * - ss_cold
     - 1.14
     - 0.99977
     - 0.492225 / 0.491963 / 0.491962
     - 0.24 / 0.034
     - 1 / 0
   * - ff_hot
     - 1.84
     - 0.99972
     - 0.490904 / 0.490488 / 0.490427
     - 0.85 / 0.46
     - 1 / 1
   * - tt, second run
     - 1.18
     - 0.99974
     - 0.491976 / 0.491687 / 0.491687
     - 0.26 / 0.041
     - 1 / 1
   * - ss_cold, second run
     - 1.14
     - 0.99977
     - 0.492588 / 0.492326 / 0.492326
     - 0.24 / 0.029
     - 0 / 0
   * - ff_hot, second run
     - 1.84
     - 0.99972
     - 0.491335 / 0.490918 / 0.490859
     - 0.34 / 0.070
     - 1 / 0

On the old switch at tt, with its feedthrough of 1.76e-3 (feedthrough
deck), the model gives the transistors' eight codes, and the last
decisions agree within 0.013 LSB.

In the second run at tt the transistors read 445 and the model 444 at
-0.12857 V. The last residue there is 0.2098 mV on the transistors and
0.1935 mV in the model, against the offset deck's 0.1953 mV, so the level
lies 0.008 LSB from a transition and the two differ by 0.008 LSB. Of
that, 0.006 LSB is in the held sample and 0.003 LSB comes over the
conversion, about the droop of -5.8 uV that the model interpolates
linearly between its inputs of -0.6 and 0.03 V. Without the two terms
the model reads 979 against 980 at +0.9 V in the same run. The offset deck
with 16 trials of bisection in place of 12 gives 0.1965 mV, with presets
of 50 mV or 2 mV alike. Over the three runs at tt the converter's nearest
decisions on either side of that offset were 0 at 0.160 mV and 1 at
0.210 mV.

In the first run at ff_hot the difference grew by about 0.06 LSB each
period from the third comparison, in proportion to the input (-0.45 LSB
at the last decision of -0.9 V, +0.46 LSB at +0.9 V). The model's held
plates drifted there by 3.5 uV/ns at -0.9 V, from the change that the
front-end deck of that run read between the first comparison and cycle 16
of a 16-cycle conversion, while the converter's drifted by about
0.1 uV/ns. The second run's front-end deck no longer gives that drift.
The model bench's SNDR at tt moves from 59.913 to 59.922 dB with the two
terms (its block runs, the model rerun without them).
