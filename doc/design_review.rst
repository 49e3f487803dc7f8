.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=======================
Design review findings
=======================

1. Findings on the architecture
===============================

The architecture was reviewed before design work by working concrete cases
through it. The table below lists each finding with its failing case, its
severity, the change made and the test or run that covers it. A run named
here is a bench of ``signoff/adc.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS-input StrongARM resets both outputs low. A NAND SR latch then
       shows 1 on both outputs in every reset, and a late register sample
       turns d9 = 0 into 1 (code 512 for 153).
     - blocks the levels row in silicon
     - NOR SR latch after the StrongARM; q = 1 means TOPP above TOPN.
     - bench comparator, figure hold_errors (own row comparator_hold) at
       every corner, with the clock through a digital_buffer.
   * - R2
     - The switches opened on the same edge that started the bit-9
       comparison; the tone slews 2.8 LSB/ns and a held +3 mV was compared
       as -2.4 mV.
     - degrades SNDR
     - The switches open at the falling edge of cycle 2, half a cycle
       before the first comparison.
     - RTL sequence test (tests/rtl); ``make aperture`` (bench aperture of
       signoff/adc.toml at ss_cold, extracted array, run once outside CI
       on 2026-12-25 in 241 s): a sine of 0.99 V peak crossing zero at
       the opening edge was held at 11.19 mV and converted to code 517,
       0.23 LSB from the held value.
   * - R3
     - The boost capacitors lost their charge in power-down, so the
       switches never tracked after wake; Vcm needed about 0.82 us to slew
       its decoupling from zero.
     - blocks the wake row
     - The boost capacitors charge whenever sample is low, power-down
       included; the Vcm buffer boosts its first stage while Vcm is low.
     - bench wake (locked row wake), from a discharged Vcm with the input
       moved during power-down.
   * - R4
     - START held high across the release of PD started a conversion
       0.18 us later, before the bias and Vcm were up.
     - degrades margin
     - START is ignored for 26 cycles after release; READY stays low until
       the first code.
     - RTL sequence test, case with START held high across release.
   * - R5
     - Power-down in mid-conversion stepped bottom plates under open
       switches and pushed a floating top plate to about -0.5 V.
     - degrades margin
     - Power-down returns every pair to Vcm at once; Vcm then floats on
       its decoupling. The first cut let a top plate follow Vcm to 0.18 V
       below ground, so the top plates are now clamped to VSS from
       power-down until the switches track through the wake count, by a
       4 um NMOS that carries the current of the bench's fast Vcm
       discharge.
     - bench wake, figure top_excursion_v (own row top_plate_excursion).
   * - R6
     - d_cosim draws no current, so the power rows missed the logic, about
       25 uA in power-down from the clocked flip-flops alone.
     - blocks the power-down row in silicon
     - The clock is gated inside the macro by a latch-based gate; the power
       bench runs the routed logic on the kit's cells.
     - bench power (locked rows converting_current, powerdown_current).
   * - R7
     - A 65,536-sample sine histogram reads 0.62 LSB of DNL on a perfect
       DAC from counting noise alone.
     - blocks the DNL row
     - Slow ramp with at least 64 hits a code, comparator noise off.
     - tests/test_histogram.py (known code widths); bench linearity (locked
       rows inl and dnl at tt, own rows inl_corners and dnl_corners at
       ss_cold and ff_hot), a 72,000-conversion ramp of the model over 20
       seeds, comparator noise off.
   * - R8
     - The CPU time of the whole-converter runs had no budget.
     - degrades margin
     - Per-bench CPU table; planted faults on block benches.
     - CI log, times recorded in doc/timing.rst.
   * - R9
     - The gate discharge cascode sees Vin + VDD - Vth, about 1.45 V at
       1.32 V, close to the 1.5 V rating.
     - degrades margin
     - Every device pair at most 1.5 V at 1.32 V with inputs 10 % beyond
       full scale.
     - bench sampling, figure stress_v (own row switch_stress) at every
       corner.
   * - R10
     - The SNDR budget summed to 59.1 dB, not 58.6 dB.
     - cosmetic
     - Budget corrected.
     - none needed

2. Cases from the second review
===============================

