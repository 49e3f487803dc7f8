* ----------------------------------------------------------------------------
* comparator.spice  StrongARM comparator with NOR SR latch
* ----------------------------------------------------------------------------

.subckt comparator inp inn clk q qb vdd vss

* clock inverter
* 1 um / 2 um switches the tail and the four reset gates within 0.1 ns at
* ss_cold
xclock_n clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xclock_p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* tail switch
* 3 um drops about 14 mV at ss_cold, where the pair runs in weak inversion
* and every 20 mV of drop halves its current, yet limits the pair's current
* at ff_hot
xtail tail clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=6.58u pd=3.29u

* input pair
* The n-well stays at vdd. At ff_hot the tail node sinks about 0.3 V, and the
* body effect then lowers the current, which raises gm/Id and lowers noise.
* 10 um is the widest pair within 15 fF at ff_hot. Of pairs of about equal
* area at 0.13, 0.15 and 0.18 um, the shortest gave the least noise at ff_hot.
xinput_p drain_p inp tail vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=20.58u pd=10.29u
xinput_n drain_n inn tail vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=20.58u pd=10.29u

* integration capacitors
* The drain node sets the integration time. It trades noise at ff_hot
* against the decision at ss_cold. 5 um plates (38 fF) read 7.6 ns on the
* schematic, but 10.3 ns once drawn, where the drain wiring adds about 9 fF
* and the latch wiring 8 fF a node. 3.2 um plates (16 fF) read 7.2 ns at
* ss_cold and 0.45 mV rms at ff_hot on the extracted comparator.
xintegrate_p drain_p vss cap_cmim w=3.2u l=3.2u
xintegrate_n drain_n vss cap_cmim w=3.2u l=3.2u

* cross-coupled latch
* 0.7 um and 0.3 um keep the latch nodes light; wider pairs slowed the
* decision at ss_cold
xcross_pmos_p latch_p latch_n drain_p vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u
xcross_pmos_n latch_n latch_p drain_n vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u
xcross_nmos_p latch_p latch_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xcross_nmos_n latch_n latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* reset switches
* 0.3 um clears the drain nodes within 1.4 ns at ss_cold, well inside the
* 17.9 ns reset phase
xreset_drain_p drain_p clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xreset_drain_n drain_n clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xreset_latch_p latch_p clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xreset_latch_n latch_n clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* NOR SR latch
* Both latch nodes reset low, so the NOR pair holds the decision through the
* reset phase. latch_n rises when inp is above inn and sets q.
* 0.5 um NMOS and 1.5 um series PMOS drive a buffer and 10 fF of wire
* in about 1.2 ns at ss_cold
xq_reset q latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xq_hold q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xq_stack_top q_stack latch_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xq_stack_bottom q qb q_stack vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xqb_set qb latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_hold qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_stack_top qb_stack latch_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xqb_stack_bottom qb q qb_stack vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u

.ends comparator
