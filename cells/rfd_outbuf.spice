* ----------------------------------------------------------------------------
* rfd_outbuf.spice  two-stage CML output buffer
* ----------------------------------------------------------------------------

.subckt rfd_outbuf vcc gnd ldp ldn outp outn vbnh

* common-mode drop
* 2.1 mA through 200 ohm lowers the pre-amplifier collectors by 0.42 V, which
* keeps the output pair out of saturation and below 1.5 V Vce when hot
xrcm    vcc  cm   gnd  rppd        w=4u   l=2.81u

* pre-amplifier loads
* 200 ohm gives a gain of 3 with its pole near 16 GHz
xrpp    cm   pcn  gnd  rppd        w=2u   l=1.27u
xrpn    cm   pcp  gnd  rppd        w=2u   l=1.27u

* pre-amplifier pair
* one device per side keeps the load on ldp/ldn near 11 fF
xqpp    pcn  ldp  tp   gnd  npn13G2  Nx=1
xqpn    pcp  ldn  tp   gnd  npn13G2  Nx=1

* pre-amplifier sink
* 19 units give 2.1 mA at 1.6 V drain
xmpre   tp   vbnh gnd  gnd  sg13_hv_nmos  w=95u l=0.5u ng=19 as=18.8p ad=18.8p ps=107.52u pd=107.52u

* output pair
* 3 devices per side carry 2 mA each when fully switched, within 10% of peak fT
xqop1   outn pcp  to   gnd  npn13G2  Nx=1
xqop2   outn pcp  to   gnd  npn13G2  Nx=1
xqop3   outn pcp  to   gnd  npn13G2  Nx=1
xqon1   outp pcn  to   gnd  npn13G2  Nx=1
xqon2   outp pcn  to   gnd  npn13G2  Nx=1
xqon3   outp pcn  to   gnd  npn13G2  Nx=1

* output loads
* 125 ohm drops 0.35 V at balance even at the fast corner, and gives 36 ohm
* per side with the next stage's termination
xrlp    vcc  outp gnd  rppd        w=4u   l=1.66u
xrln    vcc  outn gnd  rppd        w=4u   l=1.66u

* output sink
* 52 units give 6.0 mA at 1.8 V drain
xmout   to   vbnh gnd  gnd  sg13_hv_nmos  w=260u l=0.5u ng=52 as=50.9p ad=49.4p ps=290.36u pd=279.76u

* wire loads
xwcm    cm   gnd       cparasitic  c=3f
xwpcp   pcp  gnd       cparasitic  c=5f
xwpcn   pcn  gnd       cparasitic  c=5f
xwtp    tp   gnd       cparasitic  c=3f
xwto    to   gnd       cparasitic  c=5f

.ends rfd_outbuf
