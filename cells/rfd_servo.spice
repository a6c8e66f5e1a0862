* ----------------------------------------------------------------------------
* rfd_servo.spice  offset servo on the quad bases
* ----------------------------------------------------------------------------

* The servo holds the DC difference of qbp and qbn near zero by pulling a
* differential current out of the input followers' bases. Its bandwidth ends
* far below fin/2, so it stays outside the regenerative loop.

.subckt rfd_servo vcc gnd qbp qbn bp bn vbnh

* sense resistors
* rhigh at 0.90 kohm (27 C) with the input pair's gate capacitance is the
* low-pass filter, near 50 MHz. Its thermal noise is the servo's largest
* input noise, 65 to 77% of it: 6.0 kohm gave 18.1 nV/rtHz at the slow, hot
* corner against 8. A smaller resistor loads qb with its real part at fin:
* 0.76 kohm took the swing at 40.5 GHz and -14.5 dBm, slow and hot, below
* 300 mVpp, 0.90 kohm leaves 316 mVpp. The resistor head sits on qb.
xrfp  qbp  fp   gnd  rhigh         w=1u l=0.5u
xrfn  qbn  fn   gnd  rhigh         w=1u l=0.5u

* input pair
* 960 um2 a device for 0.32 mV of threshold offset (7 mV um in the kit's
* mismatch model). W/L of 427 at 225 uA a side keeps it in moderate
* inversion for gm, the pair's noise being a quarter of the total at the
* slow, hot corner; L of 1 um lost loop gain to the pair's own output
* conductance, 2 um would double the area.
xm1a  op   fp   s1   gnd  sg13_hv_nmos  w=640u l=1.5u ng=64 as=129.6p ad=121.6p ps=719.2u pd=664.3u
xm1b  on   fn   s1   gnd  sg13_hv_nmos  w=640u l=1.5u ng=64 as=129.6p ad=121.6p ps=719.2u pd=664.3u

* input pair sink
* 4.5 units, 450 uA: three times the first servo's tail for gm and noise
xm0   s1   vbnh gnd  gnd  sg13_hv_nmos  w=22.5u l=0.5u ng=3 as=5.1p ad=5.1p ps=30u pd=30u

* loads
* A diode and a cross-coupled device a side, 0.98 of the diode's width. The
* common mode sees both as diodes and settles fast, and the two drains are
* alike. With a mirror load the input on the high-impedance side carried the
* drain's Miller capacitance, and the 0.4 V common-mode step on qb after
* power-down reached the pair as a 57 mV difference that held the steering
* at one end for 30 ns. The cross devices are 2% narrower than the diodes
* so that the mismatch of four devices leaves each side's load positive and
* no side latches; 1% narrower gave a tenth more loop gain. L of 4 um
* lowers their gm at 225 uA and so their noise; 6 um left too little drain
* headroom for the pair at 3.0 V and 125 C, and the loop gain fell to 6.6.
xp2a  op   op   vcc  vcc  sg13_hv_pmos  w=100u l=4u ng=10 as=22p ad=22p ps=124.4u pd=124.4u
xp2b  on   on   vcc  vcc  sg13_hv_pmos  w=100u l=4u ng=10 as=22p ad=22p ps=124.4u pd=124.4u
xp3a  op   on   vcc  vcc  sg13_hv_pmos  w=98u l=4u ng=10 as=21.6p ad=21.6p ps=122.0u pd=122.0u
xp3b  on   op   vcc  vcc  sg13_hv_pmos  w=98u l=4u ng=10 as=21.6p ad=21.6p ps=122.0u pd=122.0u

* steering pair
* on above op pulls bp down. The pair steers 12 uA, which drops 9 mV of
* common mode on the followers' bases and gives a range of +-18 mV, 4 sigma
* of the followers' own offset. More current buys loop gain but lowers qb,
* which raises the lower pair's forward bias at the fast, cold corner.
xmcp  cp   on   s2   gnd  sg13_hv_nmos  w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcn  cn   op   s2   gnd  sg13_hv_nmos  w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmct  s2   vbnh gnd  gnd  sg13_hv_nmos  w=0.6u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* base isolation
* 23 kohm of rhigh (27 C) hides the steering drains from the followers'
* bases; the base sees only the 0.4 fF resistor head
xrip  cp   bp   gnd  rhigh         w=0.5u l=7u
xrin  cn   bn   gnd  rhigh         w=0.5u l=7u

* wire loads
* the runs behind the resistors, from the buffer to the servo
xwfp  fp   gnd       cparasitic  c=5f
xwfn  fn   gnd       cparasitic  c=5f
xwcp  cp   gnd       cparasitic  c=5f
xwcn  cn   gnd       cparasitic  c=5f
xwop  op   gnd       cparasitic  c=2f
xwon  on   gnd       cparasitic  c=2f

.ends rfd_servo
