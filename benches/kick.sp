RFD2 kick testbench
* ----------------------------------------------------------------------------
* kick.sp  decay of a 200 mV kick on ld with the input off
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

* input off, still 100 ohm differential
rsrcp  0 inp 50
rsrcn  0 inn 50

* ----------------------------------------------------------------------------
* Divider and next stage
* ----------------------------------------------------------------------------
.include cells/rfd_div2.spice
xdut   vcc  0 inp inn outp outn iref pd          rfd_div2
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf
xnbias vccl 0 irefl 0 nvbnh                      rfd_bias

* kick
* 1.2 mA for 40 ps into ld drives ldp-ldn 200 to 290 mV apart over the
* corners; the kick ends at 0.25 ns
ikick  xdut.ldn xdut.ldp pulse(0 1.2m 0.2n 5p 5p 40p 10n)

.control
save v(outp) v(outn) v(xdut.ldp) v(xdut.ldn)
set wr_singlescale
set wr_vecnames
tran 0.5p 2.5n 0 0.5p
let lddiff = v(xdut.ldp) - v(xdut.ldn)
meas tran kickpeak max lddiff from=0.2n to=0.3n
let kick_peak_mv = kickpeak * 1000
print kick_peak_mv
let outp = v(outp)
let outn = v(outn)
wrdata kick.txt outp outn
.endc
.end
