clipline logic_delay: clock to up, dn, sample and comp_clk on the kit's cells
* ----------------------------------------------------------------------------
* logic_delay.sp  register-to-output delay of the synthesised logic
* ----------------------------------------------------------------------------
* The logic_delay bench's command puts the models, the cells and the cut
* logic (sar_logic with the D inputs of its output registers on ports
* d_up_8 ... d_compare_window) below the title. A conversion takes about
* 40 cycles of all 300 cells from power-up, so the output registers are
* fed from a source in place of their sequencing, and each output moves at
* every other falling edge from the fourth. The rest
* of the logic stays in its wake count and loads the outputs as in the
* converter.

vcore vdd_core 0 {vdd}
.include logic_loads.spice

* ----------------------------------------------------------------------------
* Supply, clock, START and PD, 100 ps edges through 50 ohm
* ----------------------------------------------------------------------------
* The supply is on from the start. With PD high every register is held in
* reset and the clock gate closed, so the operating point defines each
* latch (the command fails the run if ngspice falls back to a transient
* one). A rising supply at ss_cold took over 3 minutes for its first
* 120 ns. PD falls in the low phase before the first edge at 1 tclk.
.param tclk=35.714n
vdd vdd 0 {vdd}
vclk   clk_s   0 pulse(0 {vdd} {tclk} 100p 100p {tclk/2-100p} {tclk})
vstart start_s 0 {vdd}
vpd    pd_s    0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rclk   clk_s   clk   50
rstart start_s start 50
rpd    pd_s    pd    50
xw_clk   clk   0 cparasitic c=20f
xw_start start 0 cparasitic c=20f
xw_pd    pd    0 cparasitic c=20f

vq q_s 0 0
rq q_s q 1k  $ output resistance of the comparator's NOR latch, about 1 kOhm

* ----------------------------------------------------------------------------
* Register inputs: a new level 5 ns after every rising edge from 1 tclk
* ----------------------------------------------------------------------------
vnext next_s 0 pulse(0 {vdd} {tclk+5n} 100p 100p {tclk-100p} {2*tclk})
rnext next_s next 1k  $ a cell's output, about 1 kOhm

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
xlogic clk start pd q
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ready
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ sample comp_clk pd_analog clamp vdd 0
+ next next next next next next next next next
+ next next next next next next next next next
+ next next sar_logic_cut

* KLU: at ss_cold the first 60 ns took 33 s with it and more than 150 s
* with Sparse 1.3.
.option klu

.control
save v(clk) v(pd) v(sample) v(comp_clk)
+ v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0)
+ v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
tran 1n 0.26u
set wr_singlescale
set wr_vecnames
wrdata logic_delay.txt v(clk) v(pd) v(sample) v(comp_clk)
+ v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0)
+ v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
.endc

.end
