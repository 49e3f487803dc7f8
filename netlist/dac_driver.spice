* ----------------------------------------------------------------------------
* dac_driver.spice  three-level bottom-plate driver, one bit both sides
* ----------------------------------------------------------------------------

.subckt dac_driver up dn bp bn vref vcm vdd vss units=1

* ----------------------------------------------------------------------------
* Sizes
* ----------------------------------------------------------------------------
* rail switches
* The extracted array loads each bottom plate with its buses and their
* coupling to the neighbouring groups (b5: 0.22 pF of units, 1.6 pF in all),
* so the width carries an offset on top of its share of the units: about
* 2.4 ns into that load at ss_cold for the middle groups.
.param w_rail_n = {units*0.02u + 0.6u}
.param w_rail_p = {units*0.08u + 1.2u}

* Vcm gate, NMOS at 0.30 um length
* At 1.08 V and -40 C the NMOS has 0.58 V of gate drive. A 0.13 um device then
* sits near threshold (40 kohm um), while 0.30 um has a lower threshold and
* gives about 7 kohm um. The gate must also pull a group back after a
* neighbour's step kicks it through the bus coupling (0.15 V on b5 when b6
* moves), within about 2.9 ns time constants for b8 to b4 at ss_cold. The
* PMOS conducts little at 0.5 V, so it is kept small.
.param w_mid_n = {units*0.07u + 2.4u}
.param w_mid_p = {max(0.6u, units*0.02u)}

* gate drivers, sized on the Vcm gate load
.param w_drive_n = {max(0.3u, w_mid_n*0.075)}
.param w_drive_p = {2*w_drive_n}

* ----------------------------------------------------------------------------
* Break-before-make logic
* ----------------------------------------------------------------------------
* The rail drive needs the Vcm gate low, and the Vcm gate needs both rail
* drives off, each checked on the switch gate nets themselves.

* inputs inverted
xup_b_n   up_b up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xup_b_p   up_b up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdn_b_n   dn_b dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdn_b_p   dn_b dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* up_on = NOR(up_b, mid)
xup_on_n1 up_on up_b vss     vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xup_on_n2 up_on mid  vss     vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xup_on_p1 up_on_s up_b vdd   vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xup_on_p2 up_on mid  up_on_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* dn_on = NOR(dn_b, mid)
xdn_on_n1 dn_on dn_b vss     vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdn_on_n2 dn_on mid  vss     vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdn_on_p1 dn_on_s dn_b vdd   vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdn_on_p2 dn_on mid  dn_on_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* up_idle = NOR(up, up_gate_n), dn_idle = NOR(dn, dn_gate_n)
xup_idle_n1 up_idle up        vss       vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xup_idle_n2 up_idle up_gate_n vss       vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xup_idle_p1 up_idle_s up        vdd       vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xup_idle_p2 up_idle up_gate_n up_idle_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdn_idle_n1 dn_idle dn        vss       vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdn_idle_n2 dn_idle dn_gate_n vss       vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdn_idle_p1 dn_idle_s dn        vdd       vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdn_idle_p2 dn_idle dn_gate_n dn_idle_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* mid_b = NAND(up_idle, dn_idle)
xmid_b_n1 mid_b   up_idle mid_b_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmid_b_n2 mid_b_s dn_idle vss     vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmid_b_p1 mid_b   up_idle vdd     vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmid_b_p2 mid_b   dn_idle vdd     vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------
* mid drives the Vcm NMOS gates, mid_p the Vcm PMOS gates
xmid_n   mid   mid_b vss vss sg13_lv_nmos w={w_drive_n} l=0.13u ng=1 as={w_drive_n*0.29u} ad={w_drive_n*0.29u} ps={2*(w_drive_n+0.29u)} pd={2*(w_drive_n+0.29u)}
xmid_p   mid   mid_b vdd vdd sg13_lv_pmos w={w_drive_p} l=0.13u ng=1 as={w_drive_p*0.29u} ad={w_drive_p*0.29u} ps={2*(w_drive_p+0.29u)} pd={2*(w_drive_p+0.29u)}
xmid_p_n mid_p mid   vss vss sg13_lv_nmos w={w_drive_n} l=0.13u ng=1 as={w_drive_n*0.29u} ad={w_drive_n*0.29u} ps={2*(w_drive_n+0.29u)} pd={2*(w_drive_n+0.29u)}
xmid_p_p mid_p mid   vdd vdd sg13_lv_pmos w={w_drive_p} l=0.13u ng=1 as={w_drive_p*0.29u} ad={w_drive_p*0.29u} ps={2*(w_drive_p+0.29u)} pd={2*(w_drive_p+0.29u)}

