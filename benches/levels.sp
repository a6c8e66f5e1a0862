RFD2 levels testbench
* ----------------------------------------------------------------------------
* levels.sp  operating point of the core with the input off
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
rsrcp  0 inp 50
rsrcn  0 inn 50

* ----------------------------------------------------------------------------
* Divider and next stage
* ----------------------------------------------------------------------------
.include cells/rfd_div2.spice
xdut   vcc  0 inp inn outp outn iref pd          rfd_div2
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf
xnbias vccl 0 irefl 0 nvbnh                      rfd_bias

.control
op
let tail = v(xdut.xcore.xmix_tail)
let qbp  = v(xdut.qbp)
let qbn  = v(xdut.qbn)
let xp   = v(xdut.xp)
let xn   = v(xdut.xn)
let lbp  = v(xdut.lbp)
let lbn  = v(xdut.lbn)
let ep   = v(xdut.xcore.xmix_ep)
let en   = v(xdut.xcore.xmix_en)
set wr_singlescale
set wr_vecnames
wrdata levels.txt tail qbp qbn xp xn lbp lbn ep en
.endc
.end
