* ----------------------------------------------------------------------------
* rfd_mixer.spice  Gilbert quad with feedback lower pair
* ----------------------------------------------------------------------------

.subckt rfd_mixer vcc gnd qbp qbn lbp lbn xp xn vbnh

* lower pair, feedback input
* two Nx=1 devices a side at 0.75 mA each, near the knee of fT
xql1 ep lbp tail gnd npn13G2 Nx=1
xql2 ep lbp tail gnd npn13G2 Nx=1
xql3 en lbn tail gnd npn13G2 Nx=1
xql4 en lbn tail gnd npn13G2 Nx=1

* switching quad, divider input
* two devices a position, so one side's 1.5 mA splits four ways when balanced
xqa1 xp qbp ep gnd npn13G2 Nx=1
xqa2 xp qbp ep gnd npn13G2 Nx=1
xqa3 xn qbn ep gnd npn13G2 Nx=1
xqa4 xn qbn ep gnd npn13G2 Nx=1
xqb1 xp qbn en gnd npn13G2 Nx=1
xqb2 xp qbn en gnd npn13G2 Nx=1
xqb3 xn qbp en gnd npn13G2 Nx=1
xqb4 xn qbp en gnd npn13G2 Nx=1

* tail sink
* 32 units for 3 mA in two halves of 16 fingers, 5 um each: the drain sits
* near 0.3 V at 3.0 V and -40 C, where a unit gives 86%
xtail1 tail vbnh gnd gnd sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xtail2 tail vbnh gnd gnd sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

.ends rfd_mixer
