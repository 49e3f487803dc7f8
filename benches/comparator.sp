comparator decision, hold and noise bench
* ----------------------------------------------------------------------------
* comparator.sp  comparator decision, hold and noise estimate
* ----------------------------------------------------------------------------

.include ../netlist/comparator.spice
.include ../netlist/digital_buffer.spice

* supplies
* The comparator has its own source, so its current is read alone. Both
* sources have 1 Ohm in series: with ideal sources the transient stops with
* 'timestep too small' at a clock edge at ff_hot.
vsupply     supply_source     0 {vdd}
rsupply     supply_source     vdd 1
vcomparator comparator_source 0 {vdd}
rcomparator comparator_source vdd_comparator 1

* clocks
* 28 MHz, high for 17.85 ns between the 50% points. The register clock comes
* through a second buffer after clk, as the logic's own clock buffer does.
vclock        clock_source 0 pulse(0 {vdd} 10n 100p 100p 17.75n 35.7n)
rclock        clock_source clock_in 200
xclock_driver clock_in clk vdd 0 digital_buffer
xwire_clk     clk 0 cparasitic c=10f
xregister_driver clk register_clock vdd 0 digital_buffer
xwire_register register_clock 0 cparasitic c=20f

* input sequence
* -10 mV presets q low, then +1, -1, +10 and -10 mV. Each step comes 1 ns
* after a falling edge, while q must hold the previous decision.
vinput_p source_p 0 pwl(0 {vicm-0.005}
+ 28.9n {vicm-0.005}   29.0n {vicm+0.0005}
+ 64.6n {vicm+0.0005}  64.7n {vicm-0.0005}
+ 100.3n {vicm-0.0005} 100.4n {vicm+0.005}
+ 136.0n {vicm+0.005}  136.1n {vicm-0.005})
vinput_n source_n 0 pwl(0 {vicm+0.005}
+ 28.9n {vicm+0.005}   29.0n {vicm-0.0005}
+ 64.6n {vicm-0.0005}  64.7n {vicm+0.0005}
+ 100.3n {vicm+0.0005} 100.4n {vicm-0.005}
+ 136.0n {vicm-0.005}  136.1n {vicm+0.005})
rinput_p source_p inp 200
rinput_n source_n inn 200

* top plates
* 3.2 pF a side takes the kickback, as the DAC array does
xtop_p inp 0 cap_cmim w=46.2u l=46.2u
xtop_n inn 0 cap_cmim w=46.2u l=46.2u

* comparator under test
xdut inp inn clk q qb vdd_comparator 0 comparator

* output loads
xload_q  q  q_load  vdd 0 digital_buffer
xload_qb qb qb_load vdd 0 digital_buffer
xwire_q  q  0 cparasitic c=10f
xwire_qb qb 0 cparasitic c=10f

.ic v(q)=0 v(qb)={vdd}

* noise copy, held in its integration phase
* clk is tied high, so the tail conducts and the reset switches are open.
* The drain nodes are held at a quarter of the supply and the latch nodes at
* ground through noiseless 1 kOhm resistors, which keeps the latch from
* regenerating at the operating point. The source resistors are noiseless
* too, so the figure is the comparator's own.
vfixture  fixture_supply 0 {vdd}
vnoise_p  noise_source_p 0 dc {vicm} ac 1
vnoise_n  noise_source_n 0 dc {vicm}
rnoise_p  noise_source_p noise_inp 200 noisy=0
rnoise_n  noise_source_n noise_inn 200 noisy=0
xnoise    noise_inp noise_inn fixture_supply noise_q noise_qb fixture_supply 0 comparator
vhold     hold_level 0 {vdd/4}
rhold_drain_p xnoise.drain_p hold_level 1k noisy=0
rhold_drain_n xnoise.drain_n hold_level 1k noisy=0
rhold_latch_p xnoise.latch_p 0 1k noisy=0
rhold_latch_n xnoise.latch_n 0 1k noisy=0

* reset-phase copy for the input capacitance
vreset_p reset_source_p 0 dc {vicm} ac 1
vreset_n reset_source_n 0 dc {vicm}
rreset_p reset_source_p reset_inp 200
rreset_n reset_source_n reset_inn 200
xreset   reset_inp reset_inn 0 reset_q reset_qb fixture_supply 0 comparator

.control
save vdd clk register_clock q qb xdut.drain_p xdut.drain_n xdut.latch_p xdut.latch_n i(vcomparator)
tran 10p 190n

* Each measure writes to /dev/null, so that only the figures come out as
* name = value lines. A failed measure still reports its error, and every
* figure below is printed only when the edges it rests on were found.
let half        = 0.5*v(vdd)[0]
let low         = 0.1*v(vdd)[0]
let high        = 0.9*v(vdd)[0]
let start_level = 0.05*v(vdd)[0]
let end_level   = 0.1*v(vdd)[0]
let drain_cm    = 0.5*(v(xdut.drain_p)+v(xdut.drain_n))
let latch_cm    = 0.5*(v(xdut.latch_p)+v(xdut.latch_n))
let period      = 35.7e-9
let first_rise  = 10.05e-9
let first_fall  = 27.9e-9
let complete    = 1
if time[length(time)-1] < 189.9e-9
  let complete = 0
  echo "comparator bench: the transient stopped early"
