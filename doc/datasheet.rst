.. ----------------------------------------------------------------------------
.. datasheet.rst  clipline 10-bit 2 MS/s SAR ADC macro
.. ----------------------------------------------------------------------------

======================================================
clipline, 10-bit 2 MS/s differential SAR ADC on SG13G2
======================================================

1. Description
==============

clipline is a 10-bit, 2 MS/s fully differential SAR ADC hard macro for IHP
SG13G2. It is built from sg13_lv devices and the kit's passives, and runs
from a 1.08 to 1.32 V supply over -40 to 85 C. It converts the
receive-signal-strength, laser-bias, temperature and supply channels of an
optical-link transceiver's diagnostics monitor, and it powers down between
monitoring bursts and wakes within 1 us. Full scale is +-1.0 V differential
with a 1.0 V reference. No trim is applied, so every figure in this
datasheet is untrimmed.

Each input is sampled onto the top plates of a binary cap_cmim array of 512
units, whose bottom plates rest at Vcm. Ten comparisons follow, and after
each one the logic moves one capacitor pair by early-reset merged capacitor
switching (EMCS). A pair moves its P side towards VSS and its N side towards
VREF, or the reverse. When a decision reverses the previous one, the
previous pair returns to Vcm and the current pair takes the previous
direction, so the major-carry transition of plain merged capacitor switching
never occurs. The differential DAC step does not depend on Vcm to first
order, and Vcm sets only the comparator's common mode.

::

    VINP --[sample_switch]--+-- TOPP --+-----------------+
                            |          |                 |
                      [dac_array P]    |          [comparator]--q--+
                            | BP[8:0]  |                 |         |
                      [dac_driver x9]  |                 |    [sar_logic]--D[9:0], READY
                            | BN[8:0]  |                 |     ^   |
                      [dac_array N]    |                 |  CLK START PD
                            |          |                 |         | up/dn[8:0], sample,
    VINN --[sample_switch]--+-- TOPN --+-----------------+         | comp_clk, pd
                                                                   v
    VREF --[vcm_buffer: rppd divider, Miller OTA, 10 pF]-- VCM --> dac_driver, idle plates
    VDD  --[bias: beta multiplier, start-up, PD switches]--> vcm_buffer

The macro contains the blocks listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - sample_switch
     - Bootstrapped NMOS switch of the classic five-switch type, with a
       cascode in the gate discharge path. Its main switch is two devices
       in series whose middle node is held at VDD while open, so the held
       plate neither leaks into a low input nor follows the input. Its
       boost capacitor stays charged in power-down.
   * - dac_array
     - One side of 512 cap_cmim units of 2 by 2 um (b8 to b0 and one unit
       at Vcm) in common centroid inside a ring of dummies. It is the drawn
       part of the macro, and the converter places it twice.
   * - dac_driver
     - Nine three-level bottom-plate drivers (VREF, Vcm, VSS), one for each
       pair, break-before-make.
   * - comparator
     - StrongARM latch with a PMOS input pair for the 0.5 V common mode,
       followed by an SR latch of NOR gates.
   * - vcm_buffer
     - rppd divider of VREF and a two-stage Miller OTA in unity feedback,
       with 10 pF of on-chip MIM decoupling.
   * - bias
     - Constant-gm beta multiplier with a start-up branch and power-down
       switches on every gate.
   * - sar_logic
     - SystemVerilog sequencer of the EMCS moves, the wake count and
       power-down, with a latch-based clock gate. It is routed on the kit's
       standard cells by the stock OpenROAD flow.

2. Pins
=======

