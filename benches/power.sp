clipline power: supply and reference current with the logic on kit cells
* ----------------------------------------------------------------------------
* power.sp  power-down and converting current from one transient
* ----------------------------------------------------------------------------
* The logic here is the synthesised netlist on the kit's standard cells, so
* that both current rows include it. The supply rises in 100 ns with PD
* high, as the macro requires, and the power-down current is averaged from
* 0.3 to 0.5 us. START is held high across the release of PD at 0.51 us, so
* the converter starts after its wake count and converts back to back; the
* converting current is averaged over the one conversion between the first
* two READY pulses. Starting from zero supply gives every latch of the logic
* a defined start. The standard cells make this the slowest bench per
* microsecond, so the record is kept short.

.include ../netlist/adc_gates.spice
.include pin_loads.spice

.param vref=1.0 vicm=0.5 vdd=1.2
.param tclk=35.714n
.param vin=0.3

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd  vdd  0 pwl(0 0 100n {vdd})
vrefs vref_s 0 {vref}
rref vref_s vref 50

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
* Clock, start and power-down, 100 ps edges
* ----------------------------------------------------------------------------
vclk   clk_s   0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
vstart start_s 0 pwl(0 0 100n {vdd})
vpd    pd_s    0 pwl(0 0 100n {vdd} 0.51u {vdd} 0.5101u 0)
rclk   clk_s   clk   50
rstart start_s start 50
rpd    pd_s    pd    50
xw_clk   clk   0 cparasitic c=20f
xw_start start 0 cparasitic c=20f
xw_pd    pd    0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xadc vinp vinn vref vcm clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 adc_gates
xw_vcm_pin vcm 0 cparasitic c=20f

xloads d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 pin_loads


.control
save i(vdd) i(vrefs) v(ready) v(vdd)
tran 1n 2.5u
meas tran supply avg v(vdd) from=0.3u to=0.5u
let half = supply / 2
meas tran first_ready when v(ready)=$&half rise=1
meas tran second_ready when v(ready)=$&half rise=2
meas tran pd_supply   avg i(vdd)   from=0.3u to=0.5u
meas tran pd_ref      avg i(vrefs) from=0.3u to=0.5u
meas tran conv_supply avg i(vdd)   from=$&first_ready to=$&second_ready
meas tran conv_ref    avg i(vrefs) from=$&first_ready to=$&second_ready
let powerdown_ua = -(pd_supply + pd_ref) * 1e6
let converting_ua = -(conv_supply + conv_ref) * 1e6
let powerdown_supply_ua = -pd_supply * 1e6
let converting_supply_ua = -conv_supply * 1e6
print powerdown_ua converting_ua powerdown_supply_ua converting_supply_ua
.endc

.end
