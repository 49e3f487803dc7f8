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

.include front_end.spice
.include ideal_moves.spice

* ----------------------------------------------------------------------------
* Input, DC
* ----------------------------------------------------------------------------
vinput_p inp_source 0 {vicm+vd/2}
vinput_n inn_source 0 {vicm-vd/2}
.ic v(topp)={vicm+vd/2} v(topn)={vicm-vd/2}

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
* The held sample is read when the first comparison starts (cycle 3) and again
* at the end of cycle 15, with every pair back at Vcm since cycle 13, so that
* the bottom plates are in the same state at both readings. At ss_cold the
* return of all pairs at once settles in about 1.5 cycles, which an earlier
* reading would count as droop. The 464 ns span is longer than the 321 ns
* from the first comparison to the last, so the figure errs high. The residue
* just before the return shows that the plates converged. droop.txt has one
* line per input: volts, first, last, residue.
.control
set num_threads=1
save topp topn
let tclk      = 35.714e-9
let t0        = tclk
let t_first   = t0 + 3*tclk
let t_residue = t0 + 13.5*tclk
let t_last    = t0 + 16*tclk
let t_stop    = t0 + 16*tclk + 2e-9
echo "volts first last residue" > droop.txt
foreach level -1.0 -0.8913 -0.6 -0.3 0.03 0.3 0.6 0.8913 1.0
  alterparam vd = $level
  reset
  tran 0.5n $&t_stop 0 2n
  let held = v(topp) - v(topn)
  let first = 1e3
  let last = 1e3
  let residue = 1e3
  meas tran first find held at=$&t_first
  meas tran last find held at=$&t_last
  meas tran residue find held at=$&t_residue
  if first > 10
    echo input $level first reading not measured
  else
    if last > 10
      echo input $level last reading not measured
    else
      if residue > 10
        echo input $level residue not measured
      else
        echo "$level $&first $&last $&residue" >> droop.txt
      end
    end
  end
end
.endc

.end