The macro's pins are listed below. Digital pins swing between VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDD
     - supply
     - supply
     - 1.08 to 1.32 V.
   * - VSS
     - supply
     - supply
     - Ground.
   * - VREF
     - input
     - analog
     - 1.0 V reference. It is also divided on chip for Vcm.
   * - VCM
     - output
     - analog
     - Common-mode reference, for decoupling and test. Leave it open in
       normal use.
   * - VINP, VINN
     - input
     - analog
     - Differential input at 0.5 V +-50 mV common mode, +-1.0 V
       differential full scale. The benches drive it through 200 Ohm a
       side.
   * - CLK
     - input
     - digital
     - 28 MHz clock, 14 cycles a conversion.
   * - START
     - input
     - digital
     - Sampled on a rising CLK edge. Held high, it converts back to back.
       It is ignored for 26 cycles after PD falls.
   * - PD
     - input
     - digital
     - Asynchronous power-down, active high. PD must be high while VDD
       rises and may fall only once VDD is in range, because the macro has
       no power-on reset.
   * - D[9:0]
     - output
     - digital
     - Offset-binary code, 512 at zero differential input. It reads 0 in
       power-down.
   * - READY
     - output
     - digital
     - High while D holds a new code. It falls at the next start and in
       power-down, and stays low after wake until the first code.

3. Operation and timing
=======================

3.1 Conversion
--------------

A conversion takes 14 CLK cycles of 35.7 ns, counted from the rising edge
that samples START. Its phases are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cycle
     - Action
   * - 0 to 2
     - The sampling switches track with every bottom plate at Vcm. They
       open at the falling edge of cycle 2, half a cycle before the first
       comparison, so that the bit-9 decision is clear of the aperture.
   * - 3 to 12
     - One comparison each, in the high phase of CLK, registered at the
       falling edge (bit 9 in cycle 3 to bit 0 in cycle 12). After every
       decision but the last, one pair moves by the EMCS rule and settles
       before the next rising edge.
   * - 13
     - D and READY are updated at the rising edge, and every pair returns
       to Vcm at the falling edge. A START taken at the next rising edge
       begins the next conversion.

START is taken at a rising edge while the converter is idle or in cycle
13, so START held high converts back to back at 2 MS/s. READY rises with
the new code and falls at the edge that takes the next START, which makes
it one cycle wide in back-to-back conversion, while D holds each code for
the whole conversion that follows. Between conversions the switches stay
open, so that their boost capacitors recharge however long the converter
idles. The sequence of one conversion followed by a back-to-back START is
drawn below.

::

                      0       1       2       3       4           11      12      13      0
              ____     ___     ___     ___     ___     ___         ___     ___     ___     ___
    CLK           |___|   |___|   |___|   |___|   |___|   |___ ...|   |___|   |___|   |___|   |___
                   _______                                                             _______
    START     ____|       |___________________________________ ...____________________|       |___
                       ___________________                                                 _______
    sample    ________|                   |___________________ ...________________________|
                                               ___     ___         ___     ___
    comp_clk  ________________________________|   |___|   |___ ...|   |___|   |___________________
              ________                                                             _______
    READY             |_______________________________________ ...________________|       |_______
    decision                                      d9      d8          d1      d0
    D[9:0]    === previous code ==============================...=================X== new code ===

sample and comp_clk are internal signals of sar_logic (the switches' gate
control and the comparator clock).

3.2 Power-down and wake
-----------------------

PD is asynchronous. While it is high the clock is gated inside the macro,
every register is reset, every pair returns to Vcm, and the divider, the Vcm
buffer and the bias are off. Vcm floats on its decoupling, and the top
plates are clamped to VSS so that they cannot follow a decaying Vcm below
ground. The boost capacitors stay charged. A conversion in progress when PD
rises is abandoned and no code is delivered. D and READY are reset to 0.

After PD falls (t0), the reset is released through a two-flop synchroniser
on the restarted clock, and a count of 24 further cycles follows. START is
ignored for these 26 cycles (0.93 us), during which the switches track the
input and the bias and the Vcm buffer settle. The first START may come at
t0 + 1 us, and READY stays low until its code. PD must be high while VDD
rises, because the macro has no power-on reset.

4. Performance
==============

The corners of every bench are given below. The input common mode is put at
the edge of its range that hurts each corner most.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Input common mode (V)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - 0.50
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -40
     - 0.55
     - worst case
   * - ff_hot
     - ff
     - 1.32
     - 85
     - 0.45
     - best case

The source column of the table names what each figure was simulated on.

