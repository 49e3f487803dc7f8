* ----------------------------------------------------------------------------
* bias.spice  constant-gm bias with start-up and power-down
* ----------------------------------------------------------------------------

.subckt bias ibias pd vdd vss

* power-down inverter, small, it drives only clamps
xinverter_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinverter_p pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* beta multiplier, K = 4
* Both NMOS run in weak inversion, so a branch carries about n*UT*ln(4)/R, which
* is 2 uA at tt through 110 squares of rppd, 1.2 uA at ss_cold and 2.9 uA at ff_hot.
xm1 n1           n1  vss          vss  sg13_lv_nmos w=8u  l=1u   ng=4  as=1.74p ad=1.16p ps=12.435u pd=8.29u
xm2 p2           n1  degeneration vss  sg13_lv_nmos w=32u l=1u   ng=16 as=5.22p ad=4.64p ps=36.326u pd=32.29u
xrs degeneration vss vss          rppd w=1u  l=110u

* PMOS mirror, 2 um long for supply rejection
xm3 p2 p2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.58p ad=0.29p ps=4.58u pd=2.29u
xm4 n1 p2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.58p ad=0.29p ps=4.58u pd=2.29u

* output, 2.5 branches for 5 uA
xm5 ibias p2 vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=0.87p ad=0.87p ps=6.348u pd=6.348u

* start-up
* The 20 um pull-up holds start high until xsense, a quarter of xm1, copies the
* core current and pulls it low. The pull-up then draws about 0.3 uA.
xpullup start pd    vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.043p ad=0.043p ps=0.88u pd=0.88u
xsense  start n1    vss vss sg13_lv_nmos w=2u    l=1u  ng=1 as=0.58p  ad=0.58p  ps=4.58u pd=4.58u
xkick   p2    start vss vss sg13_lv_nmos w=0.5u  l=1u  ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* power-down clamps, sized only to hold a rail
xclamp_n1    n1    pd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclamp_start start pd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xclamp_p2    p2    pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends bias