A second reading of the plan raised the cases below. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 20 35

   * - No.
     - Case
     - Status
     - Action
   * - 1
     - Slow DAC settling at ss_cold leaves the pair-8 step 10 mV short, so
       codes 763 to 767 go missing; the eight levels lie far from the
       transitions and no row sees it.
     - built
     - The model takes each pair's residual at the comparison edge, towards
       a rail and back to Vcm, from a transistor run of the drivers, both
       extracted arrays and the Vcm buffer at each corner
       (benches/model_settling.sp), moves starting 3.5 ns after the clock
       edge. The model bench's SNDR and the linearity bench's INL and DNL
       at ss_cold and ff_hot carry it. The planted fault
       driver_mid_gate_short (Vcm gates at 0.13 um) leaves 11 LSB of pair 8
       at ss_cold and is caught by the SNDR row (design notes, section
       6.6).
   * - 2
     - With sample held high while idle, the boost capacitor floats and
       droops, so a conversion after a long idle reads a stale value.
     - fixed
     - sample is high only in cycles 0 to 2 and through the wake count, and
       low while idle, so the boost capacitors recharge between conversions. The RTL sequence test
       checks that the switches stay open while idle; the idle bench
       converts after 100 us with sample low (own row long_idle, ff_hot),
       finding R13 below.
   * - 3
     - A layout coupling of 3.2 fF onto the pair-8 wiring widens the code
       at +-0.5 FS by 0.5 LSB, which only the extracted array would show.
     - built
     - The drawn array has its own analog configuration,
       signoff/dac_array.toml, whose rows take the DNL at the major
       transitions from the extracted group capacitances, and its
       extracted netlist replaces the schematic in every converter bench
       (finding R15 below). Its planted fault straps one b7 unit to the b6
       bus.
   * - 4
     - With PD low while the supply rises, no reset occurs and the
       registers start anywhere.
     - fixed
     - The README's port table requires PD high while VDD rises. The RTL
       sequence test starts from scrambled registers with PD high, and the
       power bench raises the supply with PD high.

3. Review of the first converter
================================

