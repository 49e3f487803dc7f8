* ----------------------------------------------------------------------------
* power_analog.spice  converter with the co-simulated logic, power runs
* ----------------------------------------------------------------------------
* The logic's current is taken by the logic run, so here d_cosim and its
* bridges stand in for it and draw nothing. The digital_buffer blocks of
* the analog core are on VDD and count here.

.include pin_loads.spice

.param vin=0.3

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
vrefs vref_s 0 {vref}
rref  vref_s vref 50

* ----------------------------------------------------------------------------
* Differential input, 200 ohm per side
* ----------------------------------------------------------------------------
vinp_s inp_s 0 {vicm+vin/2}
vinn_s inn_s 0 {vicm-vin/2}
rinp inp_s vinp 200
rinn inn_s vinn 200
xw_inp vinp 0 cparasitic c=20f
xw_inn vinn 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xadc vinp vinn vref vcm clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 adc
xw_vcm_pin vcm 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Pin loads, outside the macro
* ----------------------------------------------------------------------------
vpins vdd_pins 0 pwl(0 0 100n {vdd})
xloads d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd_pins 0 pin_loads
