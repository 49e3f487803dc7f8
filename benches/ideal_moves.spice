* ----------------------------------------------------------------------------
* ideal_moves.spice  comparator clock and EMCS moves of one conversion
* ----------------------------------------------------------------------------
* Included after front_end.spice by the droop and idle decks, which set tclk,
* tlogic and t0.

* ----------------------------------------------------------------------------
* Decisions of an ideal comparator
* ----------------------------------------------------------------------------
* d9 is the sign of the held input, and every later decision the sign of the
* residue that the EMCS moves leave, which equals the binary-search residue.
.param d9 = {vd > 0 ? 1 : 0}
.param r8 = {vd - (2*d9-1)*vref/2}
.param d8 = {r8 > 0 ? 1 : 0}
.param r7 = {r8 - (2*d8-1)*vref/4}
.param d7 = {r7 > 0 ? 1 : 0}
.param r6 = {r7 - (2*d7-1)*vref/8}
.param d6 = {r6 > 0 ? 1 : 0}
.param r5 = {r6 - (2*d6-1)*vref/16}
.param d5 = {r5 > 0 ? 1 : 0}
.param r4 = {r5 - (2*d5-1)*vref/32}
.param d4 = {r4 > 0 ? 1 : 0}
.param r3 = {r4 - (2*d4-1)*vref/64}
.param d3 = {r3 > 0 ? 1 : 0}
.param r2 = {r3 - (2*d3-1)*vref/128}
.param d2 = {r2 > 0 ? 1 : 0}
.param r1 = {r2 - (2*d2-1)*vref/256}
.param d1 = {r1 > 0 ? 1 : 0}

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* High in the high phase of cycles 3 to 12, tlogic after the clock edge,
* where the deck sets compare = 1. The droop deck holds it in reset
* (compare = 0): clocked, each input took half as long again at ss_cold and
* its last reading moved by 43 uV, 0.02 LSB.
.param tc3  = {t0+3*tclk+tlogic}
.param high = {tclk/2}
.param clocked = {vdd*compare}
vcompare comp_clk_logic 0 pwl(0 0
+ {tc3+0*tclk} 0 {tc3+0*tclk+100p} {clocked} {tc3+0*tclk+high} {clocked} {tc3+0*tclk+high+100p} 0
+ {tc3+1*tclk} 0 {tc3+1*tclk+100p} {clocked} {tc3+1*tclk+high} {clocked} {tc3+1*tclk+high+100p} 0
+ {tc3+2*tclk} 0 {tc3+2*tclk+100p} {clocked} {tc3+2*tclk+high} {clocked} {tc3+2*tclk+high+100p} 0
+ {tc3+3*tclk} 0 {tc3+3*tclk+100p} {clocked} {tc3+3*tclk+high} {clocked} {tc3+3*tclk+high+100p} 0
+ {tc3+4*tclk} 0 {tc3+4*tclk+100p} {clocked} {tc3+4*tclk+high} {clocked} {tc3+4*tclk+high+100p} 0
+ {tc3+5*tclk} 0 {tc3+5*tclk+100p} {clocked} {tc3+5*tclk+high} {clocked} {tc3+5*tclk+high+100p} 0
+ {tc3+6*tclk} 0 {tc3+6*tclk+100p} {clocked} {tc3+6*tclk+high} {clocked} {tc3+6*tclk+high+100p} 0
+ {tc3+7*tclk} 0 {tc3+7*tclk+100p} {clocked} {tc3+7*tclk+high} {clocked} {tc3+7*tclk+high+100p} 0
+ {tc3+8*tclk} 0 {tc3+8*tclk+100p} {clocked} {tc3+8*tclk+high} {clocked} {tc3+8*tclk+high+100p} 0
+ {tc3+9*tclk} 0 {tc3+9*tclk+100p} {clocked} {tc3+9*tclk+high} {clocked} {tc3+9*tclk+high+100p} 0)

