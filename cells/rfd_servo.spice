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
xm1a  vm   fp   s1   gnd  sg13_hv_nmos  w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xm1b  o    fn   s1   gnd  sg13_hv_nmos  w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* input pair sink
* 1.5 units, 150 uA
xm0   s1   vbnh gnd  gnd  sg13_hv_nmos  w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* mirror load
* W/L of 25 puts the mirror in strong inversion, so its threshold offset
* reaches the input at a third of its size. Vsg near 1.1 V leaves the input
* pair 0.4 V of drain headroom at 3.0 V.
xp2a  vm   vm   vcc  vcc  sg13_hv_pmos  w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xp2b  o    vm   vcc  vcc  sg13_hv_pmos  w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* steering pair
* o above vm pulls bp down. The pair steers 10 uA, which drops 7.5 mV of
* common mode on the followers' bases and gives a range of +-15 mV, 3.5
* sigma of the followers' own offset.
xmcp  cp   o    s2   gnd  sg13_hv_nmos  w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcn  cn   vm   s2   gnd  sg13_hv_nmos  w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmct  s2   vbnh gnd  gnd  sg13_hv_nmos  w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
xwo   o    gnd       cparasitic  c=2f
xwvm  vm   gnd       cparasitic  c=2f

.ends rfd_servo
