idle  held sample after a 100 us idle against one without
* ----------------------------------------------------------------------------
* idle.sp  held sample after a long idle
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
.param tidle   = 100u
.param t1      = {t0+2.5*tclk+tidle}
.param vd      = 0
.param compare = 1  $ comparator clock: 1 as in a conversion, 0 held in reset

.include front_end.spice
.param at_once = 0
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
* The run starts idle with the plates at the input, as after a conversion of
* the same input. The first conversion tracks from t0, converts and returns
* its pairs to Vcm. Sample then stays low for 100 us, and the second
* conversion tracks from t1.
vsample sample_logic 0 pwl(0 0
+ {t0+tlogic} 0 {t0+tlogic+100p} {vdd} {t0+2.5*tclk+tlogic} {vdd} {t0+2.5*tclk+tlogic+100p} 0
+ {t1+tlogic} 0 {t1+tlogic+100p} {vdd} {t1+2.5*tclk+tlogic} {vdd} {t1+2.5*tclk+tlogic+100p} 0)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Both held samples are read when their first comparison starts. The step is
* limited to 20 ns, which the idle takes in 5000 steps. The breakpoints of
* the logic sources still set the steps through tracking, hold and the moves.
* idle.txt has one line per input: volts, reference, after the idle, and the
* residue of the first conversion just before its pairs return to Vcm. The
* plates' voltages at the end of the idle show how far they drifted.
.control
set num_threads=1
save topp topn
let tclk      = 35.714e-9
let t0        = tclk
let t1        = t0 + 2.5*tclk + 100e-6
let t_first   = t0 + 3*tclk
let t_residue = t0 + 13.5*tclk
let t_after   = t1 + 3*tclk
let t_stop    = t1 + 3*tclk + 2e-9
echo "volts reference after residue" > idle.txt
foreach level -0.8913 0.3
  alterparam vd = $level
  reset
  tran 0.5n $&t_stop 0 20n
  let held = v(topp) - v(topn)
  let reference = 1e3
  let after = 1e3
  let residue = 1e3
  meas tran reference find held at=$&t_first
  meas tran after find held at=$&t_after
  meas tran residue find held at=$&t_residue
  meas tran idle_topp_v find v(topp) at=$&t1
  meas tran idle_topn_v find v(topn) at=$&t1
  if reference > 10
    echo input $level reference not measured
  else
    if after > 10
      echo input $level held sample after the idle not measured
    else
      if residue > 10
        echo input $level residue not measured
      else
        echo "$level $&reference $&after $&residue" >> idle.txt
      end
    end
  end
end
.endc

.end
