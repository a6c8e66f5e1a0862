RFD2 input return loss testbench
* ----------------------------------------------------------------------------
* return_loss.sp  differential input match against 100 ohm
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Source and supplies
* ----------------------------------------------------------------------------
vdut   vcc   0 {vdd}
vbench vccb  0 {vdd}
vnext  vccl  0 {vdd}
iref   vccb  iref  200u
irefl  vccl  irefl 200u
vpd    pd    0 0

* 100 ohm differential port as two 50 ohm halves, off for the operating point
* S11 is computed from Zin, the port voltage over the port current, against
* 100 ohm. The source amplitude then drops out of the figure.
vsrcp  srcp  0 dc 0 ac 0.5
vsrcn  srcn  0 dc 0 ac 0.5 180
rsrcp  srcp  senp  50
rsrcn  srcn  senn  50
vsenp  senp  inp   0
vsenn  senn  inn   0

* ----------------------------------------------------------------------------
* Divider and next stage
* ----------------------------------------------------------------------------
.include cells/rfd_div2.spice
* the leaf cells, for configurations that do not list them all; signoff
* drops the copies of the cells that a configuration lists
.include cells/rfd_bias.spice
.include cells/rfd_inbuf.spice
.include cells/rfd_servo.spice
.include cells/rfd_shift.spice
.include cells/rfd_outbuf.spice
xdut   vcc  0 inp inn outp outn iref pd          rfd_div2
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf
xnbias vccl 0 irefl 0 nvbnh                      rfd_bias

* ----------------------------------------------------------------------------
* AC sweep
* ----------------------------------------------------------------------------
* 0.25 GHz steps from 20 GHz put 38 and 40.5 GHz on sample points
.control
set num_threads=1
save v(inp) v(inn) i(vsenp) i(vsenn)
ac lin 161 20e9 60e9

* port voltage and current, differential
let vport = v(inp) - v(inn)
let iport = (i(vsenp) - i(vsenn)) / 2

set wr_singlescale
set wr_vecnames
wrdata return_loss.txt vport iport
.endc
.end
