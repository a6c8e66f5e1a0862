RFD2 offset servo noise testbench
* ----------------------------------------------------------------------------
* servo_noise.sp  input-referred noise of the offset servo
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdut   vcc   0 {vdd}
vbench vccb  0 {vdd}
iref   vccb  iref  200u
irefr  vccb  irefr 200u
xbias  vcc  0 iref  0 vbnh                       rfd_bias
xrbias vcc  0 irefr 0 rvbnh                      rfd_bias

* ----------------------------------------------------------------------------
* Quad-base level
* ----------------------------------------------------------------------------
* A replica of the input buffer with its own servo, input off, sets the
* sense level at the corner. It shares no node with the servo under test
* but the ideal supply, so none of its noise reaches the output.
rrp    0 rinp 50
rrn    0 rinn 50
xrin   vcc  0 rinp rinn rqbp rqbn rbp rbn rvbnh  rfd_inbuf
xrserv vcc  0 rqbp rqbn rbp rbn rvbnh            rfd_servo

* ----------------------------------------------------------------------------
* Servo under test
* ----------------------------------------------------------------------------
* vsp and vsn stand in for the followers' emitters and are moved to the
* replica's quad-base level before the noise runs. The input is vsp alone,
* so inoise is the servo's differential input-referred density.
vsp    sqp  0 dc 0 ac 1
vsn    sqn  0 dc 0
xservo vcc  0 sqp sqn bp bn vbnh                 rfd_servo

* the followers' base bias, as in rfd_inbuf
xrbp   vcc  bp   0 rppd  w=1u l=5.53u
xrbn   vcc  bn   0 rppd  w=1u l=5.53u

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
* Sparse, because KLU breaks .noise
option sparse

* sense level from the replica
op
let level = (v(rqbp) + v(rqbn)) / 2
echo "qb_level_v = $&level"
alter vsp dc = $&level
alter vsn dc = $&level

* spectrum
noise v(xservo.on, xservo.op) vsp dec 20 1e4 1e9
setplot noise1
wrdata servo_noise.txt inoise_spectrum onoise_spectrum

* contributions at 1 MHz
* a one-point sweep makes one plot, the current one
noise v(xservo.on, xservo.op) vsp lin 1 1e6 1e6 1
write servo_contrib.raw
.endc
.end