Extracted front end and DAC
    Both DAC arrays, both sampling switches and the comparator are the
    drawn cells as extracted by Magic (capacitance only), and every other
    block is its transistor netlist with estimated wire loads. The routes
    between the blocks are estimates from the floor plan. In the
    whole-converter benches the logic runs through d_cosim with 3.5 ns of
    delay on every output.

Extracted comparator
    The drawn comparator as extracted by Magic, alone on its bench.

Schematic
    The block's transistor netlist alone, with estimated wire loads.

Model
    The real-number SystemVerilog model. Its parameters come from block
    simulations at the same corner (the comparator's noise and offset, the
    group capacitances of the extracted arrays, each pair's settling
    residual at the next comparison, and the distortion and droop of the
    held samples, taken back to back). The linearity bench draws the kit's
    MIM mismatch into the extracted arrays for each seed, takes the held
    transfer and droop of the extracted front end from a short deck at the
    corner, and runs the model with the comparator noise off.

Kit's cells
    The routed logic as the kit's standard-cell SPICE netlists, without the
    routed wires.

Routed logic
    The stock OpenROAD flow's result, timed at its slow and fast Liberty
    corners with a 5 % derate.

RTL
    The logic in Icarus.

Extracted layout
    The array bench of the drawn array's own configuration.

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The comparator noise is therefore an estimate from .noise at the
bias point of the integration phase, and the model draws it with a fixed
seed. Stretch rows are printed and gate nothing. The main figure is the
model's SNDR at ss_cold.

.. include:: figures.rst
   :start-after: .. performance-start
   :end-before: .. performance-end

5. Power
========

The current rows hold at tt, 1.2 V and 27 C, as the specification states
them. Both are mean currents from a transient of the power bench. The
converter runs with its logic through d_cosim, which draws nothing, and the
routed logic runs alone on the kit's cells under the same supply, clock,
START and PD, with the comparator decisions of the converter's record
replayed into it. The converting current is averaged over the 14 clock
cycles of the first conversion after PD falls, and the power-down current
over the last 0.2 us of a 0.5 us power-down record.

.. include:: figures.rst
   :start-after: .. power-start
   :end-before: .. power-end

Most of the power-down current is the leakage of the logic's cells, since
the analog blocks are switched off and the clock is gated.

6. Area
=======

The DAC array, the sampling switch and the comparator are drawn. Each
area is that of the cell as recorded by the LVS check of its own
configuration, and the converter places two arrays and two switches. The
logic's core is the stock flow's floorplan at 30 % utilization, so the
cells themselves take less.

.. include:: figures.rst
   :start-after: .. area-start
   :end-before: .. area-end

The whole macro is estimated at about 0.085 mm2. The estimate adds the
drawn cells and the routed logic core above, about 9,800 um2 of passives
in the other blocks' netlists (the 10 pF of Vcm decoupling alone takes
6,730 um2 of MIM), and 15 % on that sum for the remaining transistors, the
wiring between blocks and their spacing. The drivers, the Vcm buffer, the
bias and the logic buffers are not drawn, so the estimate stands until
they are.

.. include:: figures.rst
   :start-after: .. notes-start
   :end-before: .. notes-end

7. Plots
========

Each plot below is drawn from the run folders of one bench, and its footer
names the run and the generator.

.. figure:: model_spectrum.png
   :alt: Output spectrum of the real-number model at ss_cold

   Output spectrum of the real-number model at ss_cold, 4096 codes of a
   -1 dBFS tone near Nyquist, with SNDR and SFDR as computed by the
   project's spectrum measurement. The comparator noise is the .noise
   estimate, drawn with a fixed seed. Drawn by ``doc/plots.py spectrum``
   from the model bench's run folder at ss_cold.

.. figure:: linearity.png
   :alt: INL and DNL of the model over the mismatch seeds

   Histogram INL and DNL of the model at tt for every mismatch seed (faint)
   and their envelope, with the comparator noise off and an ideal front
   end. Drawn by ``doc/plots.py linearity`` from the linearity bench's run
   folders, one for each seed.

