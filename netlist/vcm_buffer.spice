* ----------------------------------------------------------------------------
* vcm_buffer.spice  Vcm divider, two-stage Miller OTA, decoupling
* ----------------------------------------------------------------------------

.subckt vcm_buffer vref vcm fb ibias pd vdd vss

* power-down inverter, small, it drives only clamps
xinverter_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinverter_p pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* divider, 2 x 100 kohm, 5 uA from vref
xrtop vref inp         vss rppd w=0.5u l=192u
xrbot inp  divider_low vss rppd w=0.5u l=192u

* divider switch, 0.4 mV of offset at vcm
xdivider_switch divider_low pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=8.58u pd=4.29u

* filter, 1 pF, 50 ns with the divider
xfilter inp vss cap_cmim w=26u l=26u

* bias line wiring
xwire_bias ibias vss cparasitic c=50f

* NMOS mirrors, 1 um long, 5 uA tail and 36 uA output
xmdiode ibias ibias vss vss sg13_lv_nmos w=4u  l=1u ng=2  as=1.16p ad=0.58p ps=8.58u   pd=4.29u
xmtail  tail  ibias vss vss sg13_lv_nmos w=4u  l=1u ng=2  as=1.16p ad=0.58p ps=8.58u   pd=4.29u
xmsink  vcm   ibias vss vss sg13_lv_nmos w=26u l=1u ng=13 as=4.06p ad=4.06p ps=28.312u pd=28.312u

* input pair, 8/1 um in weak inversion
* An NMOS pair is used because at ss_cold and 0.5 V of input it needs 0.34 V of
* gate-source voltage, leaving 0.16 V for the tail. A PMOS pair of the same size
* needs 0.49 V and leaves 0.09 V.
xm1 out1   inp tail vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=12.435u pd=8.29u
xm2 mirror fb  tail vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=12.435u pd=8.29u

* load mirror, 0.5 um long like xm6
xm3 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm4 out1   mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* output stage, 14 times xm4, matching its current density
xm6 vcm out1 vdd vdd sg13_lv_pmos w=28u l=0.5u ng=14 as=4.64p ad=4.06p ps=32.331u pd=28.29u

* Miller compensation, 2.4 pF
* 10 kohm puts the zero near 8 MHz, in the left half plane, which holds the
* phase margin above 70 deg with the DAC plates on vcm.
xrzero   out1   miller vss      rppd w=1u  l=40u
xcmiller miller vcm    cap_cmim w=40u l=40u

* decoupling, 10 pF
xdecap1   vcm vss cap_cmim   w=58u  l=58u
xdecap2   vcm vss cap_cmim   w=58u  l=58u
xwire_vcm vcm vss cparasitic c=200f

* wake boost
* While vcm is below an NMOS threshold, the boost sink pulls out1 down with three
* times the tail current, so the Miller capacitor slews from its power-down charge
* and vcm rises faster. Once vcm passes the threshold, xboost_sense turns it off.
xboost_pullup boost        pd    vdd          vdd sg13_lv_pmos w=0.15u l=20u   ng=1 as=0.043p ad=0.043p ps=0.88u   pd=0.88u
xboost_sense  boost        vcm   vss          vss sg13_lv_nmos w=1u    l=1u    ng=1 as=0.29p  ad=0.29p  ps=2.58u   pd=2.58u
xboost_switch out1         boost boost_source vss sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p  ad=0.58p  ps=4.58u   pd=4.58u
xboost_sink   boost_source ibias vss          vss sg13_lv_nmos w=12u   l=1u    ng=6 as=2.32p  ad=1.74p  ps=16.387u pd=12.29u

* power-down clamps, sized only to hold a rail
xclamp_bias   ibias  pd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclamp_mirror mirror pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclamp_out1   out1   pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclamp_boost  boost  pd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

.ends vcm_buffer
