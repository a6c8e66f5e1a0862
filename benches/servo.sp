RFD2 offset servo loop testbench
* ----------------------------------------------------------------------------
* servo.sp  phase margin of the offset servo, Tian probes at its inputs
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
* Input buffer and servo, the loop broken at the servo's sense inputs
* ----------------------------------------------------------------------------
rsrcp  0 inp 50
rsrcn  0 inn 50
xin    vcc  0 inp inn qbp qbn bp bn vbnh         rfd_inbuf
xservo vcc  0 sqp sqn bp bn vbnh                 rfd_servo

vtp    sqp qbp dc 0 ac 0
itp    0   sqp dc 0 ac 0
vtn    sqn qbn dc 0 ac 0
itn    0   sqn dc 0 ac 0

* follower offset
* 3 uA out of one base and into the other stands for 9 mV of follower
* offset, two sigma, which the servo must take back
ioffp  bp  0 dc 0
ioffn  bn  0 dc 0

* ----------------------------------------------------------------------------
* Real loads on qb
* ----------------------------------------------------------------------------
xcore  vcc  0 qbp qbn lbp lbn xp xn xp xn ldp ldn vbnh  rfd_core
xshift vcc  0 ldp ldn lbp lbn vbnh               rfd_shift
xout   vcc  0 ldp ldn outp outn vbnh             rfd_outbuf
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf

.control
set wr_singlescale
set wr_vecnames

* balanced, then each sign of follower offset
set states  = ( bal pos neg )
set offp    = ( 0 3u -3u )
set offn    = ( 0 -3u 3u )
set modes   = ( dm cm )
set signs   = ( -1 1 )

* sense filter: the servo's input resistors into its input pair
op
alter vtp acmag=1
alter vtn acmag=-1
ac dec 20 1e4 1e10
let filter = (v(xservo.fp) - v(xservo.fn)) / (v(sqp) - v(sqn))
wrdata filter.txt filter
set store = $curplot

* each op makes a plot of its own, so the loop's counters live in store
let s = 1
repeat 3
  set state = $states[$&s]
  alter ioffp dc = $offp[$&s]
  alter ioffn dc = $offn[$&s]
  op
  setplot $store
  let m = 1
  repeat 2
    set case = {$modes[$&m]}_{$state}
    set sign = $signs[$&m]

    * voltage injection
    alter vtp acmag=1
    alter vtn acmag=$sign
    alter itp acmag=0
    alter itn acmag=0
    ac dec 20 1e4 1e10
    let probe_i = -(i(vtp) + $sign*i(vtn))/2
    let probe_v = (v(sqp) + $sign*v(sqn))/2
    set vrun = $curplot

    * current injection
    alter vtp acmag=0
    alter vtn acmag=0
    alter itp acmag=1
    alter itn acmag=$sign
    ac dec 20 1e4 1e10
    let probe_i = -(i(vtp) + $sign*i(vtn))/2
    let probe_v = (v(sqp) + $sign*v(sqn))/2
    set irun = $curplot

    setplot $store
    let {$case}_a = {$irun}.probe_i
    let {$case}_b = {$vrun}.probe_i
    let {$case}_c = {$irun}.probe_v
    let {$case}_d = {$vrun}.probe_v
    let m = m + 1
  end
  let s = s + 1
end

setplot $store
wrdata loop.txt
+ dm_bal_a dm_bal_b dm_bal_c dm_bal_d cm_bal_a cm_bal_b cm_bal_c cm_bal_d
+ dm_pos_a dm_pos_b dm_pos_c dm_pos_d cm_pos_a cm_pos_b cm_pos_c cm_pos_d
+ dm_neg_a dm_neg_b dm_neg_c dm_neg_d cm_neg_a cm_neg_b cm_neg_c cm_neg_d
.endc
.end
