* ----------------------------------------------------------------------------
* rfd_inbuf.spice  AC-coupled emitter-follower input buffer
* ----------------------------------------------------------------------------

.subckt rfd_inbuf vcc gnd inp inn qbp qbn bp bn vbnh

* termination
* 100 ohm differential, w=4u keeps the end resistance below 20% of the total
xrterm  inp  inn  gnd  rppd        w=4u   l=1.27u

* coupling
* 150 fF passes 92% of the pin voltage to the base at 46 GHz. The bottom
* plate faces the pin, where its 18 fF costs less gain than on the base.
xccp    inp  bp        cap_cmim    w=10u  l=10u
xccn    inn  bn        cap_cmim    w=10u  l=10u
xcbotp  inp  gnd       cparasitic  c=18f
xcbotn  inn  gnd       cparasitic  c=18f

* base bias
* 1.5 kohm carries the base current, at most 25 mV (slow, hot), and the
* offset servo's steering current, which bp and bn bring out
xrbp    vcc  bp   gnd  rppd        w=1u   l=5.53u
xrbn    vcc  bn   gnd  rppd        w=1u   l=5.53u

* followers
* 4 devices share 2.8 mA at 0.7 mA each. The fourth lowers Vbe by
* VT ln(4/3), which gives back the common mode that the servo pulls off the
* bases, and cuts the offset that the servo must span from 5.8 to 4.3 mV
* sigma with the input off at the slow, hot corner.
xqp1    vcc  bp   qbp  gnd  npn13G2  Nx=1
xqp2    vcc  bp   qbp  gnd  npn13G2  Nx=1
xqp3    vcc  bp   qbp  gnd  npn13G2  Nx=1
xqp4    vcc  bp   qbp  gnd  npn13G2  Nx=1
xqn1    vcc  bn   qbn  gnd  npn13G2  Nx=1
xqn2    vcc  bn   qbn  gnd  npn13G2  Nx=1
xqn3    vcc  bn   qbn  gnd  npn13G2  Nx=1
xqn4    vcc  bn   qbn  gnd  npn13G2  Nx=1

* sink isolation
* The sink drain adds 57 fF, as much as the quad bases. 277 ohm hides it from
* the follower, whose current then stays above 25% of bias at 0 dBm, 46 GHz.
xrisop  qbp  dp   gnd  rppd        w=4u   l=4u
xrison  qbn  dn   gnd  rppd        w=4u   l=4u

* sinks
* 25 units give 2.8 mA at 1.6 V drain, where a unit carries 112 uA
xmp     dp   vbnh gnd  gnd  sg13_hv_nmos  w=125u l=0.5u ng=25 as=24.5p ad=24.5p ps=139.80u pd=139.80u
xmn     dn   vbnh gnd  gnd  sg13_hv_nmos  w=125u l=0.5u ng=25 as=24.5p ad=24.5p ps=139.80u pd=139.80u

* wire loads
xwbp    bp   gnd       cparasitic  c=4f
xwbn    bn   gnd       cparasitic  c=4f
xwqp    qbp  gnd       cparasitic  c=4f
xwqn    qbn  gnd       cparasitic  c=4f
xwdp    dp   gnd       cparasitic  c=3f
xwdn    dn   gnd       cparasitic  c=3f

.ends rfd_inbuf
