vcm_loop  Vcm buffer loop gain, light and heavy load
* ----------------------------------------------------------------------------
* vcm_loop.sp  Vcm buffer loop gain, light and heavy load
* ----------------------------------------------------------------------------

.include ../netlist/bias.spice
.include ../netlist/vcm_buffer.spice

* supplies and reference
vsupply    vdd         0    {vdd}
vreference vref_source 0    {vref}
rreference vref_source vref 50
vpd        pd          0    0

* light load, decoupling only
xbias_light   ibias_light pd vdd 0 bias
xbuffer_light vref vcm_light fb_light ibias_light pd vdd 0 vcm_buffer

* heavy load, DAC bottom plates in two halves, 3.2 pF behind about 350 ohm each
xbias_heavy   ibias_heavy pd vdd 0 bias
xbuffer_heavy vref vcm_heavy fb_heavy ibias_heavy pd vdd 0 vcm_buffer
xgate_a       vcm_heavy plate_a 0 rppd     w=1u    l=1.1u
xgate_b       vcm_heavy plate_b 0 rppd     w=1u    l=1.1u
xplate_a      0         plate_a   cap_cmim w=46.5u l=46.5u
xplate_b      0         plate_b   cap_cmim w=46.5u l=46.5u

* loop broken at fb by voltage injection
* Because fb is a gate, the voltage loop gain equals the loop gain.
vinject_light fb_light vcm_light dc 0 ac 1
vinject_heavy fb_heavy vcm_heavy dc 0 ac 1

.control
save vcm_light fb_light vcm_heavy fb_heavy
op
let vcm_op = v(vcm_heavy)
echo "vcm_v = $&vcm_op"

ac dec 40 10 1g
let loop_light = -v(vcm_light)/v(fb_light)
let loop_heavy = -v(vcm_heavy)/v(fb_heavy)
let db_light = db(loop_light)
let db_heavy = db(loop_heavy)
let phase_light_curve = 180/pi*cph(loop_light)
let phase_heavy_curve = 180/pi*cph(loop_heavy)

* A missing crossing leaves these undefined and voids the run.
meas ac ugf_light when db_light=0 fall=last
meas ac ugf_heavy when db_heavy=0 fall=last
meas ac phase_light find phase_light_curve at=ugf_light
meas ac phase_heavy find phase_heavy_curve at=ugf_heavy
meas ac gain_heavy find db_heavy at=10

let pm_light = 180 + phase_light
let pm_heavy = 180 + phase_heavy
let pm = min(pm_light, pm_heavy)
let ugf = ugf_heavy/1e6
echo "phase_margin_deg = $&pm"
echo "pm_light_deg = $&pm_light"
echo "pm_heavy_deg = $&pm_heavy"
echo "ugf_mhz = $&ugf"
echo "dc_gain_db = $&gain_heavy"
.endc

.end