The review of the first converter and of the plan for the drawn array
(findings R11 to R17) and of the plan (P1 to P3) is covered as below. A
run named here is a bench of ``signoff/adc.toml`` in the clean-clone CI run
that doc/timing.rst records, unless it says otherwise; its figures stand in
the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - No.
     - Change
     - Covered by
   * - R11
     - The configurations run at once in ``.ci/run`` (adc on seven jobs,
       dac_array on one). The power bench is a command bench of four
       single-threaded runs, two at a time: the converter with the logic
       through d_cosim and the routed logic alone on the kit's cells,
       each as a power-down and a converting record, their currents added
       (design notes, section 4.2).
     - doc/timing.rst: every run's time from the CI run, their CPU sum and
       the whole run against the 30-minute and 200-minute limits; bench
       power (locked rows converting_current and powerdown_current) at tt,
       630 s on the routed logic.
   * - R12
     - The main switch is 8 um in eight 1 um fingers, which leaks 6.4 nA at
       ff and 85 C against 23 nA for 16 um in two fingers (design notes,
       section 3.8). The device that ties the boost capacitor to the input
       is 1 um, which brought the sampled SFDR back (section 3.9). Section
       3.10 says what set the 1.43 LSB levels error at ff_hot.
     - bench droop (own row droop, 0.5 LSB) at every corner: seven DC
       inputs over the range, plates moved by the EMCS rule, read at the
       first comparison and at the end of cycle 15; bench sampling
       (locked row sampled_sfdr) at every corner.
   * - R13
     - The idle deck holds sample low for 100 us at a 20 ns step and then
       samples, against a sample of the same input without the idle.
     - bench idle (own row long_idle, 0.25 LSB) at ff_hot. ``make
       aperture`` at ss_cold, run once outside CI: see R2 in section 1.
   * - R14
     - y2.txt removed.
     - the project's root holds no such file.
   * - R15
     - netlist/dac_array.spice has no wire loads; the top-plate pin lands
       on a TopMetal2 header along the array's top edge, beside the
       comparator, so the comparator's input wiring of adc_core.spice
       (3 fF) and the 18 fF of the sampling, droop and idle decks stay as
       estimates of the wire beyond the array.
     - cells.spice of the levels run folder at tt of the CI run begins
       "dac_array, extracted by Magic": 619 cap_cmim devices (512 units
       and the dummy ring) and the coupling capacitances Cw0 onwards. The
       levels, wake, power, sampling, droop and idle benches list
       dac_array among their cells, whose layout and C-only parasitics
       signoff/adc.toml gives.
   * - R16
     - The logic_delay bench runs the routed logic on the kit's cells
       at every corner; the converter decks give d_cosim 3.5 ns, more than
       the slowest output at ss_cold (design notes, section 4.7).
     - bench logic_delay (own row logic_delay, at most 3.5 ns) at every
       corner, on the flow's routed netlist; bench model, whose settling
       deck starts each move 3.5 ns after its clock edge (design notes,
       section 6.1), at every corner.
   * - R17
     - ``make test`` and ``make levels`` install the Python packages of
       requirements.txt for the python3 that they run (target setup), and
       ``.ci/run`` calls the same targets. ``make levels`` ends with status
       0 when the converter converts and prints which rows it could not
       judge.
     - ``.ci/run`` on a clean clone with an empty HOME; the make targets
       test and levels.
   * - P1
     - Own rows with the INL and DNL figures and limits at ss_cold and
       ff_hot over the same 20 seeds.
     - bench linearity: own rows inl_corners and dnl_corners at ss_cold and
       ff_hot over the 20 seeds of the locked rows inl and dnl, each run
       with the corner's settling residuals.
   * - P2
     - The power bench's cells from the flow's final netlist.
     - bench power (locked rows converting_current and powerdown_current)
       at tt: its logic is build/logic/sar_logic_cells.spice, made by
       ``make logic`` from the flow's 6_final.v (clock-tree, port and hold
       buffers included) before ``signoff run``; bench flow for the routed
       logic's slack and violations.
   * - P3
     - Power-down and converting windows as separate runs (R11); the idle
       case in its own deck with a coarse step at ff_hot only (R13).
     - benches power and idle as above; bench levels, a command bench that
       runs the converter's transient and the model's block runs as two
       processes side by side (doc/timing.rst gives its time at
       ss_cold).

4. Review of the finished converter
===================================

The review of the converter with every row of the specification met
(findings R18 to R24) is covered as below. A run named here is a bench of
``signoff/adc.toml`` in the clean-clone CI run that doc/timing.rst records,
unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - No.
     - Change
     - Covered by
   * - R18
     - The gate of the switch falls through a diode-connected device and
       an upper cascode over a lower cascode and a 2 um pull-down, and the
       sample_b inverter is twice as wide, so that the discharge starts
       ahead of the boost capacitor's bottom plate (design notes, section
       3.12).
     - bench switch_stress (own row switch_stress, at most 1.5 V): a tone
       0.55 V a side at 0.55 V common mode and 1.32 V at every corner's
       process and temperature, extracted switch; its own configuration
       signoff/sample_switch.toml, the same case on the switch alone.
   * - R19
     - The droop deck converts nine inputs out to +-1.0 V at every corner.
       Three remedies for the switch's leakage were tried and none was
       adopted (design notes, section 3.13). The linearity bench takes the
       corner's front end from its own short deck (section 6.10).
     - bench droop (own row droop, 0.5 LSB) at every corner, met since
       the series switch (R25 in section 6); bench linearity at every
       corner with the corner's front end (own rows inl_corners and
       dnl_corners).
   * - R20
     - The array's Metal4 shield is slotted under the column gaps and the
       dummy row under the top-plate header keeps only its Metal5 plate:
       35.6 fF of top-plate parasitic against 44.4 fF (design notes,
       section 5.6). The gain error's terms are listed there.
     - bench levels (locked rows gain_error_typical and gain_error) at
       every corner, with the extracted switch, comparator and array;
       bench dac_array of signoff/dac_array.toml for the parasitic.
   * - R21
     - The supply bench runs the levels deck with VDD and VSS through
       package and grid (0.3 Ohm and 1.5 nH a rail to the pad, 200 pF of
       chip decoupling with 2 Ohm in series, 2 Ohm of grid to the macro)
       and the routed logic's current replayed on the macro's rails,
       against the same deck with the rails shorted (design notes,
       section 4.9).
     - ``make supply``, run outside CI at tt and ss_cold: the largest
       shift of the comparator's input at a decision was 0.31 and
       0.37 LSB with the logic on VDD and VSS, so the logic got its own
       pair VDDD and VSSD (README, pin table), which gave 0.16 and
       0.15 LSB; at tt four codes of eight still moved by one (design
       notes, section 4.9).
   * - R22
     - The model's held transfer comes from a deck that converts back to
       back (design notes, section 6.9). The cause of the 0.39 LSB was the
       levels deck's own supply and common mode, which overrode the
       corner's (section 6.8).
     - bench levels: held_error_lsb (own row held_error, at most 0.25 LSB)
       beside model_error_lsb at every corner.
   * - R23
     - The wake deck's operating point converges directly with a 1 Tohm
       node shunt (design notes, section 4.8).
     - bench wake (locked row wake) at every corner; its log holds no
       transient fallback.
   * - R24
     - sweeps/crossings.toml adds the four crossings to the converter's
       configuration, and ``make crossings`` runs the comparator,
       vcm_loop, startup, droop, sampling and switch_stress benches there,
       outside CI. The switch_stress row holds the supply at 1.32 V and
       the common mode at 0.55 V at every corner.
     - ``make crossings``, run once; its figures are in section 5.

