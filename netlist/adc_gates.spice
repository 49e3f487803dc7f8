* ----------------------------------------------------------------------------
* adc_gates.spice  converter top with the synthesised logic cells
* ----------------------------------------------------------------------------
* The power bench's top: the logic is the kit's standard cells from
* 'make logic', so that the current rows include it.

.include adc_core.spice
.include ../build/logic/sar_logic_cells.spice

.subckt adc_gates vinp vinn vref vcm clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vss

xlogic clk start pd q
+ c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l ready_l
+ up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ sample_l comp_clk_l pd_int_l clamp_l vdd vss sar_logic

* estimated routing of the logic block
xw_clk   clk   vss cparasitic c=40f
xw_q     q     vss cparasitic c=10f

xcore vinp vinn vref vcm
+ c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l ready_l
+ up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ sample_l comp_clk_l pd_int_l clamp_l
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready q vdd vss adc_core

.ends adc_gates
