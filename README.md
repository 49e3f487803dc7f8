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

The table lists every row of the specification with the figure reached so
far, the corner and the run that made it. Schematic means the transistor
netlists of netlist/ with estimated wire loads; no block is drawn yet. Rows
not yet met, and parts not yet built, stand in `signoff/pending`.

Every figure below comes from one run of `signoff run signoff/adc.toml`
inside `.ci/run` on a clean clone, on 2026-12-24, of the commit "Give the
power bench room for shared cores". Values are given at tt / ss_cold /
ff_hot; the power rows hold at tt alone. "Schematic" means the transistor
netlists of netlist/ with estimated wire loads, the logic through d_cosim
(the power bench: the logic synthesised onto the kit's cells).

| Row | Limit | tt / ss_cold / ff_hot | Bench | From | Status |
|---|---|---|---|---|---|
| dc_levels_typical, dc_levels | at most 2 LSB | 0.57 / 0.43 / 1.43 LSB | levels | schematic | met |
| gain_error_typical, gain_error | at most 2 % FS | 0.59 / 0.80 / 0.48 % | levels | schematic | met |
| model_agreement | at most 1 LSB | not built | levels, model | - | pending |
| sampled_sfdr | at least 68 dB | 91.8 / 93.4 / 81.0 dB | sampling | schematic | met |
| sndr, sndr_stretch | at least 56 dB (59 dB stretch) | not built | model | - | pending |
| inl, inl_stretch, dnl | at most 1 LSB (0.5 stretch), 0.5 LSB | not built | linearity | - | pending |
| wake | at most 1 LSB | 0 / 0 / 0 LSB | wake | schematic | met |
| converting_current | at most 400 uA | 132.0 uA at tt | power | schematic | met |
| powerdown_current | at most 1 uA | 0.455 uA at tt | power | schematic | met |
| comparator_noise | at most 600 uV rms | 275 / 145 / 405 uV rms (estimate from .noise) | comparator | schematic | met |
| vcm_phase_margin | at least 45 deg | 76.7 / 76.1 / 77.2 deg | vcm_loop | schematic | met |
| startup_fast_ramp | 0.95 to 1.05 | 1.000 / 1.000 / 1.000 | startup | schematic | met |
| startup_slow_ramp | 0.95 to 1.05 | 1.000 / 1.000 / 1.000 | startup | schematic | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | logic | - | pending |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 | not built | flow | - | pending |

The project's own rows, from the design review:

| Row | Limit | tt / ss_cold / ff_hot | Bench |
|---|---|---|---|
| switch_stress (R9) | at most 1.5 V | 1.30 / 1.33 / 1.40 V | sampling |
| top_plate_excursion (R5) | at most 0.1 V | 0.077 / 0.027 / 0.042 V | wake |
| comparator_hold (R1) | 0 | 0 / 0 / 0 | comparator |
| comparator_decision | at most 8 ns | 1.03 / 7.57 / 0.54 ns | comparator |

The planted fault vcm_miller_to_ground (tests/faults: the Vcm buffer's
Miller capacitor tied to ground) is caught: on the patched buffer the
vcm_loop bench of the same run reads 33.5 to 38.8 deg of phase margin over
the three corners, below the 45 deg limit.

The verdict of that run was `SIGNOFF OPEN`: the rows marked pending above
stand in `signoff/pending`; the whole `.ci/run` took 57 minutes
(doc/timing.rst).

The eight DC levels of the levels bench at tt are converted as follows.

Run: the levels bench of the same CI run, tt, schematic. The input is
differential, at 0.5 V common mode, through 200 Ohm a side.

| Level | Input (V, differential) | Code |
|---|---|---|
| 0 | -0.9000 | 48 |
| 1 | -0.6429 | 180 |
| 2 | -0.3857 | 313 |
| 3 | -0.1286 | 445 |
| 4 | +0.1286 | 578 |
| 5 | +0.3857 | 710 |
| 6 | +0.6429 | 842 |
| 7 | +0.9000 | 975 |

The worst distance from the endpoint line is 0.57 LSB and the gain error
0.59 % FS. At ss_cold the codes are 47, 180, 312, 445, 578, 711, 843, 976,
and at ff_hot 49, 181, 313, 445, 578, 709, 842, 975 (same run).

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

The project needs IHP SG13G2 under `$PDK_ROOT`, ngspice 45, Icarus Verilog,
Yosys, Magic, Netgen, KLayout, Python 3 and the `signoff` command. `signoff`
is the project's sign-off tool: a run of `signoff run` ends in one verdict
line, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`. The Python packages
(NumPy, pytest, gdstk and KLayout's module) are listed in requirements.txt;
`make` installs them for the python3 that it runs, so the two commands
below need nothing else.

The main job converts the eight DC levels at the typical corner and prints
their codes:

    make levels

It ends with status 0 when the converter converts, and names the rows it
cannot judge yet (model_agreement, until the real-number model exists).

The tests (measurements, logic sequence, layout script) run with:

    make test

`make layout` draws the DAC array into build/layout/dac_array.gds,
`make signoff` runs the whole sign-off of the converter, and `make
aperture` runs the converter at ss_cold on a full-scale sine sampled at its
zero crossing, outside CI. `.ci/run` builds everything, runs the tests and
signs off both configurations, signoff/adc.toml and signoff/dac_array.toml,
side by side.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block; dac_array.spice is typed out by dac_array.py beside it; adc.spice (logic through d_cosim) is the top over adc_core.spice, and adc_gates.spice names the synthesised logic for the benches that run it on the kit's cells |
| layout/ | dac_array.py, the gdstk script that draws one DAC side; dac_array_png.py, the picture doc/dac_array.png |
| rtl/ | sar_logic.sv, its clock gate and the d_cosim wrapper |
| benches/ | ngspice decks, one a bench; power.py and logic_delay.py are the command benches that write and run their own decks |
| clipline/ | Python measurements: SNDR, SFDR, histogram INL and DNL, DC levels, held-sample droop, supply current, logic delay, the array's DNL, and the benches' post-scripts |
| flow/ | synthesis of the logic onto the kit's cells |
| signoff/ | adc.toml, dac_array.toml, the locked limits and the pending list |
| doc/ | design review table, design notes, bench times, the drawn array |
| tests/ | pytest, the logic sequence test, test inputs (cases/) and planted faults |
