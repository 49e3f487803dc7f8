clipline levels: eight DC levels across +-0.9 FS on the whole converter
* ----------------------------------------------------------------------------
* levels.sp  eight DC levels through the whole converter
* ----------------------------------------------------------------------------
* The supply rises in 100 ns with PD high, as the macro requires. The logic
* wakes at 150 ns and converts back to back from the first START after the
* wake count. Each level is applied half a conversion ahead of its own
* sampling window. The levels bench's command (levels.py) runs this deck and
* reads levels.txt.

.include ../netlist/adc.spice
.include pin_loads.spice

* vdd, vref and vicm come from the corner's header. A .param of them here
* would override the header, and the converter would run at 1.2 V and 0.5 V
* at every corner.
.param tclk=35.714n
.param t1=1.357u

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd  vdd  0 pwl(0 0 100n {vdd})
vrefs vref_s 0 {vref}
rref vref_s vref 50

* ----------------------------------------------------------------------------
* Differential input, 200 ohm per side
* ----------------------------------------------------------------------------
* levels in volts differential, -0.9 to +0.9 in seven equal steps
.param l0=-0.9 l1=-0.64286 l2=-0.38571 l3=-0.12857
.param l4=0.12857 l5=0.38571 l6=0.64286 l7=0.9

vinp_s inp_s 0 pwl(
+ 0 {vicm+l0/2} {t1+0u} {vicm+l0/2} {t1+0u+1n} {vicm+l1/2}
+ {t1+0.5u} {vicm+l1/2} {t1+0.5u+1n} {vicm+l2/2} {t1+1u} {vicm+l2/2}
+ {t1+1u+1n} {vicm+l3/2} {t1+1.5u} {vicm+l3/2} {t1+1.5u+1n} {vicm+l4/2}
+ {t1+2u} {vicm+l4/2} {t1+2u+1n} {vicm+l5/2} {t1+2.5u} {vicm+l5/2}
+ {t1+2.5u+1n} {vicm+l6/2} {t1+3u} {vicm+l6/2} {t1+3u+1n} {vicm+l7/2})
vinn_s inn_s 0 pwl(
+ 0 {vicm-l0/2} {t1+0u} {vicm-l0/2} {t1+0u+1n} {vicm-l1/2}
+ {t1+0.5u} {vicm-l1/2} {t1+0.5u+1n} {vicm-l2/2} {t1+1u} {vicm-l2/2}
+ {t1+1u+1n} {vicm-l3/2} {t1+1.5u} {vicm-l3/2} {t1+1.5u+1n} {vicm-l4/2}
+ {t1+2u} {vicm-l4/2} {t1+2u+1n} {vicm-l5/2} {t1+2.5u} {vicm-l5/2}
+ {t1+2.5u+1n} {vicm-l6/2} {t1+3u} {vicm-l6/2} {t1+3u+1n} {vicm-l7/2})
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

xloads d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 pin_loads

xw_vcm_pin vcm 0 cparasitic c=20f
* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The top plates and the comparator clock give the held sample at each
* first comparison.
.control
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready)
+ v(xadc.xcore.sample) v(inp_s) v(inn_s)
+ v(xadc.xcore.comp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn)
tran 1n 5.1u
linearize v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(xadc.xcore.sample) v(inp_s) v(inn_s)
+ v(xadc.xcore.comp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn)
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(ready) v(xadc.xcore.sample) v(inp_s) v(inn_s) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.xcore.comp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn)
.endc

.end
