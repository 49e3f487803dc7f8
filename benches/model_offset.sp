model_offset  comparator offset from two threshold searches
* ----------------------------------------------------------------------------
* model_offset.sp  comparator offset from two threshold searches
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
* Input steps
* ----------------------------------------------------------------------------
* The first decision is forced by the preset, the second is made at the
* level under test. The level steps 1 ns after the first falling edge.
.param preset = -0.05
.param level  = 0
vinput_p source_p 0 pwl(0 {vicm+preset/2} 28.907n {vicm+preset/2} 29.007n {vicm+level/2})
vinput_n source_n 0 pwl(0 {vicm-preset/2} 28.907n {vicm-preset/2} 29.007n {vicm-level/2})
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
* Each threshold is found by bisection over +-20 mV, one preset cycle and one
* decision a trial, read 1 ns before the third rising edge. Two trials at
* the ends and ten halvings leave 39 uV, 0.02 LSB. The rising
* threshold follows a low preset, the falling one a high preset; the offset
* is their mean. A mismatch sample keeps its draw across alterparam and reset.
.control
set num_threads=1
save q clk vdd
let read_time = 10e-9 + 2*35.714e-9 - 1e-9
set read_s = "$&read_time"

* Loop state is kept in shell variables, because every transient opens a
* new plot and a vector set in one plot is not seen from the next.
set misses_s = 0
set direction_s = 0
while $direction_s < 2
  if $direction_s = 0
    alterparam preset = -0.05
  else
    alterparam preset = 0.05
  end
  set low_s  = -0.02
  set high_s = 0.02
  set trial_s = 0
  while $trial_s < 12
    let level_now = ($low_s + $high_s)/2
    if $trial_s = 0
      let level_now = $high_s
    end
    if $trial_s = 1
      let level_now = $low_s
    end
    set level_s = "$&level_now"
    alterparam level = $level_s
    reset
    tran 0.1n 81n
    let half  = 0.5*v(vdd)[0]
    let state = -1
    meas tran state find v(q) at=$read_s > /dev/null
    let wrong = 0
    if state < -0.5
      let wrong = 1
    end
    if $trial_s = 0 and state < half
      let wrong = 1
    end
    if $trial_s = 1 and state > half
      let wrong = 1
    end
    if $trial_s > 1
      if state > half
        set high_s = "$level_s"
      else
        set low_s = "$level_s"
      end
    end
    let count = $misses_s + wrong
    set misses_s = "$&count"
    let next = $trial_s + 1
    set trial_s = "$&next"
  end
  let threshold = ($low_s + $high_s)/2
  if $direction_s = 0
    set rising_s = "$&threshold"
  else
    set falling_s = "$&threshold"
  end
  let next = $direction_s + 1
  set direction_s = "$&next"
end
if $misses_s > 0
  echo "model_offset: a threshold lies outside +-20 mV or a decision was not read"
else
  let offset_v     = ($rising_s + $falling_s)/2
  let hysteresis_v = $rising_s - $falling_s
  print offset_v hysteresis_v
end
.endc

.end
