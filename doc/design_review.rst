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
     - RTL sequence test (tests/rtl); the aperture make target at ss_cold
       is not built yet and is listed in signoff/pending.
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
       bench runs the synthesised logic on the kit's cells.
     - bench power (locked rows converting_current, powerdown_current).
   * - R7
     - A 65,536-sample sine histogram reads 0.62 LSB of DNL on a perfect
       DAC from counting noise alone.
     - blocks the DNL row
     - Slow ramp with at least 64 hits a code, comparator noise off.
     - tests/test_histogram.py (known code widths); the linearity bench is
       not built yet and is listed in signoff/pending.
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
     - not built yet
     - The model must take each bit's residual at the comparison edge from
       a transistor run of drivers, array and Vcm buffer at each corner.
       Listed in signoff/pending under model.
   * - 2
     - With sample held high while idle, the boost capacitor floats and
       droops, so a conversion after a long idle reads a stale value.
     - fixed
     - sample is high only in cycles 0 to 2 and through the wake count, and
       low while idle, so the boost capacitors recharge between conversions. The RTL sequence test
       checks that the switches stay open while idle; a transistor
       conversion after a long idle is listed in signoff/pending.
   * - 3
     - A layout coupling of 3.2 fF onto the pair-8 wiring widens the code
       at +-0.5 FS by 0.5 LSB, which only the extracted array would show.
     - not built yet
     - The drawn array gets its own analog configuration and its extracted
       netlist replaces the schematic in every converter bench. Listed in
       signoff/pending under dac_layout.
   * - 4
     - With PD low while the supply rises, no reset occurs and the
       registers start anywhere.
     - fixed
     - The README's port table requires PD high while VDD rises. The RTL
       sequence test starts from scrambled registers with PD high, and the
       power bench raises the supply with PD high.
