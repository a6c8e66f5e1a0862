* ----------------------------------------------------------------------------
* rfd_bias.spice  bench-current mirror master and power-down
* ----------------------------------------------------------------------------

.subckt rfd_bias vcc gnd iref pd vbnh

* mirror master
* 2 units of 100 uA (w=5u l=0.5u ng=1 each), so every sink is a ratio of units.
* A unit of 5 um in place of 10 um halves every sink's drain and wiring
* capacitance for about 2% of current at 0.3 V drain. The sink gates, about
* 1.5 pF, are the line's only filter: a series resistor would slow the
* release from power-down further.
xmaster vbnh vbnh gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xwire   iref vbnh gnd rppd w=4u l=0.5u

* power-down
* pd high pulls the line to gnd, so every sink turns off
xpdline vbnh pd gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xwiref  iref gnd cparasitic c=5f
xwline  vbnh gnd cparasitic c=40f

.ends rfd_bias