* up: up_gate_p low turns on bp to VREF, up_gate_n high turns on bn to VSS
xup_gate_p_n up_gate_p up_on     vss vss sg13_lv_nmos w={w_drive_n} l=0.13u ng=1 as={w_drive_n*0.29u} ad={w_drive_n*0.29u} ps={2*(w_drive_n+0.29u)} pd={2*(w_drive_n+0.29u)}
xup_gate_p_p up_gate_p up_on     vdd vdd sg13_lv_pmos w={w_drive_p} l=0.13u ng=1 as={w_drive_p*0.29u} ad={w_drive_p*0.29u} ps={2*(w_drive_p+0.29u)} pd={2*(w_drive_p+0.29u)}
xup_gate_n_n up_gate_n up_gate_p vss vss sg13_lv_nmos w={w_drive_n} l=0.13u ng=1 as={w_drive_n*0.29u} ad={w_drive_n*0.29u} ps={2*(w_drive_n+0.29u)} pd={2*(w_drive_n+0.29u)}
xup_gate_n_p up_gate_n up_gate_p vdd vdd sg13_lv_pmos w={w_drive_p} l=0.13u ng=1 as={w_drive_p*0.29u} ad={w_drive_p*0.29u} ps={2*(w_drive_p+0.29u)} pd={2*(w_drive_p+0.29u)}

* dn: dn_gate_p low turns on bn to VREF, dn_gate_n high turns on bp to VSS
xdn_gate_p_n dn_gate_p dn_on     vss vss sg13_lv_nmos w={w_drive_n} l=0.13u ng=1 as={w_drive_n*0.29u} ad={w_drive_n*0.29u} ps={2*(w_drive_n+0.29u)} pd={2*(w_drive_n+0.29u)}
xdn_gate_p_p dn_gate_p dn_on     vdd vdd sg13_lv_pmos w={w_drive_p} l=0.13u ng=1 as={w_drive_p*0.29u} ad={w_drive_p*0.29u} ps={2*(w_drive_p+0.29u)} pd={2*(w_drive_p+0.29u)}
xdn_gate_n_n dn_gate_n dn_gate_p vss vss sg13_lv_nmos w={w_drive_n} l=0.13u ng=1 as={w_drive_n*0.29u} ad={w_drive_n*0.29u} ps={2*(w_drive_n+0.29u)} pd={2*(w_drive_n+0.29u)}
xdn_gate_n_p dn_gate_n dn_gate_p vdd vdd sg13_lv_pmos w={w_drive_p} l=0.13u ng=1 as={w_drive_p*0.29u} ad={w_drive_p*0.29u} ps={2*(w_drive_p+0.29u)} pd={2*(w_drive_p+0.29u)}

* ----------------------------------------------------------------------------
* Bottom-plate switches
* ----------------------------------------------------------------------------
* bp side
xbp_ref bp up_gate_p vref vdd sg13_lv_pmos w={w_rail_p} l=0.13u ng=2 as={w_rail_p*0.29u} ad={w_rail_p*0.145u} ps={2*(w_rail_p+0.29u)} pd={w_rail_p+0.29u}
xbp_gnd bp dn_gate_n vss  vss sg13_lv_nmos w={w_rail_n} l=0.13u ng=2 as={w_rail_n*0.29u} ad={w_rail_n*0.145u} ps={2*(w_rail_n+0.29u)} pd={w_rail_n+0.29u}
xbp_mid_n bp mid   vcm vss sg13_lv_nmos w={w_mid_n} l=0.30u ng=2 as={w_mid_n*0.29u} ad={w_mid_n*0.145u} ps={2*(w_mid_n+0.29u)} pd={w_mid_n+0.29u}
xbp_mid_p bp mid_p vcm vdd sg13_lv_pmos w={w_mid_p} l=0.13u ng=2 as={w_mid_p*0.29u} ad={w_mid_p*0.145u} ps={2*(w_mid_p+0.29u)} pd={w_mid_p+0.29u}

* bn side
xbn_ref bn dn_gate_p vref vdd sg13_lv_pmos w={w_rail_p} l=0.13u ng=2 as={w_rail_p*0.29u} ad={w_rail_p*0.145u} ps={2*(w_rail_p+0.29u)} pd={w_rail_p+0.29u}
xbn_gnd bn up_gate_n vss  vss sg13_lv_nmos w={w_rail_n} l=0.13u ng=2 as={w_rail_n*0.29u} ad={w_rail_n*0.145u} ps={2*(w_rail_n+0.29u)} pd={w_rail_n+0.29u}
xbn_mid_n bn mid   vcm vss sg13_lv_nmos w={w_mid_n} l=0.30u ng=2 as={w_mid_n*0.29u} ad={w_mid_n*0.145u} ps={2*(w_mid_n+0.29u)} pd={w_mid_n+0.29u}
xbn_mid_p bn mid_p vcm vdd sg13_lv_pmos w={w_mid_p} l=0.13u ng=2 as={w_mid_p*0.29u} ad={w_mid_p*0.145u} ps={2*(w_mid_p+0.29u)} pd={w_mid_p+0.29u}

.ends dac_driver
