clipline wake: first conversion after power-down on the whole converter
* ----------------------------------------------------------------------------
* wake.sp  power-down in mid-conversion, then wake from discharged Vcm
* ----------------------------------------------------------------------------
* The supply rises with PD high; the converter wakes at 150 ns and converts
* input A back to back. Power-down
* is entered in the middle of the second conversion; while it is down the
* input moves to B and a bench transistor discharges Vcm and its decoupling,
* standing for the leakage of a long power-down. PD is released at t0 and
* START rises at t0 + 1 us. The post-script compares the first code with the
* last one of the record, taken 1.5 us later on the same input.

.include ../netlist/adc.spice
.include pin_loads.spice

.param vref=1.0 vicm=0.5 vdd=1.2
.param tclk=35.714n
.param va=0.35 vb=-0.6
.param tpd=1.82u t0=2.6u

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd  vdd  0 pwl(0 0 100n {vdd})
vrefs vref_s 0 {vref}
rref vref_s vref 50

* ----------------------------------------------------------------------------
* Differential input, 200 ohm per side, moved while powered down
* ----------------------------------------------------------------------------
vinp_s inp_s 0 pwl(0 {vicm+va/2} 2.0u {vicm+va/2} 2.001u {vicm+vb/2})
vinn_s inn_s 0 pwl(0 {vicm-va/2} 2.0u {vicm-va/2} 2.001u {vicm-vb/2})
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
vclk   clk_s   0 pulse(0 {vdd} {4*tclk} 100p 100p {tclk/2-100p} {tclk})
vstart start_s 0 pwl(0 0 1.05u 0 1.0501u {vdd} {tpd} {vdd} {tpd+0.1n} 0 {t0+1u} 0 {t0+1u+0.1n} {vdd})
vpd    pd_s    0 pwl(0 0 100n {vdd} 150n {vdd} 150.1n 0 {tpd} 0 {tpd+0.1n} {vdd} {t0} {vdd} {t0+0.1n} 0)
rclk   clk_s   clk   50
rstart start_s start 50
rpd    pd_s    pd    50
xw_clk   clk   0 cparasitic c=20f
xw_start start 0 cparasitic c=20f
xw_pd    pd    0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Vcm discharge while powered down
* ----------------------------------------------------------------------------
vdis dis 0 pwl(0 0 1.9u 0 1.9001u {vdd} 2.4u {vdd} 2.4001u 0)
xmdis vcm dis 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=8.6u pd=4.3u
xw_vcm_pin vcm 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xadc vinp vinn vref vcm clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 adc

xloads d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 pin_loads

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* With the supply at 0 V and VREF and the inputs already up, the forward-
* biased wells and the floating plates left the operating point to
* ngspice's transient fallback. A 1 Tohm shunt on every node gives it a
* direct solution. 1 Gohm did too, but moved the codes by 2 LSB.
.option rshunt=1e12

.control
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(pd) v(vdd)
+ v(xadc.xcore.sample) v(inp_s) v(inn_s) v(xadc.xcore.topp) v(xadc.xcore.topn) v(vcm)
tran 1n 5.65u
meas tran topp_min min v(xadc.xcore.topp)
meas tran topp_max max v(xadc.xcore.topp)
meas tran topn_min min v(xadc.xcore.topn)
meas tran topn_max max v(xadc.xcore.topn)
meas tran vcm_low min v(vcm) from=2.4u to=2.6u
meas tran vcm_first_sample find v(vcm) at=3.7u
meas tran supply avg v(vdd) from=0 to=5.65u
* larger and smaller of two scalars as (a + b +- |a - b|) / 2
let top_low = (topp_min + topn_min - abs(topp_min - topn_min)) / 2
let top_high = (topp_max + topn_max + abs(topp_max - topn_max)) / 2
let above = top_high - supply
let below = 0 - top_low
let beyond = (above + below + abs(above - below)) / 2
let top_excursion_v = (beyond + abs(beyond)) / 2
print top_low top_high top_excursion_v vcm_low vcm_first_sample
linearize v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(pd) v(xadc.xcore.sample) v(inp_s) v(inn_s) v(vcm)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(ready) v(xadc.xcore.sample) v(inp_s) v(inn_s) v(pd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vcm)
.endc

.end
