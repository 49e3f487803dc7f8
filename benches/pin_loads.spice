* ----------------------------------------------------------------------------
* pin_loads.spice  one gate input on every digital output pin
* ----------------------------------------------------------------------------

.subckt pin_loads d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vss
xld9 d9 ld9 vdd vss digital_buffer
xld8 d8 ld8 vdd vss digital_buffer
xld7 d7 ld7 vdd vss digital_buffer
xld6 d6 ld6 vdd vss digital_buffer
xld5 d5 ld5 vdd vss digital_buffer
xld4 d4 ld4 vdd vss digital_buffer
xld3 d3 ld3 vdd vss digital_buffer
xld2 d2 ld2 vdd vss digital_buffer
xld1 d1 ld1 vdd vss digital_buffer
xld0 d0 ld0 vdd vss digital_buffer
xldr ready ldr vdd vss digital_buffer
.ends pin_loads
