clipline supply: eight DC levels with the rails through package and grid
* ----------------------------------------------------------------------------
* supply.sp  DC levels with VDD and VSS through package and grid
* ----------------------------------------------------------------------------
* The levels run of the whole converter with its rails fed as on a chip.
* The supply bench's command (supply.py) runs it three times: with the
* rails shorted (rail = 0), through package and grid with the logic on
* VDD and VSS, and through package and grid with the logic on a pair of
* its own. The logic's current is replayed from the power bench's
* cell-level record.

.include ../netlist/adc.spice
.include pin_loads.spice

.param tclk=35.714n
.param t1=1.357u

* ----------------------------------------------------------------------------
* Rails, package and grid
* ----------------------------------------------------------------------------
* Each rail has one bond wire and package trace (0.3 ohm, 1.5 nH) to a pad,
* 200 pF of the chip's own decoupling with 2 ohm of series resistance
* across the pads, and 2 ohm of grid from the pad to the macro's pin. With
* rail = 0 the same elements are 1 mOhm and 1 pH. With 0.5 ohm of series
* resistance the package rang at about 200 MHz after every clock edge and
* the run took more than 40 minutes.
vboard vdd_board 0 pwl(0 0 100n {vdd})

rpackage_vdd vdd_board    vdd_package {0.3*rail+1m}
lpackage_vdd vdd_package  vdd_pad     {1.5n*rail+1p}
rpackage_vss 0            vss_package {0.3*rail+1m}
lpackage_vss vss_package  vss_pad     {1.5n*rail+1p}

cchip        vdd_pad      chip_decap  200p
rchip        chip_decap   vss_pad     2

rgrid_vdd    vdd_pad      vdd         {2*rail+1m}
rgrid_vss    vss_pad      vss         {2*rail+1m}

* the logic's own pair, VDDD and VSSD, with the same package, decoupling
* and grid; only the logic's replayed current draws on it
vboard_logic   vddd_board    0 pwl(0 0 100n {vdd})
rpackage_vddd  vddd_board    vddd_package {0.3*rail+1m}
lpackage_vddd  vddd_package  vddd_pad     {1.5n*rail+1p}
rpackage_vssd  0             vssd_package {0.3*rail+1m}
lpackage_vssd  vssd_package  vssd_pad     {1.5n*rail+1p}
cchip_logic    vddd_pad      logic_decap  200p
rchip_logic    logic_decap   vssd_pad     2
rgrid_vddd     vddd_pad      vddd         {2*rail+1m}
rgrid_vssd     vssd_pad      vssd         {2*rail+1m}

vrefs vref_s 0 {vref}
rref vref_s vref 50

* ----------------------------------------------------------------------------
* Differential input, 200 ohm per side, against the board's ground
* ----------------------------------------------------------------------------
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
xadc vinp vinn vref vcm clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vss adc

xloads d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vss pin_loads

xw_vcm_pin vcm 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* A 1 Tohm shunt on every node lets the operating point converge with the
* supply at 0 V (see the wake deck).
.option rshunt=1e12

.control
set num_threads=1
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready)
+ v(xadc.xcore.sample) v(inp_s) v(inn_s) v(vdd) v(vss)
+ v(xadc.xcore.comp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn)
tran 1n 5.1u
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(ready) v(xadc.xcore.sample) v(inp_s) v(inn_s) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.xcore.comp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(vdd) v(vss)
.endc

.end
