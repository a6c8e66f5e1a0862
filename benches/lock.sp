RFD2 lock testbench
* ----------------------------------------------------------------------------
* lock.sp  divider lock at fin and pin, loaded by the next stage's buffer
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Source and supplies
* ----------------------------------------------------------------------------
.param pin_dbm = {pin}
.param vpk     = {sqrt(800 * 10**(pin_dbm/10) * 1e-3)}

vdut   vcc   0 {vdd}
vbench vccb  0 {vdd}
vnext  vccl  0 {vdd}
iref   vccb  iref  200u
irefl  vccl  irefl 200u
vpd    pd    0 0

* 100 ohm differential source as two 50 ohm halves
vsrcp  srcp  0 sin(0 {vpk/2}  {fin})
vsrcn  srcn  0 sin(0 {-vpk/2} {fin})
rsrcp  srcp  inp 50
rsrcn  srcn  inn 50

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

* start-up imbalance
* 20 uA into ld holds ldp-ldn about 2 mV apart in the operating point and
* is gone 1 ps later
iimb   xdut.ldn xdut.ldp pwl(0 20u 1p 0)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* 5 ns holds 3 ns of settling and the 40 output periods of the lock window
* from 40 GHz up. Lower inputs get 3 ns plus 44 output periods, because the
* fin/2 mode grows slowly near the sensitivity limit.
.csparam tstop = {fin >= 40e9 ? 5e-9 : 3e-9 + 88/fin}

.control
option method=gear reltol=1e-4
save v(outp) v(outn) i(vdut) v(inp) v(inn)
save v(xdut.qbp) v(xdut.qbn) v(xdut.xp) v(xdut.xn)
save v(xdut.lbp) v(xdut.lbn) v(xdut.xcore.xmix_ep) v(xdut.xcore.xmix_en)
set wr_singlescale
set wr_vecnames
tran 0.5p $&tstop 0 0.5p

* pins, outputs and supply
let inp     = v(inp)
let inn     = v(inn)
let outp    = v(outp)
let outn    = v(outn)
let isupply = -i(vdut)

* quad and lower-pair junctions
let qbp = v(xdut.qbp)
let qbn = v(xdut.qbn)
let xp  = v(xdut.xp)
let xn  = v(xdut.xn)
let lbp = v(xdut.lbp)
let lbn = v(xdut.lbn)
let ep  = v(xdut.xcore.xmix_ep)
let en  = v(xdut.xcore.xmix_en)

wrdata lock.txt inp inn outp outn isupply qbp qbn xp xn lbp lbn ep en
.endc
.end