The drawn front end was simulated in the converter benches of that run:
cells.spice of the levels run folder at tt holds "sample_switch, extracted
by Magic", "dac_array, extracted by Magic" and "comparator, extracted by
Magic" ahead of the schematic subcircuits of dac_driver, vcm_buffer, bias
and digital_buffer, and the sampling, droop, idle, model and linearity run
folders hold the same three extractions (switch_stress the switch and the
array, as it has no comparator).

5. Crossings of the ranges
==========================

``make crossings`` ran each block's shortest bench once at the four
crossings below, with the switch, comparator and array extracted
(sweeps/crossings.toml, 2026-12-25, outside CI). The common mode is that
of the locked corner of the same process, and the switch_stress bench
holds 1.32 V and 0.55 V at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (row limit)
     - ss, -40 C, 1.32 V, wcs
     - ff, 85 C, 1.08 V, bcs
     - ss, -40 C, 1.08 V, bcs
     - ff, 85 C, 1.32 V, wcs
   * - comparator decision (8 ns)
     - 1.35 ns
     - 1.12 ns
     - 6.80 ns
     - 0.77 ns
   * - comparator noise, estimate (600 uV)
     - 249 uV
     - 402 uV
     - 166 uV
     - 425 uV
   * - comparator hold errors (0)
     - 0
     - 0
     - 0
     - 0
   * - Vcm phase margin (45 deg)
     - 79.0 deg
     - 76.3 deg
     - 73.8 deg
     - 79.9 deg
   * - start-up ratio, 1 us and 1 ms ramps (0.95 to 1.05)
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - switch stress at the over-range crossing (1.5 V)
     - 1.456 V
     - 1.426 V
     - 1.452 V
     - 1.424 V
   * - switch stress, -1 dBFS tone (sampling bench)
     - 1.450 V
     - 1.172 V
     - 1.314 V
     - 1.424 V
   * - sampled SFDR (68 dB)
     - 87.1 dB
     - 77.4 dB
     - 70.7 dB
     - 75.0 dB
   * - droop (0.5 LSB)
     - 0.012 LSB
     - 1.256 LSB
     - 0.015 LSB
     - 1.063 LSB

Every row holds there except the droop at both fast and hot crossings,
which misses at -1.0 V for the cause of the open droop row (design notes,
section 3.13), listed in signoff/pending. The 1.525 V that the review read
at ss, -40 C, 1.32 V with the -1 dBFS tone is 1.450 V on the repaired
switch. The sampled SFDR has its least margin at the slow corner with
bcs passives, 2.7 dB above the specification's 68 dB.

