* ----------------------------------------------------------------------------
* power_logic.spice  synthesised logic alone on the kit's cells, power runs
* ----------------------------------------------------------------------------
* The power bench's command puts the comparator output of the analog run on
* q_s (vq, written into the deck), so that the logic takes the decisions
* that the converter took.

rq q_s q 1k  $ output resistance of the comparator's NOR latch, about 1 kOhm

xlogic clk start pd q
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ready
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ sample comp_clk pd_analog clamp vdd 0 sar_logic

vcore vdd_core 0 pwl(0 0 100n {vdd})
.include logic_loads.spice
