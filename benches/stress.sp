RFD2 stress testbench
* ----------------------------------------------------------------------------
* stress.sp  largest npn13G2 Vce while dividing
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
xdut   vcc  0 inp inn outp outn iref pd          rfd_div2
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf
xnbias vccl 0 irefl 0 nvbnh                      rfd_bias

* start-up imbalance
* 20 uA into ld holds ldp-ldn about 2 mV apart in the operating point and
* is gone 1 ps later
iimb   xdut.ldn xdut.ldp pwl(0 20u 1p 0)

.control
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
save allv
listing e

* only the last 2.5 ns are kept, which holds the lock window
tran 0.5p 6n 3.5n 0.5p
let outp = v(outp)
let outn = v(outn)
wrdata stress.txt all
.endc
.end
