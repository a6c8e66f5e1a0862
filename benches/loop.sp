RFD2 active-load loop testbench
* ----------------------------------------------------------------------------
* loop.sp  phase margin of the active-load loop, Tian probes at the core pins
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
* Core with the inner loop broken at fbp/fbn
* ----------------------------------------------------------------------------
xcore  vcc 0 qbp qbn lbp lbn xp xn fbp fbn ldp ldn vbnh  rfd_core

vtp    xp  fbp dc 0 ac 0
itp    0   xp  dc 0 ac 0
vtn    xn  fbn dc 0 ac 0
itn    0   xn  dc 0 ac 0

* real loads on ld
xshift vcc  0 ldp ldn lbxp lbxn vbnh             rfd_shift
xout   vcc  0 ldp ldn outp outn vbnh             rfd_outbuf
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf

* ----------------------------------------------------------------------------
* Outer loop opened
* ----------------------------------------------------------------------------
* The lower pair is driven by a second level shift from fixed levels, set to
* the rest level of ld once the operating point is known.
vlevp  levp 0 dc 2.5
vlevn  levn 0 dc 2.5
xlev   vcc  0 levp levn lbp lbn vbnh             rfd_shift

* quad bases from the input buffer and its servo, input terminated, with a
* static offset
rsrcp  0 inp 50
rsrcn  0 inn 50
xin    vcc  0 inp inn qbop qbon ibp ibn vbnh     rfd_inbuf
xservo vcc  0 qbop qbon ibp ibn vbnh             rfd_servo
voffp  qbp  qbop dc 0
voffn  qbn  qbon dc 0

.control
set wr_singlescale
set wr_vecnames

* levels for the second shift
* With ff devices, wcs passives, 125 C and 3.0 V every operating-point method
* fails. A 1 Tohm shunt on every node lets it converge and moves no figure.
option rshunt=1e12
op
let rest = (v(ldp) + v(ldn)) / 2
alter vlevp dc = $&rest
alter vlevn dc = $&rest

ac dec 20 1e8 2e12
set store = $curplot

* quad balanced, then qbp - qbn at +0.3 V and -0.3 V
set states  = ( bal pos neg )
set offp    = ( 0 0.15 -0.15 )
set offn    = ( 0 -0.15 0.15 )
set modes   = ( dm cm )
set signs   = ( -1 1 )

let s = 1
repeat 3
  set state = $states[$&s]
  alter voffp dc = $offp[$&s]
  alter voffn dc = $offn[$&s]
  let m = 1
  repeat 2
    set case = {$modes[$&m]}_{$state}
    set sign = $signs[$&m]

    * voltage injection
    alter vtp acmag=1
    alter vtn acmag=$sign
    alter itp acmag=0
    alter itn acmag=0
    ac dec 20 1e8 2e12
    let probe_i = -(i(vtp) + $sign*i(vtn))/2
    let probe_v = (v(xp) + $sign*v(xn))/2
    set vrun = $curplot

    * current injection
    alter vtp acmag=0
    alter vtn acmag=0
    alter itp acmag=1
    alter itn acmag=$sign
    ac dec 20 1e8 2e12
    let probe_i = -(i(vtp) + $sign*i(vtn))/2
    let probe_v = (v(xp) + $sign*v(xn))/2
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
