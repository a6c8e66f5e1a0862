Return loss sample
* ----------------------------------------------------------------------------
* return_loss_rc.sp  writes return_loss_rc.txt, 100 ohm with shunt capacitance
* ----------------------------------------------------------------------------
vsrcp  srcp  0 dc 0 ac 0.5
vsrcn  srcn  0 dc 0 ac 0.5 180
rsrcp  srcp  senp  50
rsrcn  srcn  senn  50
vsenp  senp  inp   0
vsenn  senn  inn   0

* load: 100 ohm across the pins, 79.58 fF from each pin to ground
rload  inp   inn   100
cloadp inp   0     79.577f
cloadn inn   0     79.577f

.control
ac lin 161 20e9 60e9
let vport = v(inp) - v(inn)
let iport = (i(vsenp) - i(vsenn)) / 2
set wr_singlescale
set wr_vecnames
wrdata return_loss_rc.txt vport iport
.endc
.end
