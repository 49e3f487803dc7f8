* ----------------------------------------------------------------------------
* front_end.spice  switches, arrays, drivers and comparator of the converter
* ----------------------------------------------------------------------------
* Included by the droop, idle, model settling and held-transfer decks, which
* drive the input sources (inp_source, inn_source), sample_logic,
* comp_clk_logic and the up and dn lines (upK_logic, dnK_logic) themselves.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

vreference vref_source 0 {vref}
rreference vref_source vref 50
xw_vref    vref 0 cparasitic c=60f

vpd        pd_logic 0 0
xbuffer_pd pd_logic pd vdd 0 digital_buffer
xbias      ibias pd vdd 0 bias
xvcm       vref vcm vcm ibias pd vdd 0 vcm_buffer
xw_vcm     vcm 0 cparasitic c=60f
* a guess for the operating point only: at ss_cold with a 0.3 V input the
* Vcm buffer and bias left the Newton iteration at NaN without it
.nodeset v(vcm)={vref/2}

* ----------------------------------------------------------------------------
* Input, 200 ohm a side
* ----------------------------------------------------------------------------
rinput_p inp_source vinp 200
rinput_n inn_source vinn 200
xw_inp   vinp 0 cparasitic c=20f
xw_inn   vinn 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Clamp off
* ----------------------------------------------------------------------------
vclamp  clamp_logic  0 0

* ----------------------------------------------------------------------------
* Logic-to-analog buffers
* ----------------------------------------------------------------------------
xbuffer_sample   sample_logic   sample   vdd 0 digital_buffer
xbuffer_clamp    clamp_logic    clamp    vdd 0 digital_buffer
xbuffer_comp_clk comp_clk_logic comp_clk vdd 0 digital_buffer
xw_sample        sample   0 cparasitic c=20f
xw_clamp         clamp    0 cparasitic c=20f
xw_comp_clk      comp_clk 0 cparasitic c=15f

xbuffer_up8 up8_logic up8 vdd 0 digital_buffer
xbuffer_up7 up7_logic up7 vdd 0 digital_buffer
xbuffer_up6 up6_logic up6 vdd 0 digital_buffer
xbuffer_up5 up5_logic up5 vdd 0 digital_buffer
xbuffer_up4 up4_logic up4 vdd 0 digital_buffer
xbuffer_up3 up3_logic up3 vdd 0 digital_buffer
xbuffer_up2 up2_logic up2 vdd 0 digital_buffer
xbuffer_up1 up1_logic up1 vdd 0 digital_buffer
xbuffer_up0 up0_logic up0 vdd 0 digital_buffer
xbuffer_dn8 dn8_logic dn8 vdd 0 digital_buffer
xbuffer_dn7 dn7_logic dn7 vdd 0 digital_buffer
xbuffer_dn6 dn6_logic dn6 vdd 0 digital_buffer
xbuffer_dn5 dn5_logic dn5 vdd 0 digital_buffer
xbuffer_dn4 dn4_logic dn4 vdd 0 digital_buffer
xbuffer_dn3 dn3_logic dn3 vdd 0 digital_buffer
xbuffer_dn2 dn2_logic dn2 vdd 0 digital_buffer
xbuffer_dn1 dn1_logic dn1 vdd 0 digital_buffer
xbuffer_dn0 dn0_logic dn0 vdd 0 digital_buffer

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
xswitch_p vinp topp sample clamp vdd 0 sample_switch
xswitch_n vinn topn sample clamp vdd 0 sample_switch

xarray_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm 0 dac_array
xarray_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 dac_array

xdriver8 up8 dn8 bp8 bn8 vref vcm vdd 0 dac_driver units=256
xdriver7 up7 dn7 bp7 bn7 vref vcm vdd 0 dac_driver units=128
xdriver6 up6 dn6 bp6 bn6 vref vcm vdd 0 dac_driver units=64
xdriver5 up5 dn5 bp5 bn5 vref vcm vdd 0 dac_driver units=32
xdriver4 up4 dn4 bp4 bn4 vref vcm vdd 0 dac_driver units=16
xdriver3 up3 dn3 bp3 bn3 vref vcm vdd 0 dac_driver units=8
xdriver2 up2 dn2 bp2 bn2 vref vcm vdd 0 dac_driver units=4
xdriver1 up1 dn1 bp1 bn1 vref vcm vdd 0 dac_driver units=2
xdriver0 up0 dn0 bp0 bn0 vref vcm vdd 0 dac_driver units=1

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* Its outputs drive nothing here but their estimated wiring, as in the
* converter, where the logic senses q through a bridge.
xcomparator topp topn comp_clk q qb vdd 0 comparator
xw_q        q    0 cparasitic c=5f
xw_qb       qb   0 cparasitic c=5f

* top-plate wiring to the comparator, estimated as in the converter's core
xw_topp topp 0 cparasitic c=2.7f
xw_topn topn 0 cparasitic c=2.7f
