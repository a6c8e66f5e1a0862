* ----------------------------------------------------------------------------
* rfd_servo.spice  offset servo on the quad bases
* ----------------------------------------------------------------------------

* The servo holds the DC difference of qbp and qbn near zero by pulling a
* differential current out of the input followers' bases. Its bandwidth ends
* far below fin/2, so it stays outside the regenerative loop.

.subckt rfd_servo vcc gnd qbp qbn bp bn vbnh

* sense resistors
* rhigh at 4.8 kohm with the input pair's gate capacitance is the low-pass
* filter. A smaller resistor loads qb with its real part at fin: 1 kohm cost
* 0.3 dB of sensitivity at the slow, hot corner, 5 kohm about 0.05 dB. The
* resistor head sits on qb, so its 0.14 fF body is all that qb sees.
xrfp  qbp  fp   gnd  rhigh         w=0.5u l=1.75u
xrfn  qbn  fn   gnd  rhigh         w=0.5u l=1.75u

* input pair
* 480 um2 a device for 0.45 mV of threshold offset (7 mV um in the kit's
* mismatch model); 75 uA a side keeps it near weak inversion for gm
xm1a  op   fp   s1   gnd  sg13_hv_nmos  w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xm1b  on   fn   s1   gnd  sg13_hv_nmos  w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* input pair sink
* 1.5 units, 150 uA
xm0   s1   vbnh gnd  gnd  sg13_hv_nmos  w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* loads
* A diode and a cross-coupled device a side, 0.98 of the diode's width. The
* common mode sees both as diodes and settles fast, and the two drains are
* alike. With a mirror load the input on the high-impedance side carried the
* drain's Miller capacitance, and the 0.4 V common-mode step on qb after
* power-down reached the pair as a 57 mV difference that held the steering
* at one end for 30 ns. The cross devices are 2% narrower than the diodes
* so that their mismatch leaves each side's load positive and no side
* latches. 1% narrower gave a fifth more loop gain at the slow, hot corner.
xp2a  op   op   vcc  vcc  sg13_hv_pmos  w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xp2b  on   on   vcc  vcc  sg13_hv_pmos  w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xp3a  op   on   vcc  vcc  sg13_hv_pmos  w=49u l=2u ng=5 as=10.8p ad=10.8p ps=61.0u pd=61.0u
xp3b  on   op   vcc  vcc  sg13_hv_pmos  w=49u l=2u ng=5 as=10.8p ad=10.8p ps=61.0u pd=61.0u

* steering pair
* on above op pulls bp down. The pair steers 12 uA, which drops 9 mV of
* common mode on the followers' bases and gives a range of +-18 mV, 4 sigma
* of the followers' own offset. More current buys loop gain but lowers qb,
* which raises the lower pair's forward bias at the fast, cold corner.
xmcp  cp   on   s2   gnd  sg13_hv_nmos  w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcn  cn   op   s2   gnd  sg13_hv_nmos  w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmct  s2   vbnh gnd  gnd  sg13_hv_nmos  w=0.6u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* base isolation
* 19 kohm of rhigh hides the steering drains from the followers' bases; the
* base sees only the 0.4 fF resistor head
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
