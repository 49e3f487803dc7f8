* ----------------------------------------------------------------------------
* adc.spice  clipline converter top with the co-simulated logic
* ----------------------------------------------------------------------------
* Included by the whole-converter decks; not a signed-off cell. The logic
* runs in Icarus through d_cosim, built by 'make rtl' into build/rtl.

.include adc_core.spice

.subckt adc vinp vinn vref vcm clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vss

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The bridges only sense and drive gates: every output goes through a
* digital_buffer on VDD before it reaches an analog block or a pin.
* The logic's pd_analog output is PD itself. d_cosim with Icarus passes at
* most 32 output bits (33 hung the simulation at time zero), so the analog
* blocks take PD from the pin, through the core's buffer, as the logic would.
abridge_in [clk start pd q] [clk_d start_d pd_d q_d] sense
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

acosim [clk_d start_d pd_d q_d]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ready_d
+  up8 up7 up6 up5 up4 up3 up2 up1 up0
+  dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  sample_d comp_clk_d clamp_d] null sar
* delay: the logic's slowest clock-to-output path on the kit's cells is
* 3.15 ns at ss_cold (sample; up and dn 1.32 ns, comp_clk 1.37 ns), 1.95 ns
* at tt and 1.35 ns at ff_hot (bench logic_delay). Every output takes 3.5 ns
* at every corner, so each converter run sees at least the slow corner's
* delay; the own row logic_delay holds the cells to it.
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=3.5n

abridge_out
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ready_d
+  up8 up7 up6 up5 up4 up3 up2 up1 up0
+  dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  sample_d comp_clk_d clamp_d]
+ [c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l ready_l
+  up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+  dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+  sample_l comp_clk_l clamp_l] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
xcore vinp vinn vref vcm
+ c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l ready_l
+ up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ sample_l comp_clk_l pd clamp_l
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready q vdd vss adc_core

.ends adc
