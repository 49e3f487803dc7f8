model_array  group and top-plate capacitances of both DAC sides
* ----------------------------------------------------------------------------
* model_array.sp  group and top-plate capacitances of both DAC sides
* ----------------------------------------------------------------------------

.include ../netlist/sample_switch.spice
.include ../netlist/dac_array.spice
.include ../netlist/digital_buffer.spice
.include ../netlist/comparator.spice

* ----------------------------------------------------------------------------
* Supplies and the held state
* ----------------------------------------------------------------------------
* The switches are open and the comparator is in reset, as while the plates
* are held, so their junction and gate capacitances load the top plates as
* in a conversion.
vsupply vdd 0 {vdd}
vcm_source vcm 0 {vref/2}

vlow low 0 0
xbuffer_sample low sample vdd 0 digital_buffer
xbuffer_clamp  low clamp  vdd 0 digital_buffer
vcompare comp_clk 0 0

vinput_p inp_source 0 {vicm}
vinput_n inn_source 0 {vicm}
rinput_p inp_source vinp 200
rinput_n inn_source vinn 200

xswitch_p vinp topp sample clamp vdd 0 sample_switch
xswitch_n vinn topn sample clamp vdd 0 sample_switch
xcomparator topp topn comp_clk q qb vdd 0 comparator
xw_topp topp 0 cparasitic c=2.7f
xw_topn topn 0 cparasitic c=2.7f

* ----------------------------------------------------------------------------
* Plate drives, 50 Ohm from their rest levels
* ----------------------------------------------------------------------------
vtop_p   top_p_source 0 dc {vicm} ac 0
rtop_p   top_p_source topp 50
vgroup_p8 group_p8_source 0 dc {vref/2} ac 0
rgroup_p8 group_p8_source bp8 50
vgroup_p7 group_p7_source 0 dc {vref/2} ac 0
rgroup_p7 group_p7_source bp7 50
vgroup_p6 group_p6_source 0 dc {vref/2} ac 0
rgroup_p6 group_p6_source bp6 50
vgroup_p5 group_p5_source 0 dc {vref/2} ac 0
rgroup_p5 group_p5_source bp5 50
vgroup_p4 group_p4_source 0 dc {vref/2} ac 0
rgroup_p4 group_p4_source bp4 50
vgroup_p3 group_p3_source 0 dc {vref/2} ac 0
rgroup_p3 group_p3_source bp3 50
vgroup_p2 group_p2_source 0 dc {vref/2} ac 0
rgroup_p2 group_p2_source bp2 50
vgroup_p1 group_p1_source 0 dc {vref/2} ac 0
rgroup_p1 group_p1_source bp1 50
vgroup_p0 group_p0_source 0 dc {vref/2} ac 0
rgroup_p0 group_p0_source bp0 50
vtop_n   top_n_source 0 dc {vicm} ac 0
rtop_n   top_n_source topn 50
vgroup_n8 group_n8_source 0 dc {vref/2} ac 0
rgroup_n8 group_n8_source bn8 50
vgroup_n7 group_n7_source 0 dc {vref/2} ac 0
rgroup_n7 group_n7_source bn7 50
vgroup_n6 group_n6_source 0 dc {vref/2} ac 0
rgroup_n6 group_n6_source bn6 50
vgroup_n5 group_n5_source 0 dc {vref/2} ac 0
rgroup_n5 group_n5_source bn5 50
vgroup_n4 group_n4_source 0 dc {vref/2} ac 0
rgroup_n4 group_n4_source bn4 50
vgroup_n3 group_n3_source 0 dc {vref/2} ac 0
rgroup_n3 group_n3_source bn3 50
vgroup_n2 group_n2_source 0 dc {vref/2} ac 0
rgroup_n2 group_n2_source bn2 50
vgroup_n1 group_n1_source 0 dc {vref/2} ac 0
rgroup_n1 group_n1_source bn1 50
vgroup_n0 group_n0_source 0 dc {vref/2} ac 0
rgroup_n0 group_n0_source bn0 50

xarray_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm 0 dac_array
xarray_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 dac_array

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* One group is driven at a time, and the current into its side's top-plate
* source gives the group's capacitance. Driving the top plate itself with
* every other net held gives its total, parasitics and the other side's
* coupling included. The current that the P plate drives into the N plate's
* source gives that coupling alone. A DAC step moves the two plates in
* opposite directions, so the coupling enters the differential step twice.
.control
set num_threads=1
let omega = 2*pi*1e6
foreach side p n
  foreach bit 8 7 6 5 4 3 2 1 0
    alter vgroup_$side$bit acmag = 1
    ac lin 1 1e6 1e6
    let cap = 1e15*imag(i(vtop_$side)/(v(b$side$bit) - v(top$side)))/omega
    echo "cap_{$side}_b$bit = $&cap"
    alter vgroup_$side$bit acmag = 0
  end
  alter vtop_$side acmag = 1
  ac lin 1 1e6 1e6
  let cap = -1e15*imag(i(vtop_$side)/v(top$side))/omega
  echo "cap_{$side}_top = $&cap"
  alter vtop_$side acmag = 0
end

* coupling between the top plates
alter vtop_p acmag = 1
ac lin 1 1e6 1e6
let cap = 1e15*imag(i(vtop_n)/v(topp))/omega
echo "cap_coupling = $&cap"
alter vtop_p acmag = 0
.endc

.end
