RFD2 power-down testbench
* ----------------------------------------------------------------------------
* pd.sp  power-down at 3.6 V, then division after release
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

* pd held high for 2 ns, released with a 50 ps edge
.param release = 2.05n
vpd    pd    0 pwl(0 {vdd} {release - 50p} {vdd} {release} 0)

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

* start-up imbalance after release
* The power-down state is symmetric, so a 2 mV kick on ld stands in for the
* noise that starts a real divider. The control section sets its delay.
ikick  xdut.ldn xdut.ldp pulse(0 40u 0 5p 5p 10p 100n)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* A coarse run with the input and the kick off finds when the bias line vbnh
* settles after release. The kick follows 1 ns later, and the fine run holds
* 3 ns of settling and the 40 output periods of the lock window after it.
.csparam trelease = {release}
.csparam tbias    = 60n
.csparam fin_hz   = {fin}
.csparam vsrc     = {vpk/2}

.control
save v(outp) v(outn) i(vdut) v(xdut.vbnh)
set wr_singlescale
set wr_vecnames

* bias settling
* The input is off because its ripple would hold the time step near 1 ps.
* No meas is used, so a stale value cannot reach the kick.
alter @vsrcp[sin]   = [ 0 0 $&fin_hz ]
alter @vsrcn[sin]   = [ 0 0 $&fin_hz ]
alter @ikick[pulse] = [ 0 0 0 5p 5p 10p 100n ]
tran 10p $&tbias 0 10p

let vbnh    = v(xdut.vbnh)
let final   = vbnh[length(vbnh) - 1]
let outside = abs(vbnh - final) gt 0.01 * abs(final)
let settle  = vecmax(outside * time) - trelease
let settle  = settle * (settle gt 0)
let drift   = vecmax(abs(vbnh - final) * (time ge tbias - 10n))

if drift gt 0.001 * abs(final)
  echo Error: bias line vbnh still moves $&drift V in the last 10 ns of the settling run
  quit 1
end

let bias_settle_ns = 1e9 * settle
print bias_settle_ns

* division after the kick
let kick  = trelease + settle + 1n
let tstop = kick + 3n + 80 / fin_hz
alter @vsrcp[sin]   = [ 0 $&vsrc $&fin_hz ]
alter @vsrcn[sin]   = [ 0 -$&vsrc $&fin_hz ]
alter @ikick[pulse] = [ 0 40u $&kick 5p 5p 10p 100n ]
tran 0.5p $&tstop 0 0.5p

let outp    = v(outp)
let outn    = v(outn)
let isupply = -i(vdut)
wrdata pd.txt outp outn isupply
.endc
.end
