dac_array group capacitances
* ----------------------------------------------------------------------------
* dac_array.sp  group capacitances of one DAC side at 1 MHz
* ----------------------------------------------------------------------------

.include ../netlist/dac_array.spice

* plate drives
* Every plate is driven through 50 Ohm from its rest level, bottom plates
* at half the reference and the top plate at the input common mode. At
* 1 MHz the source resistance shifts a group's reading by under 1e-6.
vtop   top_source 0 dc {vicm} ac 0
rtop   top_source top 50
vb8    b8_source  0 dc {vref/2} ac 0
rb8    b8_source  b8 50
vb7    b7_source  0 dc {vref/2} ac 0
rb7    b7_source  b7 50
vb6    b6_source  0 dc {vref/2} ac 0
rb6    b6_source  b6 50
vb5    b5_source  0 dc {vref/2} ac 0
rb5    b5_source  b5 50
vb4    b4_source  0 dc {vref/2} ac 0
rb4    b4_source  b4 50
vb3    b3_source  0 dc {vref/2} ac 0
rb3    b3_source  b3 50
vb2    b2_source  0 dc {vref/2} ac 0
rb2    b2_source  b2 50
vb1    b1_source  0 dc {vref/2} ac 0
rb1    b1_source  b1 50
vb0    b0_source  0 dc {vref/2} ac 0
rb0    b0_source  b0 50
vbu    bu_source  0 dc {vref/2} ac 0
rbu    bu_source  bu 50
vvss   vss_source 0 dc 0 ac 0
rvss   vss_source vss 50

xdut top b8 b7 b6 b5 b4 b3 b2 b1 b0 bu vss dac_array

.control
set num_threads=1
save top b8 b7 b6 b5 b4 b3 b2 b1 b0 bu vss i(vtop)

* One group is driven at a time, and the current into the top plate's
* source gives that group's capacitance. The last run drives the top plate
* itself with every other net held, which gives its total.
let omega = 2*pi*1e6
foreach group b8 b7 b6 b5 b4 b3 b2 b1 b0 bu
  alter v$group acmag = 1
  ac lin 1 1e6 1e6
  let cap = 1e15*imag(i(vtop)/(v($group) - v(top)))/omega
  echo "cap_$group = $&cap"
  alter v$group acmag = 0
end
alter vtop acmag = 1
ac lin 1 1e6 1e6
let cap = -1e15*imag(i(vtop)/v(top))/omega
echo "cap_top = $&cap"
.endc

.end