.. figure:: wake.png
   :alt: Wake from power-down on the whole converter at ss_cold

   Wake of the whole converter at ss_cold (extracted DAC). Power-down is
   entered in mid-conversion, the input moves and Vcm is discharged while
   the converter is down, PD is released at t0 and START comes at
   t0 + 1 us. Drawn by ``doc/plots.py wake`` from the wake bench's run
   folder at ss_cold.

.. figure:: dac_array.png
   :alt: Layout of one DAC side

   One DAC side as drawn (Metal2 buses, Metal5 plates, MIM, TopMetal1 and
   TopMetal2 straps), drawn by ``layout/layout_png.py`` from the GDS of
   ``layout/dac_array.py``.

8. Verification
===============

The tables of sections 4 to 6 come from one ``signoff run`` of
signoff/adc.toml and of each drawn block's configuration
(signoff/dac_array.toml, signoff/sample_switch.toml and
signoff/comparator.toml) on a clean clone, named above the first table,
which builds everything from source and runs the tests first. The benches
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 28 58

   * - Bench
     - Corners and seeds
     - What it runs
   * - levels
     - tt, ss_cold, ff_hot
     - Whole converter at eight DC levels from -0.9 to +0.9 of full scale,
       then the model on the same held inputs.
   * - wake
     - tt, ss_cold, ff_hot
     - Whole converter through power-down in mid-conversion and a wake
       from discharged Vcm.
   * - power
     - tt
     - Converter with d_cosim beside the routed logic on the kit's cells.
   * - sampling
     - tt, ss_cold, ff_hot
     - Both sampling switches and arrays with the comparator in reset, 64
       held samples of a -1 dBFS tone.
   * - switch_stress
     - tt, ss_cold, ff_hot, each at 1.32 V and 0.55 V common mode
     - Both switches and arrays on a tone 10 % beyond full scale, the
       largest voltage across any pair of a switch device's terminals.
   * - droop
     - tt, ss_cold, ff_hot
     - Front end, drivers, arrays and comparator converting nine DC inputs
       out to +-1.0 V by ideal EMCS decisions.
   * - idle
     - ff_hot
     - The same circuit holding a sample through 100 us of idle.
   * - model
     - tt, ss_cold, ff_hot
     - Block runs at the corner (the held transfer back to back), then the
       model on 4096 coherent samples.
   * - linearity
     - 20 seeds at tt, and the same seeds at ss_cold and ff_hot
     - The extracted arrays with the kit's MIM mismatch and the front end's
       transfer and droop from a short deck, then the model's slow-ramp
       histogram.
   * - comparator, vcm_loop, startup
     - tt, ss_cold, ff_hot
     - .noise and hold transient of the comparator, the Vcm buffer's
       loop gain at two loads, and the bias after 1 us and 1 ms supply
       ramps.
   * - logic_delay
     - tt, ss_cold, ff_hot
     - The routed logic on the kit's cells, clock to output.
   * - logic, flow
     - none (RTL and the flow's own corners)
     - Self-checking bench around the model and reset test in Icarus, and
       the stock OpenROAD flow.
   * - dac_array
     - tt, ss_cold, ff_hot, 20 seeds at tt
     - DRC and LVS of the drawn array, then its group capacitances.
   * - switch_alone
     - tt, ss_cold, ff_hot, each at 1.32 V and 0.55 V common mode
     - DRC and LVS of the drawn switch, then the over-range tone on the
       extracted switch alone, each side loaded by a 3.49 pF cap_cmim.
   * - comparator, model_offset
     - tt, ss_cold, ff_hot, 20 seeds at tt
     - DRC and LVS of the drawn comparator, then its .noise estimate, and
       its offset by bisection over 20 seeds of the kit's mismatch.

Each planted fault below is a patch under tests/faults that is applied to a
copy of the project. A fault passes when the run misses the row that it
names.

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - Fault
     - Slip
     - Caught by
   * - vcm_miller_to_ground
     - The Vcm buffer's Miller capacitor returns to VSS instead of Vcm.
     - vcm_loop bench, phase margin
   * - driver_mid_gate_short
     - The drivers' Vcm gates are drawn at 0.13 um instead of 0.30 um.
     - model bench, SNDR
   * - dac_b7_unit_on_b6
     - One b7 unit of the drawn array is tapped to the b6 track.
     - LVS of the drawn array
   * - emcs_reversal_wrong_pair
     - The EMCS reversal branch of the logic exchanges the last and the
       next pair.
     - logic bench

The Python measurements (SNDR, SFDR, histogram INL and DNL, DC levels,
droop, currents, logic delay, the array's DNL and the figure tables of
this datasheet) have their own pytest tests, and a sequence test of the
logic runs in Icarus.

9. Known limitations
====================

* Rows that a run did not measure are marked in the tables of sections 4
  to 6, with the reason from the project's pending list (signoff/pending).
  A fault or bench that stands in that list is not yet run by sign-off.
* The comparator noise is an estimate from .noise and not a transient
  figure. At ff_hot it lies above the 350 uV design target and below the
  600 uV limit (design notes, section 2.1).
* The top-plate parasitic of the drawn array is 35.6 fF, about 1.0 % of
  its capacitance at tt (dac_array bench, signoff/dac_array.toml), and
  with the switch's and the comparator's own it sets a gain error near
  1.8 % at ff_hot, above the 1.5 % aimed at (design notes, section 5.6).
  The drawn switch loads each top plate with 10.1 fF at ff_hot, 7.0 fF of
  it its devices, against the 6 fF aimed at (section 3.17).
* The drawn switch's sampled SFDR is 77.2 dB at ss_cold and 73.4 dB at the
  slow, cold, low-supply crossing with bcs passives (design review,
  section 5), above the specification's 68 dB and below the 78 dB aimed
  at. Its hold-mode feedthrough is under 1e-6 of the input's move at
  every corner and crossing.
* The density rules M5.k and Slt.i are not checked on the array, which
  exceeds both. They must be met where the array is placed, by fill
  exclusion and slits in the Metal4 shield (design notes, section 5.5).
* The DAC array, the sampling switch and the comparator are drawn. The
  drivers, the Vcm buffer, the bias and the logic buffers are simulated
  from their transistor netlists with estimated wire loads, the routes
  between blocks are floor-plan estimates, and the macro's area is an
  estimate.
* The operating point of the levels bench converges only through
  ngspice's transient fallback, which each run notes (design notes,
  section 4.1). The wake bench's converges directly (section 4.8).
