droop  held-plate droop through EMCS conversions of nine DC inputs
* ----------------------------------------------------------------------------
* droop.sp  held-plate droop from the first comparison to the last
* ----------------------------------------------------------------------------

.include ../netlist/sample_switch.spice
.include ../netlist/dac_array.spice
.include ../netlist/dac_driver.spice
.include ../netlist/digital_buffer.spice
.include ../netlist/vcm_buffer.spice
.include ../netlist/comparator.spice
.include ../netlist/bias.spice

.param tclk    = 35.714n
.param tlogic  = 1n
.param t0      = {tclk}
.param vd      = 0
.param compare = 0  $ comparator clock: 1 as in a conversion, 0 held in reset
.param reference = 0
.param at_once = {reference}

.include front_end.spice
.include ideal_moves.spice

* ----------------------------------------------------------------------------
* Input, DC
* ----------------------------------------------------------------------------
* The reference run (reference = 1) converts the same input at half the
* supply as common mode, where no plate falls below 40 mV, so that neither
* main device of an open switch leaks into its plate. Its pairs move at once
* to the conversion's final state. The differential moves do not depend on
* the common mode to first order: at tt, where nothing leaks, the two runs
* part by at most 0.024 LSB over the nine inputs.
.param common    = {reference > 0.5 ? vdd/2 : vicm}
vinput_p inp_source 0 {common+vd/2}
vinput_n inn_source 0 {common-vd/2}
.ic v(topp)={common+vd/2} v(topn)={common-vd/2}

* ----------------------------------------------------------------------------
* Sample
* ----------------------------------------------------------------------------
* The run starts idle with the plates at the input, as they are after a
* conversion of the same input, so that tracking draws no common-mode charge
* through the drivers and Vcm is settled at the hold. Tracking starts at t0
* and ends at the falling edge of cycle 2.
vsample sample_logic 0 pwl(0 0 {t0+tlogic} 0 {t0+tlogic+100p} {vdd} {t0+2.5*tclk+tlogic} {vdd} {t0+2.5*tclk+tlogic+100p} 0)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The held sample is read at the first comparison (cycle 3) and at the last
* (cycle 12), the interval that decides the code. The plates move between
* the two, so each input is converted again as a reference, and the droop
* is the change of the conversion less that of the reference, read once its
* moves have settled in cycle 6. The last reading, every pair in its final
* state, also shows that the plates converged. The conversion runs on to the
* end of cycle 15, every pair back at Vcm since cycle 13, for a reading that
* no conversion reaches before it samples again, printed as a residue only.
* droop.txt has one line per input: volts, first, last, reference first and
* last, and after the return.
.control
set num_threads=1
save topp topn
let tclk     = 35.714e-9
let tlogic   = 1e-9
let t0       = tclk
let t_first  = t0 + 3*tclk + tlogic
let t_last   = t0 + 12*tclk + tlogic
let t_after  = t0 + 16*tclk
let t_stop   = t0 + 16*tclk + 2e-9
let t_moved  = t0 + 6*tclk + tlogic
let t_short  = t0 + 6*tclk + tlogic + 2e-9
echo "volts first last reference_first reference_last after" > droop.txt
foreach level -1.0 -0.8913 -0.6 -0.3 0.03 0.3 0.6 0.8913 1.0

  * conversion, kept as words because the reference run makes a new plot
  alterparam vd = $level
  alterparam reference = 0
  reset
  tran 0.5n $&t_stop 0 2n
  let held = v(topp) - v(topn)
  let first = 1e3
  let last = 1e3
  let after = 1e3
  meas tran first find held at=$&t_first
  meas tran last find held at=$&t_last
  meas tran after find held at=$&t_after
  set converted = 0
  if first < 10 and last < 10 and after < 10
    set converted = 1
    set readings = "$&first $&last"
    set returned = "$&after"
  end

  * reference
  alterparam reference = 1
  reset
  tran 0.5n $&t_short 0 2n
  let held = v(topp) - v(topn)
  let reference_first = 1e3
  let reference_last = 1e3
  meas tran reference_first find held at=$&t_first
  meas tran reference_last find held at=$&t_moved

  if $converted eq 0
    echo input $level conversion not measured
  else
    if reference_first > 10 or reference_last > 10
      echo input $level reference not measured
    else
      echo "$level $readings $&reference_first $&reference_last $returned" >> droop.txt
    end
  end
end
.endc

.end
