RFD2 block AC runs for the divider model
* ----------------------------------------------------------------------------
* model_ac.sp  input gain, switched-quad gain and loop response
* ----------------------------------------------------------------------------
* The model testbench puts the corner's header and the listed cells in front
* of this deck and runs it once per corner.

* ----------------------------------------------------------------------------
* Input: the whole divider at rest, driven by the 100 ohm source
* ----------------------------------------------------------------------------
vdut   vcc   0 {vdd}
vbench vccb  0 {vdd}
vnext  vccl  0 {vdd}
iref   vccb  iref  200u
irefl  vccl  irefl 200u
vpd    pd    0 0

* 1 V open-circuit differential
vsrcp  srcp  0 dc 0 ac 0.5
vsrcn  srcn  0 dc 0 ac -0.5
rsrcp  srcp  inp 50
rsrcn  srcn  inn 50
xdut   vcc  0 inp inn outp outn iref pd          rfd_div2
xnext  vccl 0 outp outn nqbp nqbn nbp nbn nvbnh  rfd_inbuf
xnbias vccl 0 irefl 0 nvbnh                      rfd_bias

* ----------------------------------------------------------------------------
* Loop: the outer loop opened at the level shift
* ----------------------------------------------------------------------------
* A second level shift drives the lower pair from fixed levels, set to the
* rest level of ld, while ld keeps its real loads. 1 V differential AC.
vlcc   lvcc  0 {vdd}
vlbias lvccb 0 {vdd}
vlnext lvccl 0 {vdd}
ilref  lvccb liref  200u
ilrefl lvccl lirefl 200u
xlbias  lvcc  0 liref 0 lvbnh                     rfd_bias
xlnbias lvccl 0 lirefl 0 lnvbnh                   rfd_bias

xcore  lvcc 0 qbp qbn lbp lbn xp xn xp xn ldp ldn lvbnh  rfd_core
xshift lvcc  0 ldp ldn lbxp lbxn lvbnh           rfd_shift
xout   lvcc  0 ldp ldn loutp loutn lvbnh         rfd_outbuf
xlnext lvccl 0 loutp loutn lnqbp lnqbn lnbp lnbn lnvbnh  rfd_inbuf

vlevp  levp 0 dc 2.5 ac 0.5
vlevn  levn 0 dc 2.5 ac -0.5
xlev   lvcc  0 levp levn lbp lbn lvbnh           rfd_shift

* quad bases from a terminated input buffer, with a static offset
rlinp  0 linp 50
rlinn  0 linn 50
xlin   lvcc  0 linp linn qbop qbon libp libn lvbnh  rfd_inbuf
xlsvo  lvcc  0 qbop qbon libp libn lvbnh         rfd_servo
voffp  qbp  qbop dc 0
voffn  qbn  qbon dc 0

.control
set num_threads=1
set wr_singlescale
* A 100 Gohm shunt on every node lets the operating point converge at every
* corner and moves no figure by more than 1.3e-3 of itself against 1 Tohm.
* With 1 Tohm the first operating point failed at slow_hot and fast_cold
* once the servo's pair ran at 450 uA. gmin 1e-14 moves no figure by more
* than 1e-4 of itself at any corner; a point whose operating point fails at
* it is run again at the gmins of the retry list below, each such run is
* echoed as a retry line, and the bench accepts one failed operating point
* per retry line and nothing else.
option rshunt=1e11 gmin=1e-14

* levels for the second shift
op
let rest = (v(ldp) + v(ldn)) / 2
alter vlevp dc = $&rest
alter vlevn dc = $&rest

* gain at 1 GHz against the quad's static offset
* 1 GHz sits above the npn13G2 thermal time constants and far below the
* loop poles; the true DC gain carries the self-heating and is not wanted.
* Each AC point solves its operating point from scratch. The divider under
* test is a separate circuit that the sweep does not read, and a latch at DC
* with more than one solution; powered down for the sweep, it no longer joins
* each point's operating point, where it made single points fail to converge.
let supply = v(vcc)
alter vpd dc = $&supply
set appendwrite
foreach offset 0 0.005 0.01 0.015 0.02 0.025 0.03 0.035 0.04 0.05 0.06 0.07 0.08 0.09 0.1 0.12 0.14 0.16 0.18 0.2 0.25 0.3 0.35 0.4 0.5 0.6
  let half = $offset / 2
  let minus = -half
  alter voffp dc = $&half
  alter voffn dc = $&minus
  set before = $curplot
  ac lin 1 1e9 1e9
  strcmp same $curplot $before
  foreach retry 1e-13 1e-15 1e-12
    if $same = 0
      echo model_ac: retry: offset $offset at gmin $retry
      option gmin=$retry
      ac lin 1 1e9 1e9
      strcmp same $curplot $before
    end
  end
  option gmin=1e-14
  if $same = 0
    echo Error: model_ac: no operating point at offset $offset
    quit 1
  end
  let offset = $offset * unitvec(1)
  let gain = (v(ldp) - v(ldn)) / (v(levp) - v(levn))
  wrdata model_gain.txt offset gain
end
unset appendwrite
alter vpd dc = 0

* quad switched
* 0.4 V of static offset steers each lower-pair side to one collector
alter voffp dc = 0.2
alter voffn dc = -0.2
set before = $curplot
ac dec 50 1e8 2e11
strcmp same $curplot $before
foreach retry 1e-13 1e-15 1e-12
  if $same = 0
    echo model_ac: retry: switched quad at gmin $retry
    option gmin=$retry
    ac dec 50 1e8 2e11
    strcmp same $curplot $before
  end
end
option gmin=1e-14
if $same = 0
  echo Error: model_ac: no operating point for the switched-quad run
  quit 1
end
let loop   = (v(ldp) - v(ldn)) / (v(levp) - v(levn))
let output = (v(loutp) - v(loutn)) / (v(levp) - v(levn))
let pins   = v(inp) - v(inn)
let quad   = (v(xdut.qbp) - v(xdut.qbn)) / pins
wrdata model_loop.txt loop output pins quad
.endc
.end