end

* decision time at +1 mV (cycle 1) and -1 mV (cycle 2)
* Taken to the later of q and qb, since the logic reads both. The same cycles
* give the integration time t_int of the noise estimate.
let decision        = vector(2)
let integration     = vector(2)
let decision_misses = 1 - complete
let cycle = 1
while cycle < 3
  let window     = first_rise + cycle*period - 1e-9
  let clock_time = -1
  let q_time     = -1
  let qb_time    = -1
  let start_time = -1
  let end_time   = -1
  meas tran clock_time when v(clk)=$&half rise=1 td=$&window > /dev/null
  if cycle = 1
    meas tran q_time  when v(q)=$&half rise=1 td=$&window > /dev/null
    meas tran qb_time when v(qb)=$&half fall=1 td=$&window > /dev/null
  else
    meas tran q_time  when v(q)=$&half fall=1 td=$&window > /dev/null
    meas tran qb_time when v(qb)=$&half rise=1 td=$&window > /dev/null
  end
  meas tran start_time when drain_cm=$&start_level rise=1 td=$&window > /dev/null
  meas tran end_time   when latch_cm=$&end_level rise=1 td=$&window > /dev/null
  if clock_time < 0 or q_time < 0 or qb_time < 0 or start_time < 0 or end_time < 0
    let decision_misses = decision_misses + 1
  else
    let latest = q_time
    if qb_time > q_time
      let latest = qb_time
    end
    let decision[cycle-1]    = latest - clock_time
    let integration[cycle-1] = end_time - start_time
    if decision[cycle-1] > 17.85e-9 or integration[cycle-1] <= 0
      let decision_misses = decision_misses + 1
    end
  end
  let cycle = cycle + 1
end

* hold through reset
* q and qb are read at the register clock's falling edge, in the middle of
* the reset phase and 0.5 ns before the next rising edge. A reading is an
* error unless both are within 10% of the rails of the expected decision.
compose expected values 0 1 0 1 0
let hold_errors = 0
let hold_misses = 1 - complete
let cycle = 0
while cycle < 5
  let window        = first_fall + cycle*period - 1e-9
  let register_time = -1
  meas tran register_time when v(register_clock)=$&half fall=1 td=$&window > /dev/null
  if register_time < 0
    let hold_misses = hold_misses + 1
  end
  let times    = vector(3)
  let times[0] = register_time
  let times[1] = first_fall + cycle*period + 8.9e-9
  let times[2] = first_rise + (cycle+1)*period - 0.5e-9
  let sample = 0
  while sample < 3
    let at_time  = times[sample]
    let q_level  = -1
    let qb_level = -1
    meas tran q_level  find v(q)  at=$&at_time > /dev/null
    meas tran qb_level find v(qb) at=$&at_time > /dev/null
    if expected[cycle] = 1
      if q_level < high or qb_level > low
        let hold_errors = hold_errors + 1
      end
    else
      if q_level > low or qb_level < high
        let hold_errors = hold_errors + 1
      end
    end
    let sample = sample + 1
  end
  let cycle = cycle + 1
end

* supply current over the five comparisons
meas tran supply_charge integ i(vcomparator) from=10.05n to=188.55n > /dev/null
let supply_ua = -1e6*supply_charge/178.5e-9

* transient figures
if hold_misses = 0
  print hold_errors supply_ua
else
  echo "comparator bench: a register clock edge is missing"
end
if decision_misses = 0
  let decision_ns = 1e9*decision[0]
  if decision[1] > decision[0]
    let decision_ns = 1e9*decision[1]
  end
  let t_int = integration[0]
  if integration[1] < t_int
    let t_int = integration[1]
  end
  let t_int_ns  = 1e9*t_int
  let bandwidth = 1/(2*t_int)
  print decision_ns t_int_ns
else
  echo "comparator bench: a 1 mV decision was not found in its cycle"
end

* noise estimate
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the input-referred density of the held copy is integrated
* from 1 kHz to 1/(2 t_int), the noise bandwidth of a boxcar integration
* over t_int. t_int runs from the drain nodes leaving ground (5% of the
* supply) to the latch nodes reaching 10% of the supply, when the
* cross-coupled pair takes over, in the shorter of the two 1 mV cycles.
if decision_misses = 0
  save all
  noise v(xnoise.drain_n,xnoise.drain_p) vnoise_p dec 20 1k $&bandwidth
  let noise_uv = 1e6*inoise_total
  echo "noise_uv is an estimate from .noise at the integration bias point"
  if noise_uv > 0 and noise_uv < 1e6
    print noise_uv
  else
    echo "comparator bench: the noise integral is not a positive number"
  end
end

* input capacitance at 10 MHz, in the integration and reset phases
save all
ac lin 1 10meg 10meg
let integration_ff = 1e15*abs(imag(i(vnoise_p)))/(2*pi*10e6)
let reset_ff       = 1e15*abs(imag(i(vreset_p)))/(2*pi*10e6)
let input_ff = integration_ff
if reset_ff > integration_ff
  let input_ff = reset_ff
end
print input_ff
.endc

.end
