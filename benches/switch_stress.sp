switch_stress  both bootstrapped switches on a tone 10% beyond full scale
* ----------------------------------------------------------------------------
* switch_stress.sp  switch device voltages on an over-range tone
* ----------------------------------------------------------------------------

.include ../netlist/sample_switch.spice
.include ../netlist/dac_array.spice
.include ../netlist/dac_driver.spice
.include ../netlist/digital_buffer.spice
.include ../netlist/vcm_buffer.spice
.include ../netlist/bias.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

vreference vref_source 0 {vref}
rreference vref_source vref 50
xw_vref    vref 0 cparasitic c=60f

vpd        pd_logic 0 0
xbuffer_pd pd_logic pd vdd 0 digital_buffer
xbias      ibias pd vdd 0 bias
xvcm       vref vcm vcm ibias pd vdd 0 vcm_buffer
xw_vcm     vcm 0 cparasitic c=60f
* a guess for the operating point only, as in the sampling deck
.nodeset v(vcm)={vref/2}

* ----------------------------------------------------------------------------
* Input, 0.55 V a side at 3/8 of 2 MS/s
* ----------------------------------------------------------------------------
* Each hold lands 135 degrees further on, so the eight holds after the first
* fall on eight phases 45 degrees apart. The phase puts the eighth hold on
* the positive peak of vinp and the fourth on its trough.
vinput_p inp_source 0 sin({vicm}  0.55 750k 0 0 -42.3)
vinput_n inn_source 0 sin({vicm} -0.55 750k 0 0 -42.3)
rinput_p inp_source vinp 200
rinput_n inn_source vinn 200
xw_inp   vinp 0 cparasitic c=20f
xw_inn   vinn 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Sample clock, 89 ns of tracking in every 500 ns
* ----------------------------------------------------------------------------
vsample sample_logic 0 pulse({vdd} 0 489n 100p 100p 410.9n 500n)
xsample_buffer sample_logic sample vdd 0 digital_buffer
xw_sample sample 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
xswitch_p vinp topp sample 0 vdd 0 sample_switch
xswitch_n vinn topn sample 0 vdd 0 sample_switch

xarray_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm 0 dac_array
xarray_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 dac_array

xdriver8 0 0 bp8 bn8 vref vcm vdd 0 dac_driver units=256
xdriver7 0 0 bp7 bn7 vref vcm vdd 0 dac_driver units=128
xdriver6 0 0 bp6 bn6 vref vcm vdd 0 dac_driver units=64
xdriver5 0 0 bp5 bn5 vref vcm vdd 0 dac_driver units=32
xdriver4 0 0 bp4 bn4 vref vcm vdd 0 dac_driver units=16
xdriver3 0 0 bp3 bn3 vref vcm vdd 0 dac_driver units=8
xdriver2 0 0 bp2 bn2 vref vcm vdd 0 dac_driver units=4
xdriver1 0 0 bp1 bn1 vref vcm vdd 0 dac_driver units=2
xdriver0 0 0 bp0 bn0 vref vcm vdd 0 dac_driver units=1

xw_comparator_p topp 0 cparasitic c=18f
xw_comparator_n topn 0 cparasitic c=18f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.option rshunt=1e9

.control
set num_threads=1
save vinp vinn topp topn sample vdd
+ xswitch_p.gate xswitch_p.boost_top xswitch_p.boost_bottom xswitch_p.gate_drive
+ xswitch_p.discharge xswitch_p.sample_b xswitch_p.sample_late xswitch_p.bottom_hold
+ xswitch_p.hold_mid xswitch_p.late_b xswitch_p.late_foot xswitch_p.cascode_mid
+ xswitch_p.middle xswitch_p.release_b xswitch_p.release_foot xswitch_p.middle_release
+ xswitch_n.gate xswitch_n.boost_top xswitch_n.boost_bottom xswitch_n.gate_drive
+ xswitch_n.discharge xswitch_n.sample_b xswitch_n.sample_late xswitch_n.bottom_hold
+ xswitch_n.hold_mid xswitch_n.late_b xswitch_n.late_foot xswitch_n.cascode_mid
+ xswitch_n.middle xswitch_n.release_b xswitch_n.release_foot xswitch_n.middle_release
tran 1n 4.52u

