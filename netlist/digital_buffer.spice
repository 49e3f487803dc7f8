* ----------------------------------------------------------------------------
* digital_buffer.spice  two-inverter buffer from logic to analog
* ----------------------------------------------------------------------------

.subckt digital_buffer in out vdd vss

* first stage, small to load the logic lightly
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 mid in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage, about 0.3 ns into 100 fF at ss_cold
xmn2 out mid vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 as=0.68p ad=0.34p ps=4.72u pd=2.34u
xmp2 out mid vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2 as=1.36p ad=0.68p ps=8.72u pd=4.34u

* local wiring
xwmid mid vss cparasitic c=1f

.ends digital_buffer
