feedthrough  held-plate move per volt of input ramp after the hold
* ----------------------------------------------------------------------------
* feedthrough.sp  hold-mode feedthrough of the sampling switch
* ----------------------------------------------------------------------------

.include ../netlist/sample_switch.spice
.include ../netlist/digital_buffer.spice

.param thold = 109n
.param tramp = {thold+20n}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Inputs, 200 ohm a side
* ----------------------------------------------------------------------------
* The moving pair ramps by 1.0 V differential in 400 ns from tramp, 0.5 V a
* side in opposite directions. The still pair stays at vicm.
vmoving_p move_p_source 0 pwl(0 {vicm} {tramp} {vicm} {tramp+400n} {vicm+0.5})
vmoving_n move_n_source 0 pwl(0 {vicm} {tramp} {vicm} {tramp+400n} {vicm-0.5})
vstill    still_source  0 {vicm}
rmoving_p move_p_source vin_mp 200
rmoving_n move_n_source vin_mn 200
rstill_p  still_source  vin_sp 200
rstill_n  still_source  vin_sn 200

* ----------------------------------------------------------------------------
* Sample clock, 89 ns of tracking
* ----------------------------------------------------------------------------
* One buffer a pair, as in the converter, where one buffer drives both
* switches.
vsample sample_logic 0 pwl(0 0 20n 0 20.1n {vdd} {thold} {vdd} {thold+100p} 0)
xbuffer_moving sample_logic sample_moving vdd 0 digital_buffer
xbuffer_still  sample_logic sample_still  vdd 0 digital_buffer
xw_moving      sample_moving 0 cparasitic c=20f
xw_still       sample_still  0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Switches, each into one array's worth of MIM
* ----------------------------------------------------------------------------
* 3.49 pF is a DAC side's total, about 48.2 um square of cap_cmim, with its
* bottom plate grounded. The clamps stay off.
xswitch_mp vin_mp top_mp sample_moving 0 vdd 0 sample_switch
xswitch_mn vin_mn top_mn sample_moving 0 vdd 0 sample_switch
xswitch_sp vin_sp top_sp sample_still  0 vdd 0 sample_switch
xswitch_sn vin_sn top_sn sample_still  0 vdd 0 sample_switch
xload_mp   top_mp 0 cap_cmim w=48.2u l=48.2u
xload_mn   top_mn 0 cap_cmim w=48.2u l=48.2u
xload_sp   top_sp 0 cap_cmim w=48.2u l=48.2u
xload_sn   top_sn 0 cap_cmim w=48.2u l=48.2u
.ic v(top_mp)={vicm} v(top_mn)={vicm} v(top_sp)={vicm} v(top_sn)={vicm}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The held plates float at DC, so rshunt gives them a path for the operating
* point. It draws the same from all four plates, which sit within a few mV of
* one another, and cancels in the differences.
.option rshunt=1e9

.control
set num_threads=1
save top_mp top_mn top_sp top_sn
let tramp = 109e-9 + 20e-9
let t_end = tramp + 400e-9
tran 0.5n $&t_end 0 2n

* Each side of the moving pair is read less the same side of the still
* pair. meas keeps about seven digits, which on a plate near vicm would
* hide a feedthrough below 1e-6.
let apart_p = v(top_mp) - v(top_sp)
let apart_n = v(top_mn) - v(top_sn)
let p_start = 1e3
let p_end = 1e3
let n_start = 1e3
let n_end = 1e3
meas tran p_start find apart_p at=$&tramp
meas tran p_end   find apart_p at=$&t_end
meas tran n_start find apart_n at=$&tramp
meas tran n_end   find apart_n at=$&t_end
if p_start > 10 or p_end > 10 or n_start > 10 or n_end > 10
  echo held plates not measured
else
  let side_p = (p_end - p_start) / 0.5
  let side_n = (n_end - n_start) / (-0.5)
  let ratio = (side_p + side_n) / 2
  let size = abs(ratio)
  echo feedthrough = $&size
  echo feedthrough_signed = $&ratio
  echo feedthrough_p = $&side_p
  echo feedthrough_n = $&side_n
end
.endc

.end
