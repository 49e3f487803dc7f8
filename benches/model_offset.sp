model_offset  comparator offset from slow input staircases
* ----------------------------------------------------------------------------
* model_offset.sp  comparator offset from slow input staircases
* ----------------------------------------------------------------------------

.include ../netlist/comparator.spice
.include ../netlist/digital_buffer.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* as in the comparator bench: own 1 Ohm sources, the clock through a buffer
vsupply       supply_source 0 {vdd}
rsupply       supply_source vdd 1
vclock        clock_source 0 pulse(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk})
rclock        clock_source clock_in 200
xclock_driver clock_in clk vdd 0 digital_buffer
xwire_clk     clk 0 cparasitic c=10f
.param tclk = 35.714n

* ----------------------------------------------------------------------------
* Input staircases
* ----------------------------------------------------------------------------
* -5 mV presets the latch low, then the input rises from -0.8 to +0.8 mV in
* 0.1 mV steps; +5 mV presets it high, then the input falls back. One step a
* cycle, each 1 ns after a falling edge.
vinput_p source_p 0 pwl(
+ 0.000n {vicm-0.00250} 28.907n {vicm-0.00250} 29.007n {vicm-0.00040}
+ 64.621n {vicm-0.00040} 64.721n {vicm-0.00035} 100.335n {vicm-0.00035}
+ 100.435n {vicm-0.00030} 136.049n {vicm-0.00030} 136.149n {vicm-0.00025}
+ 171.763n {vicm-0.00025} 171.863n {vicm-0.00020} 207.477n {vicm-0.00020}
+ 207.577n {vicm-0.00015} 243.191n {vicm-0.00015} 243.291n {vicm-0.00010}
+ 278.905n {vicm-0.00010} 279.005n {vicm-0.00005} 314.619n {vicm-0.00005}
+ 314.719n {vicm+0.00000} 350.333n {vicm+0.00000} 350.433n {vicm+0.00005}
+ 386.047n {vicm+0.00005} 386.147n {vicm+0.00010} 421.761n {vicm+0.00010}
+ 421.861n {vicm+0.00015} 457.475n {vicm+0.00015} 457.575n {vicm+0.00020}
+ 493.189n {vicm+0.00020} 493.289n {vicm+0.00025} 528.903n {vicm+0.00025}
+ 529.003n {vicm+0.00030} 564.617n {vicm+0.00030} 564.717n {vicm+0.00035}
+ 600.331n {vicm+0.00035} 600.431n {vicm+0.00040} 636.045n {vicm+0.00040}
+ 636.145n {vicm+0.00250} 671.759n {vicm+0.00250} 671.859n {vicm+0.00040}
+ 707.473n {vicm+0.00040} 707.573n {vicm+0.00035} 743.187n {vicm+0.00035}
+ 743.287n {vicm+0.00030} 778.901n {vicm+0.00030} 779.001n {vicm+0.00025}
+ 814.615n {vicm+0.00025} 814.715n {vicm+0.00020} 850.329n {vicm+0.00020}
+ 850.429n {vicm+0.00015} 886.043n {vicm+0.00015} 886.143n {vicm+0.00010}
+ 921.757n {vicm+0.00010} 921.857n {vicm+0.00005} 957.471n {vicm+0.00005}
+ 957.571n {vicm+0.00000} 993.185n {vicm+0.00000} 993.285n {vicm-0.00005}
+ 1028.899n {vicm-0.00005} 1028.999n {vicm-0.00010} 1064.613n {vicm-0.00010}
+ 1064.713n {vicm-0.00015} 1100.327n {vicm-0.00015} 1100.427n {vicm-0.00020}
+ 1136.041n {vicm-0.00020} 1136.141n {vicm-0.00025} 1171.755n {vicm-0.00025}
+ 1171.855n {vicm-0.00030} 1207.469n {vicm-0.00030} 1207.569n {vicm-0.00035}
+ 1243.183n {vicm-0.00035} 1243.283n {vicm-0.00040} 1278.897n {vicm-0.00040})
vinput_n source_n 0 pwl(
+ 0.000n {vicm+0.00250} 28.907n {vicm+0.00250} 29.007n {vicm+0.00040}
+ 64.621n {vicm+0.00040} 64.721n {vicm+0.00035} 100.335n {vicm+0.00035}
+ 100.435n {vicm+0.00030} 136.049n {vicm+0.00030} 136.149n {vicm+0.00025}
+ 171.763n {vicm+0.00025} 171.863n {vicm+0.00020} 207.477n {vicm+0.00020}
+ 207.577n {vicm+0.00015} 243.191n {vicm+0.00015} 243.291n {vicm+0.00010}
+ 278.905n {vicm+0.00010} 279.005n {vicm+0.00005} 314.619n {vicm+0.00005}
+ 314.719n {vicm+0.00000} 350.333n {vicm+0.00000} 350.433n {vicm-0.00005}
+ 386.047n {vicm-0.00005} 386.147n {vicm-0.00010} 421.761n {vicm-0.00010}
+ 421.861n {vicm-0.00015} 457.475n {vicm-0.00015} 457.575n {vicm-0.00020}
+ 493.189n {vicm-0.00020} 493.289n {vicm-0.00025} 528.903n {vicm-0.00025}
+ 529.003n {vicm-0.00030} 564.617n {vicm-0.00030} 564.717n {vicm-0.00035}
+ 600.331n {vicm-0.00035} 600.431n {vicm-0.00040} 636.045n {vicm-0.00040}
+ 636.145n {vicm-0.00250} 671.759n {vicm-0.00250} 671.859n {vicm-0.00040}
+ 707.473n {vicm-0.00040} 707.573n {vicm-0.00035} 743.187n {vicm-0.00035}
+ 743.287n {vicm-0.00030} 778.901n {vicm-0.00030} 779.001n {vicm-0.00025}
+ 814.615n {vicm-0.00025} 814.715n {vicm-0.00020} 850.329n {vicm-0.00020}
+ 850.429n {vicm-0.00015} 886.043n {vicm-0.00015} 886.143n {vicm-0.00010}
+ 921.757n {vicm-0.00010} 921.857n {vicm-0.00005} 957.471n {vicm-0.00005}
+ 957.571n {vicm+0.00000} 993.185n {vicm+0.00000} 993.285n {vicm+0.00005}
+ 1028.899n {vicm+0.00005} 1028.999n {vicm+0.00010} 1064.613n {vicm+0.00010}
+ 1064.713n {vicm+0.00015} 1100.327n {vicm+0.00015} 1100.427n {vicm+0.00020}
+ 1136.041n {vicm+0.00020} 1136.141n {vicm+0.00025} 1171.755n {vicm+0.00025}
+ 1171.855n {vicm+0.00030} 1207.469n {vicm+0.00030} 1207.569n {vicm+0.00035}
+ 1243.183n {vicm+0.00035} 1243.283n {vicm+0.00040} 1278.897n {vicm+0.00040})
rinput_p source_p inp 200
rinput_n source_n inn 200
xtop_p inp 0 cap_cmim w=46.2u l=46.2u
xtop_n inn 0 cap_cmim w=46.2u l=46.2u

