RFD2 open outer loop testbench
* ----------------------------------------------------------------------------
* open.sp  outer loop gain through the switched quad
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdut   vcc   0 {vdd}
vbench vccb  0 {vdd}
vnext  vccl  0 {vdd}
iref   vccb  iref  200u
irefl  vccl  irefl 200u
xbias  vcc  0 iref 0 vbnh                        rfd_bias
xnbias vccl 0 irefl 0 nvbnh                      rfd_bias

* ----------------------------------------------------------------------------
* Core with its real loads on ld
* ----------------------------------------------------------------------------
xcore  vcc 0 qbp qbn lbp lbn xp xn xp xn ldp ldn vbnh  rfd_core
xshift vcc  0 ldp ldn lbxp lbxn vbnh             rfd_shift
xout   vcc  0 ldp ldn outp outn vbnh             rfd_outbuf
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf

* ----------------------------------------------------------------------------
* Outer loop opened at the level shift
* ----------------------------------------------------------------------------
* A second level shift drives the lower pair from fixed levels, set to the
* rest level of ld once the operating point is known. 1 V differential AC.
vlevp  levp 0 dc 2.5 ac 0.5
vlevn  levn 0 dc 2.5 ac -0.5
xlev   vcc  0 levp levn lbp lbn vbnh             rfd_shift

* quad switched
* 0.4 V of static offset on the quad bases steers each lower-pair side to
* one collector, as the input does at the top of its swing
rsrcp  0 inp 50
rsrcn  0 inn 50
xin    vcc  0 inp inn qbop qbon ibp ibn vbnh     rfd_inbuf
xservo vcc  0 qbop qbon ibp ibn vbnh             rfd_servo
voffp  qbp  qbop dc 0.2
voffn  qbn  qbon dc -0.2

.control
op
let rest = (v(ldp) + v(ldn)) / 2
alter vlevp dc = $&rest
alter vlevn dc = $&rest

ac lin 401 0.25e9 100.25e9
let gain_db = db(v(ldp) - v(ldn))
meas ac gain_1g_db    find gain_db at=1e9
meas ac gain_13g5_db  find gain_db at=13.5e9
meas ac gain_20g25_db find gain_db at=20.25e9
meas ac gain_25g3_db  find gain_db at=25.3e9
meas ac gain_40g5_db  find gain_db at=40.5e9
meas ac gain_54g_db   find gain_db at=54e9
.endc
.end
