sampling  bootstrapped switches into both DAC arrays, 64 coherent samples
* ----------------------------------------------------------------------------
* sampling.sp  held-sample distortion and switch stress
* ----------------------------------------------------------------------------

.include ../netlist/sample_switch.spice
.include ../netlist/dac_array.spice
.include ../netlist/dac_driver.spice
.include ../netlist/digital_buffer.spice
.include ../netlist/vcm_buffer.spice
.include ../netlist/bias.spice
.include ../netlist/comparator.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

vreference vref_source 0 {vref}
rreference vref_source vref 50
xw_vref    vref 0 cparasitic c=60f

* the macro's own Vcm buffer and bias, awake, with the Vcm wire's load
vpd        pd_logic 0 0
xbuffer_pd pd_logic pd vdd 0 digital_buffer
xbias      ibias pd vdd 0 bias
xvcm       vref vcm vcm ibias pd vdd 0 vcm_buffer
xw_vcm     vcm 0 cparasitic c=60f
* a guess for the operating point only: at ss_cold with a 0.3 V input the
* Vcm buffer and bias left the Newton iteration at NaN without it
.nodeset v(vcm)={vref/2}

* ----------------------------------------------------------------------------
* Input, -1 dBFS at 31/64 of 2 MS/s
* ----------------------------------------------------------------------------
vinput_p inp_source 0 sin({vicm}  0.4456 968.75k)
vinput_n inn_source 0 sin({vicm} -0.4456 968.75k)
rinput_p inp_source vinp 200
rinput_n inn_source vinn 200

* ----------------------------------------------------------------------------
* Sample clock, 89 ns of tracking in every 500 ns
* ----------------------------------------------------------------------------
* The run starts tracking, so the operating point finds the top plates tied
* to the inputs. The first held sample is discarded, as the boost capacitors
* are only charged by the first hold.
vsample sample_logic 0 pulse({vdd} 0 489n 100p 100p 410.9n 500n)
xsample_buffer sample_logic sample vdd 0 digital_buffer
xw_sample sample 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
* awake: the power-down clamp (fourth port) is off
xswitch_p vinp topp sample 0 vdd 0 sample_switch
xswitch_n vinn topn sample 0 vdd 0 sample_switch

xarray_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm 0 dac_array
xarray_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 dac_array

* every slice held in the mid state
xdriver8 0 0 bp8 bn8 vref vcm vdd 0 dac_driver units=256
xdriver7 0 0 bp7 bn7 vref vcm vdd 0 dac_driver units=128
xdriver6 0 0 bp6 bn6 vref vcm vdd 0 dac_driver units=64
xdriver5 0 0 bp5 bn5 vref vcm vdd 0 dac_driver units=32
xdriver4 0 0 bp4 bn4 vref vcm vdd 0 dac_driver units=16
xdriver3 0 0 bp3 bn3 vref vcm vdd 0 dac_driver units=8
xdriver2 0 0 bp2 bn2 vref vcm vdd 0 dac_driver units=4
xdriver1 0 0 bp1 bn1 vref vcm vdd 0 dac_driver units=2
xdriver0 0 0 bp0 bn0 vref vcm vdd 0 dac_driver units=1

* comparator, held in reset
* comp_clk is low while the switches track and when they open, so the
* comparator loads the top plates as it does at the sampling instant.
* Clocked at 28 MHz through the whole record, the deck took more than six
* times as long. Its outputs drive their estimated wiring, as in the
* converter.
vcompare comp_clk_logic 0 0
xbuffer_comp_clk comp_clk_logic comp_clk vdd 0 digital_buffer
xw_comp_clk comp_clk 0 cparasitic c=15f
xcomparator topp topn comp_clk q qb vdd 0 comparator
xw_q  q  0 cparasitic c=5f
xw_qb qb 0 cparasitic c=5f

* top-plate wiring to the comparator, estimated as in the converter's core
xw_topp topp 0 cparasitic c=2.7f
xw_topn topn 0 cparasitic c=2.7f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Floating nodes stall the operating point. A 1 Gohm shunt on every node
* droops a held sample by under 3 uV in 17.9 ns, in proportion to its value.
.option rshunt=1e9

.control
save vinp vinn topp topn sample vdd
+ xswitch_p.gate xswitch_p.boost_top xswitch_p.boost_bottom xswitch_p.gate_drive
+ xswitch_p.discharge xswitch_p.sample_b xswitch_p.sample_late xswitch_p.bottom_hold
+ xswitch_p.hold_mid xswitch_p.late_b xswitch_p.late_foot xswitch_p.cascode_mid
+ xswitch_p.middle xswitch_p.release_b xswitch_p.release_foot xswitch_p.middle_release
+ xswitch_n.gate xswitch_n.boost_top xswitch_n.boost_bottom xswitch_n.gate_drive
+ xswitch_n.discharge xswitch_n.sample_b xswitch_n.sample_late xswitch_n.bottom_hold
+ xswitch_n.hold_mid xswitch_n.late_b xswitch_n.late_foot xswitch_n.cascode_mid
+ xswitch_n.middle xswitch_n.release_b xswitch_n.release_foot xswitch_n.middle_release
tran 4n 32.51u

* held samples
* The first comparison starts 17.9 ns after the sample source falls, at
* 989.05 ns plus one 500 ns period per sample.
* held.txt has one line per sample: index, then volts.
let held_diff = v(topp) - v(topn)
let index = 0
while index < 64
  let at_time = 1006.95e-9 + index*500e-9
  let held = 1e3
  meas tran held find held_diff at=$&at_time
  if held > 10
    echo held sample $&index not measured
  else
    if index = 0
      echo "$&index $&held" > held.txt
    else
      echo "$&index $&held" >> held.txt
    end
  end
  let index = index + 1
end

* switch device stress
* stress_v takes gate-source, gate-drain and drain-source of every device.
* The boosted gate also sits Vin + VDD above the substrate, which its inverted
* channel carries, so gate-bulk and junction voltages are printed apart.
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

  * drain, gate, source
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

  * drain, gate, source, bulk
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
