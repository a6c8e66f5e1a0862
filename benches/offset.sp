RFD2 offset testbench
* ----------------------------------------------------------------------------
* offset.sp  static loop offsets with the input off
* ----------------------------------------------------------------------------

* benches/offset_bench.py adds the control block: one operating point with
* the whole mismatch draw, then one a device group with that group's HBT
* areas put back to nominal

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
xdut   vcc  0 inp inn outp outn iref pd          rfd_div2
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf
xnbias vccl 0 irefl 0 nvbnh                      rfd_bias
.end
