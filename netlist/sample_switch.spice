* ----------------------------------------------------------------------------
* sample_switch.spice  bootstrapped NMOS top-plate sampling switch
* ----------------------------------------------------------------------------

.subckt sample_switch vin top sample clamp vdd vss

* sample_b
* Sized so that the gate pull-down starts ahead of the boost capacitor's
* bottom plate being grounded. At half this width the input device's gate
* stood 1.49 to 1.57 V above the grounded plate at ss, -40 C, 1.32 V with
* 1.1 V in, moving with every load on sample_b.
xinv_n sample_b sample vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xinv_p sample_b sample vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2 as=0.87p ad=0.435p ps=6.58u pd=3.29u

* sample_late, slow to rise
* late_b falls through an always-on long NMOS, which sets the delay. A weak
* pull-up on sample_late itself let bottom_hold kick it above VDD.
xlate_b_p  late_b      sample vdd       vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlate_b_n  late_b      sample late_foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlate_slow late_foot   vdd    vss       vss sg13_lv_nmos w=0.3u l=1.0u  ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xlate_n    sample_late late_b vss       vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xlate_p    sample_late late_b vdd       vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 as=0.58p  ad=0.29p  ps=4.58u pd=2.29u

* bottom_hold = NAND(sample, sample_late)
* The boost capacitor's bottom plate stays grounded about 0.3 ns into tracking,
* until the input switch conducts. Released at once, it was kicked 0.4 V below
* ground. sample_late drives the upper NMOS so that hold_mid never floats low.
xhold_n1 bottom_hold sample_late hold_mid vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xhold_n2 hold_mid    sample      vss      vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xhold_p1 bottom_hold sample      vdd      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xhold_p2 bottom_hold sample_late vdd      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* main switches in series
* While open, middle is held at VDD, so the device on the plate sees its
* gate at least a plate voltage below its source and does not leak, and the
* input's coupling ends on a driven node. A single device leaked once its
* input fell below its grounded gate and drooped the held plate by 1.24 LSB
* at ff_hot and -1.0 V. The plate's device still leaks from middle while its
* plate sits below ground, until the first move lifts it, so it is kept
* narrow, in 1 um fingers, which leak less per um: at 12 um in 2 um fingers
* the droop at ff_hot and -1.0 V read 0.27 LSB against 0.15 LSB. The input's
* device, which leaks into middle only, is twice as wide for the on-resistance.
* The plate takes the inner drain strips, the smaller junction.
xmain_input middle gate vin    vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p  ad=2.32p ps=22.9u  pd=18.32u
xmain_top   top    gate middle vss sg13_lv_nmos w=8u  l=0.13u ng=8 as=1.45p ad=1.16p ps=11.45u pd=9.16u

* middle hold
* middle_release falls a few ns after sample, once the gate is down, so
* the hold never feeds the plate through a switch still conducting. It
* rises with sample, ahead of the boosted gate.
xrelease_b_n release_b sample vss          vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrelease_b_p release_b sample release_foot vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrelease_slow release_foot vss vdd         vdd sg13_lv_pmos w=0.3u l=1.0u  ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrelease_n  middle_release release_b vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrelease_p  middle_release release_b vdd   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xhold_middle middle middle_release vdd     vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* middle capacitor
* The gate's swing couples into middle through both devices' overlap while
* middle floats, at the hold and at the start of tracking. Alone, middle
* fell to -0.38 V at the hold, which turned the plate's device back on, and
* rose to 2.0 V as tracking began.
xmiddle_cap middle vss cap_cmim w=10u l=10u

* boost capacitor, 18 um square, for the gates of both main devices
xboost boost_top boost_bottom cap_cmim w=18u l=18u

* boost charge switches
* Both stay on while sample is low, power-down included, so the capacitor is
* never left discharged. The PMOS well rides on boost_top.
xcharge_top    boost_top    gate        vdd boost_top sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p  ps=2.58u pd=2.58u
xcharge_bottom boost_bottom bottom_hold vss vss       sg13_lv_nmos w=3.0u l=0.13u ng=2 as=0.87p ad=0.435p ps=6.58u pd=3.29u

* boost path to the gate
* top_pass is kept narrow. When sample falls it still conducts from boost_top
* into the gate until the bottom plate is grounded, for longer at high inputs,
* and at 3 um that fight cost about 3 dB of SFDR at ss_cold.
* input is kept narrow as well. The bottom plate is grounded while the gate is
* still high, so input draws from the signal through its source resistance as
* the main switch opens. At 2 um that kick reached 68 mV at mid-scale through
* 200 ohm at tt and held the SFDR near 77 dB. Below 1 um the gate stands more
* than 1.45 V above the grounded plate in that moment.
xtop_pass gate gate_drive boost_top    boost_top sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=3.58u pd=1.79u
xinput    vin  gate       boost_bottom vss       sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p  ad=0.29p   ps=2.58u pd=2.58u

* top_pass gate drive
* gate_drive follows boost_bottom while tracking, so top_pass sees VDD at most
xdrive_up   gate_drive sample vdd          vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xdrive_down gate_drive sample boost_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* gate discharge
* Two stages share the boosted gate's fall. A single cascode with its gate at
* VDD sees Vin plus its own Vgs across it, 1.47 V at ss, -40 C, 1.32 V with
* 1.1 V in, and only over a weak pull-down. The diode and the upper cascode
* hold cascode_mid about one threshold below the gate while it falls from
* Vin + VDD, so the lower cascode sees about Vin, and once the gate is below
* VDD the upper cascode takes it down to ground. The pull-down can then be
* strong. At 1 um the gate fell too slowly and the input device's gate stood
* 1.57 V above the grounded bottom plate.
xcascode_diode gate        gate     cascode_mid vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=1.74p  ad=0.87p  ps=12.58u pd=6.58u
xcascode_upper gate        vdd      cascode_mid vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=1.74p  ad=0.87p  ps=12.58u pd=6.58u
xcascode_lower cascode_mid vdd      discharge   vss sg13_lv_nmos w=12u  l=0.13u ng=4 as=2.61p  ad=1.74p  ps=17.16u pd=13.74u
xdischarge     discharge   sample_b vss         vss sg13_lv_nmos w=3u   l=0.13u ng=2 as=0.87p  ad=0.435p ps=6.58u  pd=3.29u
xdischarge_up  discharge   sample_b vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u  pd=1.58u

* top-plate clamp for power-down
* Vcm floats in power-down and decays with its decoupling, and the open
* switch left the top plate to follow it below ground. The logic holds the
* clamp on from power-down until the switches track again at wake. Vcm
* falling couples the plate below ground through the array, and the clamp
* must carry that current: 0.5 um let a fall of 0.12 V/ns take the plate to
* -0.17 V at tt. 4 um has about an eighth of that resistance and adds about
* 2 fF to the 3.2 pF top plate.
xclamp top clamp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=8.58u pd=4.29u

.ends sample_switch
