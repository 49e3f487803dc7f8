clipline aperture: first decision on a full-scale sine at its zero crossing
* ----------------------------------------------------------------------------
* aperture.sp  held sample against code at the steepest input
* ----------------------------------------------------------------------------
* A 0.97 MHz sine of 0.99 V peak differential crosses zero where the
* switches open in the first conversion (the falling edge of its cycle 2),
* where it slews fastest. The post-script compares the code with the
* differential top-plate voltage held at the first comparison. Run outside
* CI by 'make aperture' at ss_cold.

.include ../netlist/adc.spice
.include pin_loads.spice

.param vref=1.0 vicm=0.5 vdd=1.2
.param tclk=35.714n
.param fin=0.97meg amplitude=0.99
.param topen={31*tclk + 2.5*tclk}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd  vdd  0 pwl(0 0 100n {vdd})
vrefs vref_s 0 {vref}
rref vref_s vref 50

* ----------------------------------------------------------------------------
* Sine input, 200 ohm per side
* ----------------------------------------------------------------------------
* The phase puts the rising zero crossing at topen.
vinp_s inp_s 0 sin({vicm} {amplitude/2} {fin} 0 0 {-360*fin*topen})
vinn_s inn_s 0 sin({vicm} {-amplitude/2} {fin} 0 0 {-360*fin*topen})
rinp inp_s vinp 200
rinn inn_s vinn 200
xw_inp vinp 0 cparasitic c=20f
xw_inn vinn 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Clock, start and power-down, 100 ps edges
* ----------------------------------------------------------------------------
* The clock starts four periods in, once the supply is up: at ff_hot its
* first edge during the supply ramp met a rejected time step, which
* d_cosim's Icarus interface reports as a time reversal. The edges keep
* their times, so the wake count and the conversions are unchanged.
vclk  clk_s   0 pulse(0 {vdd} {4*tclk} 100p 100p {tclk/2-100p} {tclk})
vstart start_s 0 pwl(0 0 1.05u 0 1.0501u {vdd})
vpd   pd_s    0 pwl(0 0 100n {vdd} 150n {vdd} 150.1n 0)
rclk   clk_s   clk   50
rstart start_s start 50
rpd    pd_s    pd    50
xw_clk   clk   0 cparasitic c=20f
xw_start start 0 cparasitic c=20f
xw_pd    pd    0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xadc vinp vinn vref vcm clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 adc
xw_vcm_pin vcm 0 cparasitic c=20f
xloads d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 pin_loads

.control
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready)
+ v(xadc.xcore.sample) v(xadc.xcore.comp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(inp_s) v(inn_s)
tran 0.1n 1.6u
linearize v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(xadc.xcore.sample) v(xadc.xcore.comp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(inp_s) v(inn_s)
set wr_singlescale
set wr_vecnames
wrdata aperture.txt v(ready) v(xadc.xcore.sample) v(xadc.xcore.comp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(inp_s) v(inn_s) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end
