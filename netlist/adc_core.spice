* ----------------------------------------------------------------------------
* adc_core.spice  analog core of the converter below its logic
* ----------------------------------------------------------------------------
* Every logic output reaches the analog blocks and the pins through a
* digital_buffer on VDD. adc.spice puts the co-simulated logic above it;
* the power and logic_delay benches run the synthesised cells
* (adc_gates.spice) alone, loaded by the buffers that they drive here.

.include sample_switch.spice
.include dac_array.spice
.include dac_driver.spice
.include comparator.spice
.include vcm_buffer.spice
.include bias.spice
.include digital_buffer.spice

.subckt adc_core vinp vinn vref vcm
+ c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l ready_l
+ up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ sample_l comp_clk_l pd_int_l clamp_l
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready q vdd vss

* ----------------------------------------------------------------------------
* Logic-to-analog buffers
* ----------------------------------------------------------------------------
xbuf_sample   sample_l   sample   vdd vss digital_buffer
xbuf_comp_clk comp_clk_l comp_clk vdd vss digital_buffer
xbuf_pd       pd_int_l   pd_int   vdd vss digital_buffer
xbuf_clamp    clamp_l    clamp    vdd vss digital_buffer

xbuf_up8 up8_l up8 vdd vss digital_buffer
xbuf_up7 up7_l up7 vdd vss digital_buffer
xbuf_up6 up6_l up6 vdd vss digital_buffer
xbuf_up5 up5_l up5 vdd vss digital_buffer
xbuf_up4 up4_l up4 vdd vss digital_buffer
xbuf_up3 up3_l up3 vdd vss digital_buffer
xbuf_up2 up2_l up2 vdd vss digital_buffer
xbuf_up1 up1_l up1 vdd vss digital_buffer
xbuf_up0 up0_l up0 vdd vss digital_buffer
xbuf_dn8 dn8_l dn8 vdd vss digital_buffer
xbuf_dn7 dn7_l dn7 vdd vss digital_buffer
xbuf_dn6 dn6_l dn6 vdd vss digital_buffer
xbuf_dn5 dn5_l dn5 vdd vss digital_buffer
xbuf_dn4 dn4_l dn4 vdd vss digital_buffer
xbuf_dn3 dn3_l dn3 vdd vss digital_buffer
xbuf_dn2 dn2_l dn2 vdd vss digital_buffer
xbuf_dn1 dn1_l dn1 vdd vss digital_buffer
xbuf_dn0 dn0_l dn0 vdd vss digital_buffer

xbuf_d9 c9_l d9 vdd vss digital_buffer
xbuf_d8 c8_l d8 vdd vss digital_buffer
xbuf_d7 c7_l d7 vdd vss digital_buffer
xbuf_d6 c6_l d6 vdd vss digital_buffer
xbuf_d5 c5_l d5 vdd vss digital_buffer
xbuf_d4 c4_l d4 vdd vss digital_buffer
xbuf_d3 c3_l d3 vdd vss digital_buffer
xbuf_d2 c2_l d2 vdd vss digital_buffer
xbuf_d1 c1_l d1 vdd vss digital_buffer
xbuf_d0 c0_l d0 vdd vss digital_buffer
xbuf_ready ready_l ready vdd vss digital_buffer

* ----------------------------------------------------------------------------
* Sampling and DAC
* ----------------------------------------------------------------------------
xsw_p vinp topp sample clamp vdd vss sample_switch
xsw_n vinn topn sample clamp vdd vss sample_switch

xdac_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm vss dac_array
xdac_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss dac_array

xdrv8 up8 dn8 bp8 bn8 vref vcm vdd vss dac_driver units=256
xdrv7 up7 dn7 bp7 bn7 vref vcm vdd vss dac_driver units=128
xdrv6 up6 dn6 bp6 bn6 vref vcm vdd vss dac_driver units=64
xdrv5 up5 dn5 bp5 bn5 vref vcm vdd vss dac_driver units=32
xdrv4 up4 dn4 bp4 bn4 vref vcm vdd vss dac_driver units=16
xdrv3 up3 dn3 bp3 bn3 vref vcm vdd vss dac_driver units=8
xdrv2 up2 dn2 bp2 bn2 vref vcm vdd vss dac_driver units=4
xdrv1 up1 dn1 bp1 bn1 vref vcm vdd vss dac_driver units=2
xdrv0 up0 dn0 bp0 bn0 vref vcm vdd vss dac_driver units=1

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
xcmp topp topn comp_clk q qb vdd vss comparator

* ----------------------------------------------------------------------------
* Reference side
* ----------------------------------------------------------------------------
xvcm vref vcm vcm ibias pd_int vdd vss vcm_buffer
xbias ibias pd_int vdd vss bias

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xw_vcm      vcm      vss cparasitic c=60f
xw_vref     vref     vss cparasitic c=60f
xw_sample   sample   vss cparasitic c=20f
xw_comp_clk comp_clk vss cparasitic c=15f
xw_pd       pd_int   vss cparasitic c=30f
xw_clamp    clamp    vss cparasitic c=20f
xw_q        q        vss cparasitic c=5f
xw_qb       qb       vss cparasitic c=5f

* top-plate routes
* The arrays face each other across the channel that holds the comparator,
* with each switch beside its array's top-plate pin. Each route is about
* 20 um of 1.64 um TopMetal1 over a grounded Metal4 shield, at 19.3 aF/um2
* and 52.7 aF/um of fringe on each edge (the kit's extraction rules), so
* 2.7 fF a side. The macro's extraction replaces it once the macro is drawn.
xw_topp_route topp vss cparasitic c=2.7f
xw_topn_route topn vss cparasitic c=2.7f

.ends adc_core
