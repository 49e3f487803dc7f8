# clipline

clipline is a 10-bit, 2 MS/s differential SAR ADC hard macro on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). It digitises the
receive-signal-strength, laser-bias, temperature and supply channels of a
transceiver's diagnostics monitor, and powers down between monitoring bursts
with a wake of 1 us. Its conversion uses early-reset merged capacitor
switching (EMCS) on a top-plate-sampled binary cap_cmim array, so the
major-carry transition of plain merged capacitor switching never occurs.

```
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
```

## 1 Results

Every figure below comes from one run of `.ci/run` on a clean clone of the
commit "End the power and logic_delay benches through one report helper"
(2026-12-25), which ran `signoff run` on signoff/adc.toml and
signoff/dac_array.toml. Values are given at tt / ss_cold / ff_hot; the
power rows hold at tt alone. "Extracted DAC" means that both DAC arrays are
the drawn array of layout/dac_array.py as extracted by Magic (capacitance
only) and every other block is the transistor netlist of netlist/ with
estimated wire loads, the logic running through d_cosim with the slow
corner's delay (the power bench: the logic synthesised onto the kit's
cells). "Schematic" means the netlists alone. Rows not yet met, and parts
not yet built, stand in `signoff/pending`.

| Row | Limit | tt / ss_cold / ff_hot | Bench | From | Status |
|---|---|---|---|---|---|
| dc_levels_typical, dc_levels | at most 2 LSB | 0.43 / 0.43 / 0.86 LSB | levels | extracted DAC | met |
| gain_error_typical, gain_error | at most 2 % FS | 1.67 / 1.67 / 1.89 % | levels | extracted DAC | met |
| model_agreement | at most 1 LSB | not built | levels, model | - | pending |
| sampled_sfdr | at least 68 dB | 90.5 / 81.6 / 92.2 dB | sampling | extracted DAC | met |
| sndr, sndr_stretch | at least 56 dB (59 dB stretch) | not built | model | - | pending |
| inl, inl_stretch, dnl | at most 1 LSB (0.5 stretch), 0.5 LSB | not built | linearity | - | pending |
| wake | at most 1 LSB | 0 / 0 / 0 LSB | wake | extracted DAC | met |
| converting_current | at most 400 uA | 136.7 uA at tt | power | extracted DAC | met |
| powerdown_current | at most 1 uA | 0.457 uA at tt | power | extracted DAC | met |
| comparator_noise | at most 600 uV rms | 275 / 145 / 405 uV rms (estimate from .noise) | comparator | schematic | met |
| vcm_phase_margin | at least 45 deg | 76.7 / 76.1 / 77.2 deg | vcm_loop | schematic | met |
| startup_fast_ramp | 0.95 to 1.05 | 1.000 / 1.000 / 1.000 | startup | schematic | met |
| startup_slow_ramp | 0.95 to 1.05 | 1.000 / 1.000 / 1.000 | startup | schematic | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | logic | - | pending |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 | not built | flow | - | pending |

The power bench's converting current is 57.0 uA of analog supply, 13.1 uA
of reference and 66.6 uA of logic, and its power-down current 0.038 uA,
0.019 uA and 0.399 uA of the same.

The project's own rows, from the design review, in the same run:

| Row | Limit | tt / ss_cold / ff_hot | Bench | From |
|---|---|---|---|---|
| switch_stress (R9) | at most 1.5 V | 1.34 / 1.34 / 1.41 V | sampling | extracted DAC |
| top_plate_excursion (R5) | at most 0.1 V | 0.030 / 0.024 / 0.036 V | wake | extracted DAC |
| comparator_hold (R1) | 0 | 0 / 0 / 0 | comparator | schematic |
| comparator_decision | at most 8 ns | 1.03 / 7.57 / 0.54 ns | comparator | schematic |
| logic_delay (R16) | at most 3.5 ns | 1.95 / 3.15 / 1.35 ns | logic_delay | kit's cells |
| droop (R12) | at most 0.5 LSB | 0.010 / 0.003 / 0.218 LSB | droop | extracted DAC |
| long_idle (R13) | at most 0.25 LSB | 0.006 LSB at ff_hot | idle | extracted DAC |

The drawn array (signoff/dac_array.toml, same run) has zero DRC errors in
the kit's KLayout deck and matches netlist/dac_array.spice in LVS. Its own
rows, from the group capacitances of the extracted array:

| Row | Limit | Value | Corner |
|---|---|---|---|
| layout_dnl | at most 0.1 LSB | 0.012 / 0.011 / 0.013 LSB | tt / ss_cold / ff_hot |
| mismatch_dnl | at most 0.5 LSB | 0.246 LSB, worst of 20 seeds | tt |

The array is 3.49 pF at tt, with 44.4 fF of top-plate parasitic (1.27 %)
on 19,656 um2.

