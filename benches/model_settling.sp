model_settling  DAC residual at each comparison edge after a move
* ----------------------------------------------------------------------------
* model_settling.sp  DAC residual at each comparison edge after a move
* ----------------------------------------------------------------------------

.include ../netlist/sample_switch.spice
.include ../netlist/dac_array.spice
.include ../netlist/dac_driver.spice
.include ../netlist/digital_buffer.spice
.include ../netlist/vcm_buffer.spice
.include ../netlist/comparator.spice
.include ../netlist/bias.spice

.param tclk = 35.714n
.param tc0  = {tclk}
.param vd   = 0

.include front_end.spice

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------
* The switches stay open and the plates start at the common mode, so the run
* is one long hold in which the pairs move one at a time.
vsample sample_logic 0 0

* comparator held in reset, so that its kickback stays out of the readings
vcompare comp_clk_logic 0 0

* ----------------------------------------------------------------------------
* Input, DC
* ----------------------------------------------------------------------------
vinput_p inp_source 0 {vicm+vd/2}
vinput_n inn_source 0 {vicm-vd/2}
.ic v(topp)={vicm+vd/2} v(topn)={vicm-vd/2}

* ----------------------------------------------------------------------------
* Moves
* ----------------------------------------------------------------------------
* Each move starts 3.5 ns after its falling clock edge, the delay that the
* converter decks give d_cosim (adc.spice) and to which the logic_delay row
* holds the slowest register-to-output path of the kit's cells at every
* corner, so the residuals are those of the slowest logic.
.param tregister = 3.5n

* Pair k (j = 8 - k) moves to a rail at falling edge 4j+1 and back to Vcm
* two periods later, up for even j and down for odd j. No clock runs, so
* the only edges are the moves.
.param fall0 = {tc0+tclk/2}
.param on_8 = {fall0+1*tclk+tregister}   off_8 = {on_8+2*tclk}
.param on_7 = {fall0+5*tclk+tregister}   off_7 = {on_7+2*tclk}
.param on_6 = {fall0+9*tclk+tregister}   off_6 = {on_6+2*tclk}
.param on_5 = {fall0+13*tclk+tregister}  off_5 = {on_5+2*tclk}
.param on_4 = {fall0+17*tclk+tregister}  off_4 = {on_4+2*tclk}
.param on_3 = {fall0+21*tclk+tregister}  off_3 = {on_3+2*tclk}
.param on_2 = {fall0+25*tclk+tregister}  off_2 = {on_2+2*tclk}
.param on_1 = {fall0+29*tclk+tregister}  off_1 = {on_1+2*tclk}
.param on_0 = {fall0+33*tclk+tregister}  off_0 = {on_0+2*tclk}

* register outputs, 100 ps edges as the kit's flip-flop drives its buffer
vup8 up8_logic 0 pwl(0 0 {on_8} 0 {on_8+100p} {vdd} {off_8} {vdd} {off_8+100p} 0)
vdn7 dn7_logic 0 pwl(0 0 {on_7} 0 {on_7+100p} {vdd} {off_7} {vdd} {off_7+100p} 0)
vup6 up6_logic 0 pwl(0 0 {on_6} 0 {on_6+100p} {vdd} {off_6} {vdd} {off_6+100p} 0)
vdn5 dn5_logic 0 pwl(0 0 {on_5} 0 {on_5+100p} {vdd} {off_5} {vdd} {off_5+100p} 0)
vup4 up4_logic 0 pwl(0 0 {on_4} 0 {on_4+100p} {vdd} {off_4} {vdd} {off_4+100p} 0)
vdn3 dn3_logic 0 pwl(0 0 {on_3} 0 {on_3+100p} {vdd} {off_3} {vdd} {off_3+100p} 0)
vup2 up2_logic 0 pwl(0 0 {on_2} 0 {on_2+100p} {vdd} {off_2} {vdd} {off_2+100p} 0)
vdn1 dn1_logic 0 pwl(0 0 {on_1} 0 {on_1+100p} {vdd} {off_1} {vdd} {off_1+100p} 0)
vup0 up0_logic 0 pwl(0 0 {on_0} 0 {on_0+100p} {vdd} {off_0} {vdd} {off_0+100p} 0)

* the other line of each pair stays low
vidle_dn8 dn8_logic 0 0
vidle_up7 up7_logic 0 0
vidle_dn6 dn6_logic 0 0
vidle_up5 up5_logic 0 0
vidle_dn4 dn4_logic 0 0
vidle_up3 up3_logic 0 0
vidle_dn2 dn2_logic 0 0
vidle_up1 up1_logic 0 0
vidle_dn0 dn0_logic 0 0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* For each move the top-plate difference is read at the clock edge,
* at the comparison edge half a period later, one period after that, and
* just before the next move, two periods on, which is taken as settled. The shares left
* of the step at the two comparison edges are the model's first and second.
.control
set num_threads=1
save topp topn vcm vref
let tclk  = 35.714e-9
let fall0 = 1.5*tclk
tran 0.5n 1.39u 0 2n
let held = v(topp) - v(topn)
let vcm_v = 1e3
meas tran vcm_v find v(vcm) at=$&fall0 > /dev/null
if vcm_v > 10
  echo "model_settling: Vcm not measured"
else
  print vcm_v
end

* The drivers' reference sits below its source by the Vcm buffer's divider
* current in the 50 Ohm, as at the converter's pin.
let vref_v = 1e3
meas tran vref_v find v(vref) at=$&fall0 > /dev/null
if vref_v > 10
  echo "model_settling: VREF not measured"
else
  print vref_v
end
let j = 0
while j < 9
  let k = 8 - j
  let back = 0
  while back < 2
    let edge = fall0 + (4*j + 1 + 2*back)*tclk
    let at_before = edge
    let at_first  = edge + tclk/2
    let at_second = edge + 1.5*tclk
    let at_final  = edge + 2*tclk - 0.5e-9
    let before = 1e3
    let first  = 1e3
    let second = 1e3
    let final  = 1e3
    meas tran before find held at=$&at_before > /dev/null
    meas tran first  find held at=$&at_first > /dev/null
    meas tran second find held at=$&at_second > /dev/null
    meas tran final  find held at=$&at_final > /dev/null
    if before > 10 or first > 10 or second > 10 or final > 10
      echo "model_settling: pair $&k move $&back not measured"
    else
      let share_first  = (final - first)/(final - before)
      let share_second = (final - second)/(final - before)
      let step_v = final - before
      if back = 0
        echo "rail_first_b$&k = $&share_first"
        echo "rail_second_b$&k = $&share_second"
        echo "rail_step_b$&k = $&step_v"
      else
        echo "mid_first_b$&k = $&share_first"
        echo "mid_second_b$&k = $&share_second"
        echo "mid_step_b$&k = $&step_v"
      end
    end
    let back = back + 1
  end
  let j = j + 1
end
.endc

.end
