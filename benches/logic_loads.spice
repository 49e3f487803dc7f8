* ----------------------------------------------------------------------------
* logic_loads.spice  loads of the synthesised logic in the converter
* ----------------------------------------------------------------------------
* Every logic output (nets named as the ports of sar_logic, without _) drives
* the digital_buffer that it drives in the analog core, with that net's wire
* load. The buffers and their loads are on vdd_core, which the including
* deck drives, so that VDD carries the logic's own current alone (the
* converter's power run counts the buffers).

.include pin_loads.spice

* estimated routing of the logic block
xw_clk_logic clk 0 cparasitic c=40f
xw_q         q   0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Loads: the analog core's buffers, on vdd_core
* ----------------------------------------------------------------------------
xbuf_sample   sample    sample_b   vdd_core 0 digital_buffer
xbuf_comp_clk comp_clk  comp_clk_b vdd_core 0 digital_buffer
xbuf_pd       pd_analog pd_b       vdd_core 0 digital_buffer
xbuf_clamp    clamp     clamp_b    vdd_core 0 digital_buffer
xw_sample   sample_b   0 cparasitic c=20f
xw_comp_clk comp_clk_b 0 cparasitic c=15f
xw_pd_b     pd_b       0 cparasitic c=30f
xw_clamp    clamp_b    0 cparasitic c=20f

xbuf_up8 up8 up8_b vdd_core 0 digital_buffer
xbuf_up7 up7 up7_b vdd_core 0 digital_buffer
xbuf_up6 up6 up6_b vdd_core 0 digital_buffer
xbuf_up5 up5 up5_b vdd_core 0 digital_buffer
xbuf_up4 up4 up4_b vdd_core 0 digital_buffer
xbuf_up3 up3 up3_b vdd_core 0 digital_buffer
xbuf_up2 up2 up2_b vdd_core 0 digital_buffer
xbuf_up1 up1 up1_b vdd_core 0 digital_buffer
xbuf_up0 up0 up0_b vdd_core 0 digital_buffer
xbuf_dn8 dn8 dn8_b vdd_core 0 digital_buffer
xbuf_dn7 dn7 dn7_b vdd_core 0 digital_buffer
xbuf_dn6 dn6 dn6_b vdd_core 0 digital_buffer
xbuf_dn5 dn5 dn5_b vdd_core 0 digital_buffer
xbuf_dn4 dn4 dn4_b vdd_core 0 digital_buffer
xbuf_dn3 dn3 dn3_b vdd_core 0 digital_buffer
xbuf_dn2 dn2 dn2_b vdd_core 0 digital_buffer
xbuf_dn1 dn1 dn1_b vdd_core 0 digital_buffer
xbuf_dn0 dn0 dn0_b vdd_core 0 digital_buffer

xbuf_d9 code9 d9 vdd_core 0 digital_buffer
xbuf_d8 code8 d8 vdd_core 0 digital_buffer
xbuf_d7 code7 d7 vdd_core 0 digital_buffer
xbuf_d6 code6 d6 vdd_core 0 digital_buffer
xbuf_d5 code5 d5 vdd_core 0 digital_buffer
xbuf_d4 code4 d4 vdd_core 0 digital_buffer
xbuf_d3 code3 d3 vdd_core 0 digital_buffer
xbuf_d2 code2 d2 vdd_core 0 digital_buffer
xbuf_d1 code1 d1 vdd_core 0 digital_buffer
xbuf_d0 code0 d0 vdd_core 0 digital_buffer
xbuf_ready ready ready_pin vdd_core 0 digital_buffer
xloads d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready_pin vdd_core 0 pin_loads