xdut inp inn clk q qb vdd 0 comparator
xload_q  q  q_load  vdd 0 digital_buffer
xload_qb qb qb_load vdd 0 digital_buffer
xwire_q  q  0 cparasitic c=10f
xwire_qb qb 0 cparasitic c=10f
.ic v(q)=0 v(qb)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The decision of cycle n is read 1 ns before the next rising edge. The
* threshold lies half a step below the first level that flips each
* staircase, and the offset is the mean of the two thresholds.
.control
set num_threads=1
save q clk vdd
tran 0.1n 1313.6n
let tclk   = 35.714e-9
let half   = 0.5*v(vdd)[0]
compose steps start=-0.8e-3 stop=0.8e-3 step=0.1e-3
let rising  = 0
let falling = 0
let found_rising  = 0
let found_falling = 0
let misses  = 0
let n = 0
while n < 36
  let at_time = 10e-9 + (n + 1)*tclk - 1e-9
  let level = -1
  meas tran level find v(q) at=$&at_time > /dev/null
  if level < 0
    let misses = misses + 1
  end
  if n > 0 and n < 18 and found_rising = 0 and level > half
    let rising = steps[n - 1] - 0.05e-3
    let found_rising = 1
  end
  if n > 18 and found_falling = 0 and level < half and level >= 0
    let falling = steps[35 - n] + 0.05e-3
    let found_falling = 1
  end
  let n = n + 1
end
if misses > 0 or found_rising = 0 or found_falling = 0
  echo "model_offset: a staircase did not flip the comparator"
else
  let offset_v     = (rising + falling)/2
  let hysteresis_v = rising - falling
  print offset_v hysteresis_v
end
.endc

.end
