* ----------------------------------------------------------------------------
* rfd_shift.spice  one-Vbe level shift to the lower pair
* ----------------------------------------------------------------------------

.subckt rfd_shift vcc gnd ldp ldn lbp lbn vbnh

* followers
* three Nx=1 devices a side share 1.5 mA. One device at 1.5 mA ran so dense
* that its ohmic drops carried the kit's 10% area mismatch into a 25 mV
* offset on lb, which the quad chopped up to fin and which stopped division
* in 2 of 30 mismatch samples at the slow, hot corner.
xqfp1 vcs ldp efp gnd npn13G2 Nx=1
xqfp2 vcs ldp efp gnd npn13G2 Nx=1
xqfp3 vcs ldp efp gnd npn13G2 Nx=1
xqfn1 vcs ldn efn gnd npn13G2 Nx=1
xqfn2 vcs ldn efn gnd npn13G2 Nx=1
xqfn3 vcs ldn efn gnd npn13G2 Nx=1

* series resistors
* About 149 ohm at 27 C and the lower pair's diffusion capacitance roll the
* loop off above fout. The pole falls as gm rises, so it bites hardest at the
* fast, cold corner, where the loop otherwise runs as an unlocked pair of
* tones at 27 GHz and 0 dBm. rhigh in place of rppd: its -2300 ppm/K lowers
* the resistor by a fifth at 125 C and raises it by a sixth at -40 C, so the
* pole moves up where gain is short and down where it is plentiful.
* w = 8 um keeps its head resistance small at this length. 0.75 um in place
* of 0.95 um (183 ohm) moves the pole up: with the longer rfb of rfd_load it
* gains 1.5 dB at the slow, hot corner, and the slow, cold mismatch sample
* that the quad's offset had stopped divides again.
xrsp efp lbp gnd rhigh w=8u l=0.75u
xrsn efn lbn gnd rhigh w=8u l=0.75u

* collector drop
* 180 ohm drops 0.55 V at 3 mA, so Vce stays below 1.4 V with ld 0.25 V
* below its rest at 125 C; 1 pF returns the collector current locally
xrcs vcc vcs gnd rppd w=4u l=2.6u
xccs vcs gnd cap_cmim w=26u l=26u

* sinks
* 16 units a side for 1.5 mA; the emitters sit near 1.6 V
xsinkp efp vbnh gnd gnd sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xsinkn efn vbnh gnd gnd sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* wire loads
* lb leaves the core beside ld, whose extraction carries the riser, so the
* shift's own lb wire is short
xwvcs vcs gnd cparasitic c=4f
xwefp efp gnd cparasitic c=3f
xwefn efn gnd cparasitic c=3f
xwlbp lbp gnd cparasitic c=1.5f
xwlbn lbn gnd cparasitic c=1.5f

.ends rfd_shift