* ----------------------------------------------------------------------------
* EMCS moves of one conversion, one pair a cycle
* ----------------------------------------------------------------------------
* Every pair that moves takes the direction of pair 8: down (P to VSS) when
* d9 is 1. Pair k moves after the falling edge of cycle 11-k and returns to
* mid after the next falling edge when d_k differs from d9, else in cycle 13.
* Pair 0 is never returned early, because no pair moves after d0. With
* at_once = 1, set by the deck, every pair that ends the conversion off mid
* moves there with pair 8 and the others stay, which reaches the same final
* state in fewer edges.
.param v_up = {vdd*(1-d9)}
.param v_dn = {vdd*d9}
.param t13  = {t0+13.5*tclk+tlogic}
.param on8 = {t0+3.5*tclk+tlogic}  off8 = {d8 == d9 ? t13 : on8+tclk} stays8 = {at_once ? (d8 == d9 ? 1 : 0) : 1}
.param on7 = {at_once ? on8 : t0+4.5*tclk+tlogic}  off7 = {d7 == d9 ? t13 : on7+tclk} stays7 = {at_once ? (d7 == d9 ? 1 : 0) : 1}
.param on6 = {at_once ? on8 : t0+5.5*tclk+tlogic}  off6 = {d6 == d9 ? t13 : on6+tclk} stays6 = {at_once ? (d6 == d9 ? 1 : 0) : 1}
.param on5 = {at_once ? on8 : t0+6.5*tclk+tlogic}  off5 = {d5 == d9 ? t13 : on5+tclk} stays5 = {at_once ? (d5 == d9 ? 1 : 0) : 1}
.param on4 = {at_once ? on8 : t0+7.5*tclk+tlogic}  off4 = {d4 == d9 ? t13 : on4+tclk} stays4 = {at_once ? (d4 == d9 ? 1 : 0) : 1}
.param on3 = {at_once ? on8 : t0+8.5*tclk+tlogic}  off3 = {d3 == d9 ? t13 : on3+tclk} stays3 = {at_once ? (d3 == d9 ? 1 : 0) : 1}
.param on2 = {at_once ? on8 : t0+9.5*tclk+tlogic}  off2 = {d2 == d9 ? t13 : on2+tclk} stays2 = {at_once ? (d2 == d9 ? 1 : 0) : 1}
.param on1 = {at_once ? on8 : t0+10.5*tclk+tlogic} off1 = {d1 == d9 ? t13 : on1+tclk} stays1 = {at_once ? (d1 == d9 ? 1 : 0) : 1}
.param on0 = {at_once ? on8 : t0+11.5*tclk+tlogic} off0 = {t13} stays0 = 1

vup8 up8_logic 0 pwl(0 0 {on8} 0 {on8+100p} {v_up*stays8} {off8} {v_up*stays8} {off8+100p} 0)
vup7 up7_logic 0 pwl(0 0 {on7} 0 {on7+100p} {v_up*stays7} {off7} {v_up*stays7} {off7+100p} 0)
vup6 up6_logic 0 pwl(0 0 {on6} 0 {on6+100p} {v_up*stays6} {off6} {v_up*stays6} {off6+100p} 0)
vup5 up5_logic 0 pwl(0 0 {on5} 0 {on5+100p} {v_up*stays5} {off5} {v_up*stays5} {off5+100p} 0)
vup4 up4_logic 0 pwl(0 0 {on4} 0 {on4+100p} {v_up*stays4} {off4} {v_up*stays4} {off4+100p} 0)
vup3 up3_logic 0 pwl(0 0 {on3} 0 {on3+100p} {v_up*stays3} {off3} {v_up*stays3} {off3+100p} 0)
vup2 up2_logic 0 pwl(0 0 {on2} 0 {on2+100p} {v_up*stays2} {off2} {v_up*stays2} {off2+100p} 0)
vup1 up1_logic 0 pwl(0 0 {on1} 0 {on1+100p} {v_up*stays1} {off1} {v_up*stays1} {off1+100p} 0)
vup0 up0_logic 0 pwl(0 0 {on0} 0 {on0+100p} {v_up*stays0} {off0} {v_up*stays0} {off0+100p} 0)

vdn8 dn8_logic 0 pwl(0 0 {on8} 0 {on8+100p} {v_dn*stays8} {off8} {v_dn*stays8} {off8+100p} 0)
vdn7 dn7_logic 0 pwl(0 0 {on7} 0 {on7+100p} {v_dn*stays7} {off7} {v_dn*stays7} {off7+100p} 0)
vdn6 dn6_logic 0 pwl(0 0 {on6} 0 {on6+100p} {v_dn*stays6} {off6} {v_dn*stays6} {off6+100p} 0)
vdn5 dn5_logic 0 pwl(0 0 {on5} 0 {on5+100p} {v_dn*stays5} {off5} {v_dn*stays5} {off5+100p} 0)
vdn4 dn4_logic 0 pwl(0 0 {on4} 0 {on4+100p} {v_dn*stays4} {off4} {v_dn*stays4} {off4+100p} 0)
vdn3 dn3_logic 0 pwl(0 0 {on3} 0 {on3+100p} {v_dn*stays3} {off3} {v_dn*stays3} {off3+100p} 0)
vdn2 dn2_logic 0 pwl(0 0 {on2} 0 {on2+100p} {v_dn*stays2} {off2} {v_dn*stays2} {off2+100p} 0)
vdn1 dn1_logic 0 pwl(0 0 {on1} 0 {on1+100p} {v_dn*stays1} {off1} {v_dn*stays1} {off1+100p} 0)
vdn0 dn0_logic 0 pwl(0 0 {on0} 0 {on0+100p} {v_dn*stays0} {off0} {v_dn*stays0} {off0+100p} 0)