``make crossings`` ran again with the compact series switch drawn and
extracted (sweeps/crossings.toml, 2026-12-26, outside CI), the feedthrough
bench added. The comparator, Vcm buffer and bias are unchanged, and their
figures equal those above.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (row limit)
     - ss, -40 C, 1.32 V, wcs
     - ff, 85 C, 1.08 V, bcs
     - ss, -40 C, 1.08 V, bcs
     - ff, 85 C, 1.32 V, wcs
   * - switch stress at the over-range crossing (1.5 V)
     - 1.451 V
     - 1.411 V
     - 1.439 V
     - 1.404 V
   * - switch stress, -1 dBFS tone (sampling bench)
     - 1.438 V
     - 1.153 V
     - 1.279 V
     - 1.400 V
   * - sampled SFDR (68 dB)
     - 93.1 dB
     - 83.9 dB
     - 73.4 dB
     - 85.0 dB
   * - droop (0.5 LSB)
     - 0.024 LSB
     - 0.170 LSB
     - 0.002 LSB
     - 0.148 LSB
   * - feedthrough (3e-4)
     - 7.3e-7
     - 9.6e-7
     - 9.0e-7
     - 7.8e-7

Every row holds at the four crossings. The sampled SFDR still has its
least margin at the slow corner with bcs passives, 5.4 dB above the
specification's 68 dB, and misses the 78 dB aimed at there.

6. Review of the drawn front end
================================

The review of the drawn switch and comparator (findings R25 to R34) is
covered as below, so far as it is built. A run named here is a bench of
``signoff/adc.toml`` in the clean-clone CI run that doc/timing.rst records,
unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - No.
     - Change
     - Covered by
   * - R25
     - The droop deck reads the held sample at the first and the last
       comparison against a reference conversion of the same input at
       half the supply as common mode, where no open switch leaks; the
       reading after the return is a residue only. The model's
       held-transfer decks read the same way, and its droop spans the
       nine periods between the two comparisons (design notes, section
       3.16). The series switch is adopted (section 3.15).
     - bench droop (own row droop, at most 0.5 LSB) at every corner;
       benches model and levels through the generated held-transfer
       decks.
   * - R26
     - The series switch's held middle node takes the input's coupling,
       and the drawn switch keeps vin and top apart (0.003 fF between
       them in its extraction against 6.2 fF). A short bench holds two
       extracted switch pairs on 3.49 pF each while one input ramps by
       1.0 V, and the model moves its held sample by that figure times
       the input's change.
     - bench feedthrough (own row feedthrough, at most 3e-4) at every
       corner; bench model, whose block runs include the same deck;
       ``make aperture`` rerun once at ss_cold on the extracted series
       switch (2026-12-26, outside CI): the sine crossing zero at the
       opening edge was held at 8.34 mV and converted to code 516,
       0.23 LSB from the held value (code 517 for 11.19 mV on the first
       drawn switch).
   * - R27
     - The switch is redrawn compact, 695 um2 against 2,905 um2, its main
       devices at the top-plate pin and the devices on the boosted gate
       under the boost capacitor, with no track across the block (design
       notes, section 3.17). The switch's share of the top plate is
       10.1 fF at ff_hot by an AC run of the extraction (16.8 fF before),
       so the 6 fF aimed at is missed, since the schematic devices alone
       load the plate with 7.0 fF.
     - bench sampling (locked row sampled_sfdr) at every corner; the
       switch's own configuration signoff/sample_switch.toml for DRC, LVS
       and the over-range stress.
   * - R28, R29
     - Not yet built: the supply bench's gain and the reference's own
       pins come with the work on the reference and grounds.
     - none yet
   * - R30
     - The linearity bench still takes two held points a seed from its
       short deck, not the seven-point deck once a corner, because a
       signoff bench runs once for each seed and benches share no
       results. With the series switch the droop that the interpolation
       overstated is gone, and dnl_corners holds.
     - bench linearity (own rows inl_corners, dnl_corners) at ss_cold and
       ff_hot
   * - R31, R32, R34
     - Not yet built: the comparator's noise, the sign-off's cost and the
       comparator's offset terms come with later work.
     - none yet
   * - R33
     - The levels bench prints the comparator's input at each decision of
       one level on the transistors beside the model's. The model takes
       the two plates' coupling through the comparator and the drivers'
       reference below the pin from its block runs (design notes, section
       6.11).
     - bench levels (locked row model_agreement, own row held_error) at
       every corner.