Two planted faults are caught in that run. On vcm_miller_to_ground (the
Vcm buffer's Miller capacitor tied to ground) the vcm_loop bench reads
33.5 to 38.8 deg of phase margin over the three corners, below the 45 deg
limit. On dac_b7_unit_on_b6 (one b7 unit's bottom plate strapped to the b6
bus in the layout script) LVS finds 508 um2 of b7 and 260 um2 of b6 against
512 and 256 in the schematic.

The verdicts were `SIGNOFF OPEN` for signoff/adc.toml, whose open rows all
stand in `signoff/pending`, and `SIGNOFF PASS` for signoff/dac_array.toml.
The whole `.ci/run` took 1111 s (doc/timing.rst).

The eight DC levels of the levels bench at tt are converted as follows.
The input is differential, at 0.5 V common mode, through 200 Ohm a side
(bench levels, tt, extracted DAC, same run).

| Level | Input (V, differential) | Code |
|---|---|---|
| 0 | -0.9000 | 43 |
| 1 | -0.6429 | 177 |
| 2 | -0.3857 | 311 |
| 3 | -0.1286 | 445 |
| 4 | +0.1286 | 578 |
| 5 | +0.3857 | 712 |
| 6 | +0.6429 | 846 |
| 7 | +0.9000 | 980 |

The worst distance from the endpoint line is 0.43 LSB and the gain error
1.67 % FS. The codes at ss_cold are the same, and at ff_hot they are 42,
177, 310, 445, 578, 713, 846 and 981. The gain error comes mostly from the
top-plate parasitic of the drawn array (design notes, section 5.2).

## 2 Ports

The macro's pins are listed below. Digital levels are VDD and VSS.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | input | 1.0 V reference, also divided for Vcm |
| VCM | output | common-mode reference, for decoupling and test; leave open in normal use |
| VINP, VINN | input | differential input, 0.5 V +-50 mV common mode, +-1.0 V differential full scale |
| CLK | input | 28 MHz, 14 cycles per conversion |
| START | input | sampled on a rising CLK edge; held high converts back to back; ignored for 26 cycles after PD falls |
| PD | input | asynchronous power-down, active high. PD must be high while VDD rises and may fall only once VDD is in range, because the macro has no power-on reset |
| D[9:0] | output | offset-binary code, 512 at zero differential input |
| READY | output | high while D holds a new code; falls at the next start and in power-down; low until the first code after wake |

## 3 Operation

A conversion takes 14 CLK cycles from the rising edge that samples START.
The sampling switches close at that edge and open at the falling edge of
cycle 2, half a cycle before the first comparison. Cycles 3 to 12 each make
one decision in the high phase of CLK, registered at the falling edge, after
which one capacitor pair moves by the EMCS rule. D and READY update in cycle
13, and every bottom plate returns to Vcm. Between conversions the switches
stay open, so their boost capacitors recharge however long the converter
idles.

In power-down the clock is gated inside the macro, every register is reset,
every pair returns to Vcm, the divider, the Vcm buffer and the bias are off,
and Vcm floats on its decoupling. The top plates are clamped to VSS, so that
they cannot follow a decaying Vcm below ground, and the boost capacitors stay
charged. After PD falls the logic ignores START for 26 cycles, which gives
the bias and the Vcm buffer time to settle. The switches track through that
count, and the first START may come 1 us after release.

## 4 Use

The project needs IHP SG13G2 under `$PDK_ROOT`, the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD, Yosys and KLayout),
ngspice 45, Icarus Verilog, Verilator, Magic, Netgen, Python 3 and the
`signoff` command. `signoff` is the project's sign-off tool: a run of
`signoff run` ends in one verdict line, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. The Python packages (NumPy, pytest, gdstk, KLayout's
module and matplotlib) are listed in requirements.txt; `make` installs them
for the python3 that it runs, so the two commands below need nothing else.

The main job converts the eight DC levels at the typical corner, on the
transistors and on the real-number model, and prints both sets of codes:

    make levels

The tests (measurements, model, logic benches, flow reports, layout
script, datasheet tables) run with:

    make test

`make flow` takes the logic through the stock flow into build/flow, `make
model` builds the model's Verilator image for the linearity bench, `make
layout` draws the DAC array into build/layout/dac_array.gds, `make signoff`
runs the whole sign-off of the converter, and `make aperture` runs the
converter at ss_cold on a full-scale sine sampled at its zero crossing,
outside CI. `make doc RUN=DIR` renews doc/figures.rst and the plots from
the run folders of a clone in DIR after its `.ci/run`. `.ci/run` builds
everything, runs the tests and signs off both configurations,
signoff/adc.toml and signoff/dac_array.toml, side by side.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block; dac_array.spice is typed out by dac_array.py beside it; adc.spice (logic through d_cosim) is the top over adc_core.spice, and adc_gates.spice names the routed logic for the benches that run it on the kit's cells |
| layout/ | dac_array.py, the gdstk script that draws one DAC side; dac_array_png.py, the picture doc/dac_array.png |
| rtl/ | sar_logic.sv, its clock gate and the d_cosim wrapper |
| model/ | sar_adc.sv, the real-number model around sar_logic.sv; model_bench.sv, its tone, ramp and level runs; parameters.py, which writes its parameter file from the block runs |
| benches/ | ngspice decks, one a bench, the model's block decks (model_array, model_settling, model_offset) and the fragments that they include; power.py, logic_delay.py, levels.py, model_tone.py, linearity.py, logic.py and flow.py are the command benches |
| clipline/ | Python measurements: SNDR, SFDR, histogram INL and DNL, DC levels, held-sample droop, supply current, logic delay, the array's DNL, the logic benches' and flow's reports, the model's runs, and the benches' post-scripts |
| flow/ | run_flow.sh with config.mk and constraint.sdc for the stock flow, the per-corner timing script, and cells_to_spice.py, which turns the routed netlist into SPICE |
| signoff/ | adc.toml, dac_array.toml, the locked limits and the pending list |
| doc/ | datasheet with its generated tables (figures.py) and plots (plots.py), design review table, design notes, bench times |
| tests/ | pytest, the logic bench and reset test (rtl/), test inputs (cases/) and planted faults |
