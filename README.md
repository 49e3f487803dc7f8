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

RESULTS_TABLE

The eight DC levels of the levels bench at tt are converted as follows.

LEVELS_TABLE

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
Yosys, Python 3 with NumPy and pytest, and the `signoff` command, which is
the project's sign-off tool. A run of `signoff run` ends in one verdict line,
and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

The main job converts the eight DC levels at the typical corner and prints
their codes:

    make levels

The tests (measurements, logic sequence) run with:

    make test

`make signoff` runs the whole sign-off, as CI does, and `make aperture`
runs the converter at ss_cold on a full-scale sine sampled at its zero
crossing, outside CI.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block; dac_array.spice is typed out by dac_array.py beside it; adc.spice (logic through d_cosim) and adc_gates.spice (logic on the kit's cells) are the tops over adc_core.spice |
| rtl/ | sar_logic.sv, its clock gate and the d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| clipline/ | Python measurements: SNDR, SFDR, histogram INL and DNL, DC levels, and the benches' post-scripts |
| flow/ | synthesis of the logic onto the kit's cells for the power bench |
| signoff/ | adc.toml, the locked limits and the pending list |
| doc/ | design review table, design notes, bench times |
| tests/ | pytest, the logic sequence test, planted faults |