* At ff_hot and the ends of the range the low plate sits below ground
  until the first move lifts it, and the series switch's plate device
  leaks into it from the held middle node. The held samples droop by
  about 0.18 LSB from the first comparison to the last there, within the
  own row's 0.5 LSB (design notes, section 3.15). The droop bench resolves
  about 0.025 LSB (section 3.16).
* The comparator's offset at tt over 20 seeds of the kit's mismatch has
  a sigma of about 1.5 LSB (bench model_offset, signoff/comparator.toml).
  A differential offset shifts every code alike and is not trimmed.
* The startup bench cannot show a dead start-up branch at tt and ff_hot,
  where the core starts on leakage within the allowed time (design notes,
  section 1.3).
* The logic in the whole-converter benches has a fixed 3.5 ns delay at
  every corner, which the logic_delay row holds against the routed cells.
  The logic's current comes from the routed cells without their wires.
* The model's codes can still differ by one from the transistors' at a
  level that lies within about 0.01 LSB of a code transition, at the
  model's resolution (design notes, section 6.11).
* The linearity bench takes the comparator as ideal, and its front-end
  deck takes two held points a seed (0.6 and 1.0 V), mirrored, between
  which the held transfer and droop are interpolated (design notes,
  section 6.10).
* The logic's converting record of the power bench runs at reltol 1e-3,
  which reads its current 1.7 % high against a run at 1e-4, with a 1 Tohm
  shunt on every node (design notes, sections 4.2 and 4.12).
* The three corners of section 4 are the only ones that CI simulates.
