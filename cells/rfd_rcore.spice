* ----------------------------------------------------------------------------
* rfd_rcore.spice  Gilbert core with collector resistors, the peer
* ----------------------------------------------------------------------------

* The ports are those of rfd_core, so rfd_shift and rfd_outbuf run unchanged
* on ld. The inner nets carry the extracted core's names (xmix_ep, xmix_en,
* xmix_tail), so the lock and levels testbenches probe either core.

.subckt rfd_rcore vcc gnd qbp qbn lbp lbn xp xn fbp fbn ldp ldn vbnh

* lower pair, feedback input
* two Nx=1 devices a side at 1.25 mA each; three a side gave more loop gain
* but no division at 0 dBm, typical
xql1   xmix_ep  lbp  xmix_tail  gnd  npn13G2  Nx=1
xql2   xmix_ep  lbp  xmix_tail  gnd  npn13G2  Nx=1
xql3   xmix_en  lbn  xmix_tail  gnd  npn13G2  Nx=1
xql4   xmix_en  lbn  xmix_tail  gnd  npn13G2  Nx=1

* switching quad, divider input
* Two devices a position, as in rfd_mixer. One a position lost 4 dB at
* typical to high injection at 2.5 mA. Three a position gained 1.5 dB at
* typical but broke the lock at 0 dBm into a jittered pattern at typical and
* into no output at the fast, cold corner.
xqa1   ldp  qbp  xmix_ep  gnd  npn13G2  Nx=1
xqa2   ldp  qbp  xmix_ep  gnd  npn13G2  Nx=1
xqa3   ldn  qbn  xmix_ep  gnd  npn13G2  Nx=1
xqa4   ldn  qbn  xmix_ep  gnd  npn13G2  Nx=1
xqb1   ldp  qbn  xmix_en  gnd  npn13G2  Nx=1
xqb2   ldp  qbn  xmix_en  gnd  npn13G2  Nx=1
xqb3   ldn  qbp  xmix_en  gnd  npn13G2  Nx=1
xqb4   ldn  qbp  xmix_en  gnd  npn13G2  Nx=1

* collector loads
* The 2.5 mA a side fixes R at about 280 ohm for ld 0.71 V below vcc. A
* smaller R over a common drop resistor lost 1 dB, and ld sits near 12 GHz
* with about 45 fF, so a larger R would add little at fin/2.
xrlp   vcc  ldp  gnd  rppd  w=2u  l=1.78u
xrln   vcc  ldn  gnd  rppd  w=2u  l=1.78u

* unused active-load ports
* x is the collector net here and fb has no loop to close. Both are linked
* to ld through the kit's shortest rppd, so the ports stay distinct nets and
* carry no current. rfd_div2_res joins fb to x, as rfd_div2 does.
xrxp   ldp  xp   gnd  rppd  w=2u  l=0.5u
xrxn   ldn  xn   gnd  rppd  w=2u  l=0.5u
xrfbp  xp   fbp  gnd  rppd  w=2u  l=0.5u
xrfbn  xn   fbn  gnd  rppd  w=2u  l=0.5u

* tail sink
* 54 units, the 32 of the mixer tail and the 22 of the load tail of rfd_core,
* for the same 5 mA in two halves of 27 fingers
xtail1 xmix_tail vbnh gnd gnd sg13_hv_nmos w=135u l=0.5u ng=27 as=26.4p ad=26.4p ps=150.56u pd=150.56u
xtail2 xmix_tail vbnh gnd gnd sg13_hv_nmos w=135u l=0.5u ng=27 as=26.4p ad=26.4p ps=150.56u pd=150.56u

* wire loads
* scaled from the extracted rfd_core: ld joins its x and ld tracks, and the
* tail grows with the sink from 32 to 54 units
xwqbp  qbp        gnd  cparasitic  c=11f
xwqbn  qbn        gnd  cparasitic  c=11f
xwldp  ldp        gnd  cparasitic  c=9f
xwldn  ldn        gnd  cparasitic  c=9f
xwep   xmix_ep    gnd  cparasitic  c=7.5f
xwen   xmix_en    gnd  cparasitic  c=7.5f
xwlbp  lbp        gnd  cparasitic  c=3f
xwlbn  lbn        gnd  cparasitic  c=3f
xwtail xmix_tail  gnd  cparasitic  c=34f

.ends rfd_rcore