* drain, gate, source, bulk of every switch device
define pmax(x, y) (x + y + abs(x - y))/2
define terminals(d, g, s) pmax(pmax(abs(g - s), abs(g - d)), abs(d - s))
define to_bulk(d, g, s, b) pmax(pmax(abs(g - b), abs(d - b)), abs(s - b))
let oxide = 0*time
let bulk = 0*time
let vss = 0*time
foreach side p n
  let vin         = v(vin$side)
  let top         = v(top$side)
  let gate        = v(xswitch_{$side}.gate)
  let boost_top   = v(xswitch_{$side}.boost_top)
  let boost_bot   = v(xswitch_{$side}.boost_bottom)
  let gate_drive  = v(xswitch_{$side}.gate_drive)
  let discharge   = v(xswitch_{$side}.discharge)
  let sample_b    = v(xswitch_{$side}.sample_b)
  let sample_late = v(xswitch_{$side}.sample_late)
  let bottom_hold = v(xswitch_{$side}.bottom_hold)
  let hold_mid    = v(xswitch_{$side}.hold_mid)
  let late_b      = v(xswitch_{$side}.late_b)
  let late_foot   = v(xswitch_{$side}.late_foot)
  let cascode_mid = v(xswitch_{$side}.cascode_mid)
  let middle      = v(xswitch_{$side}.middle)
  let release_b   = v(xswitch_{$side}.release_b)
  let release_ft  = v(xswitch_{$side}.release_foot)
  let release     = v(xswitch_{$side}.middle_release)
  let sample_in   = v(sample)
  let supply      = v(vdd)

  let oxide = pmax(oxide, terminals(sample_b,    sample_in,   vss))
  let oxide = pmax(oxide, terminals(sample_b,    sample_in,   supply))
  let oxide = pmax(oxide, terminals(late_b,      sample_in,   supply))
  let oxide = pmax(oxide, terminals(late_b,      sample_in,   late_foot))
  let oxide = pmax(oxide, terminals(late_foot,   supply,      vss))
  let oxide = pmax(oxide, terminals(sample_late, late_b,      vss))
  let oxide = pmax(oxide, terminals(sample_late, late_b,      supply))
  let oxide = pmax(oxide, terminals(bottom_hold, sample_late, hold_mid))
  let oxide = pmax(oxide, terminals(hold_mid,    sample_in,   vss))
  let oxide = pmax(oxide, terminals(bottom_hold, sample_in,   supply))
  let oxide = pmax(oxide, terminals(bottom_hold, sample_late, supply))
  let oxide = pmax(oxide, terminals(middle,      gate,        vin))
  let oxide = pmax(oxide, terminals(top,         gate,        middle))
  let oxide = pmax(oxide, terminals(release_b,   sample_in,   vss))
  let oxide = pmax(oxide, terminals(release_b,   sample_in,   release_ft))
  let oxide = pmax(oxide, terminals(release_ft,  vss,         supply))
  let oxide = pmax(oxide, terminals(release,     release_b,   vss))
  let oxide = pmax(oxide, terminals(release,     release_b,   supply))
  let oxide = pmax(oxide, terminals(middle,      release,     supply))
  let oxide = pmax(oxide, terminals(boost_top,   gate,        supply))
  let oxide = pmax(oxide, terminals(boost_bot,   bottom_hold, vss))
  let oxide = pmax(oxide, terminals(gate,        gate_drive,  boost_top))
  let oxide = pmax(oxide, terminals(vin,         gate,        boost_bot))
  let oxide = pmax(oxide, terminals(gate_drive,  sample_in,   supply))
  let oxide = pmax(oxide, terminals(gate_drive,  sample_in,   boost_bot))
  let oxide = pmax(oxide, terminals(gate,        gate,        cascode_mid))
  let oxide = pmax(oxide, terminals(gate,        supply,      cascode_mid))
  let oxide = pmax(oxide, terminals(cascode_mid, supply,      discharge))
  let oxide = pmax(oxide, terminals(discharge,   sample_b,    vss))
  let oxide = pmax(oxide, terminals(discharge,   sample_b,    supply))

  let bulk = pmax(bulk, to_bulk(sample_b,    sample_in,   vss,       vss))
  let bulk = pmax(bulk, to_bulk(sample_b,    sample_in,   supply,    supply))
  let bulk = pmax(bulk, to_bulk(late_b,      sample_in,   supply,    supply))
  let bulk = pmax(bulk, to_bulk(late_b,      sample_in,   late_foot, vss))
  let bulk = pmax(bulk, to_bulk(late_foot,   supply,      vss,       vss))
  let bulk = pmax(bulk, to_bulk(sample_late, late_b,      vss,       vss))
  let bulk = pmax(bulk, to_bulk(sample_late, late_b,      supply,    supply))
  let bulk = pmax(bulk, to_bulk(bottom_hold, sample_late, hold_mid,  vss))
  let bulk = pmax(bulk, to_bulk(hold_mid,    sample_in,   vss,       vss))
  let bulk = pmax(bulk, to_bulk(bottom_hold, sample_in,   supply,    supply))
  let bulk = pmax(bulk, to_bulk(bottom_hold, sample_late, supply,    supply))
  let bulk = pmax(bulk, to_bulk(middle,      gate,        vin,       vss))
  let bulk = pmax(bulk, to_bulk(top,         gate,        middle,    vss))
  let bulk = pmax(bulk, to_bulk(release_b,   sample_in,   vss,       vss))
  let bulk = pmax(bulk, to_bulk(release_b,   sample_in,   release_ft, supply))
  let bulk = pmax(bulk, to_bulk(release_ft,  vss,         supply,    supply))
  let bulk = pmax(bulk, to_bulk(release,     release_b,   vss,       vss))
  let bulk = pmax(bulk, to_bulk(release,     release_b,   supply,    supply))
  let bulk = pmax(bulk, to_bulk(middle,      release,     supply,    supply))
  let bulk = pmax(bulk, to_bulk(boost_top,   gate,        supply,    boost_top))
  let bulk = pmax(bulk, to_bulk(boost_bot,   bottom_hold, vss,       vss))
  let bulk = pmax(bulk, to_bulk(gate,        gate_drive,  boost_top, boost_top))
  let bulk = pmax(bulk, to_bulk(vin,         gate,        boost_bot, vss))
  let bulk = pmax(bulk, to_bulk(gate_drive,  sample_in,   supply,    supply))
  let bulk = pmax(bulk, to_bulk(gate_drive,  sample_in,   boost_bot, vss))
  let bulk = pmax(bulk, to_bulk(gate,        gate,        cascode_mid, vss))
  let bulk = pmax(bulk, to_bulk(gate,        supply,      cascode_mid, vss))
  let bulk = pmax(bulk, to_bulk(cascode_mid, supply,      discharge, vss))
  let bulk = pmax(bulk, to_bulk(discharge,   sample_b,    vss,       vss))
  let bulk = pmax(bulk, to_bulk(discharge,   sample_b,    supply,    supply))
end
let stress_v = vecmax(oxide)
let stress_bulk_v = vecmax(bulk)
echo stress_v = $&stress_v
echo stress_bulk_v = $&stress_bulk_v
.endc

.end
