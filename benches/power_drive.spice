* ----------------------------------------------------------------------------
* power_drive.spice  supply, clock, START and PD of the power runs
* ----------------------------------------------------------------------------
* Both halves of the power bench include this file, so that the analog run
* and the logic run see the same pins. The supply rises with PD high, and
* PD falls at {release} (past the record in the power-down records).

.param tclk=35.714n

* ----------------------------------------------------------------------------
* Supply, 100 ns rise
* ----------------------------------------------------------------------------
vdd vdd 0 pwl(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* Clock, START and PD through 50 ohm, 100 ps edges
* ----------------------------------------------------------------------------
* The clock starts once the supply is up. PD falls in the high phase of the
* fifth cycle, so the clock gate opens for the edge at 5 tclk; two
* synchroniser edges and the 24-cycle wake count follow, and START, held
* high, is taken on the edge at 31 tclk.
vclk   clk_s   0 pulse(0 {vdd} {4*tclk} 100p 100p {tclk/2-100p} {tclk})
vstart start_s 0 pwl(0 0 100n {vdd})
vpd    pd_s    0 pwl(0 0 100n {vdd} {release} {vdd} {release+100p} 0)
rclk   clk_s   clk   50
rstart start_s start 50
rpd    pd_s    pd    50
xw_clk   clk   0 cparasitic c=20f
xw_start start 0 cparasitic c=20f
xw_pd    pd    0 cparasitic c=20f
