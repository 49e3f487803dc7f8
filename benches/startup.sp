startup  bias start-up from slow and fast supply ramps
* ----------------------------------------------------------------------------
* startup.sp  bias start-up from slow and fast supply ramps
* ----------------------------------------------------------------------------

.include ../netlist/bias.spice
.include ../netlist/vcm_buffer.spice

* reference and power-down
vreference vref_source 0 {vref}
rreference vref_source vref 50
vpd        pd          0    0

* supply ramps, 10 ohm source
vramp_fast   supply_fast 0        pwl(0 0 1u {vdd})
vramp_slow   supply_slow 0        pwl(0 0 1m {vdd})
vsteady      supply_held 0        {vdd}
rsource_fast supply_fast vdd_fast 10
rsource_slow supply_slow vdd_slow 10
rsource_held supply_held vdd_held 10

* bias loaded by the Vcm buffer, current sensed on the bias line
xbias_fast   ibias_fast pd vdd_fast 0 bias
vsense_fast  ibias_fast load_fast 0
xbuffer_fast vref vcm_fast vcm_fast load_fast pd vdd_fast 0 vcm_buffer

xbias_slow   ibias_slow pd vdd_slow 0 bias
vsense_slow  ibias_slow load_slow 0
xbuffer_slow vref vcm_slow vcm_slow load_slow pd vdd_slow 0 vcm_buffer

* reference copy, solved at its operating point
xbias_held   ibias_held pd vdd_held 0 bias
vsense_held  ibias_held load_held 0
xbuffer_held vref vcm_held vcm_held load_held pd vdd_held 0 vcm_buffer
.nodeset v(xbias_held.n1)=0.3 v(xbias_held.p2)={vdd-0.6}

.control
save vsense_fast#branch vsense_slow#branch vsense_held#branch
op
let iheld = vsense_held#branch
let ibias = iheld*1e6
set iheld = $&iheld
echo "ibias_ua = $&ibias"

* Both ramps start from an unpowered circuit, so a core that never starts
* reads near zero. The fast ramp is read 200 ns after the supply settles, the
* start-up time allowed, because leakage alone starts the core a few
* microseconds later at ss_cold.
tran 10n 1.2m 0 0.5u uic
meas tran ifast find vsense_fast#branch at=1.2u
meas tran islow find vsense_slow#branch at=1.2m
let ratio_fast = ifast/$iheld
let ratio_slow = islow/$iheld
echo "ramp_1us_ratio = $&ratio_fast"
echo "ramp_1ms_ratio = $&ratio_slow"
.endc

.end
