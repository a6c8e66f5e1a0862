* ----------------------------------------------------------------------------
* rfd_load.spice  shunt-shunt feedback active load
* ----------------------------------------------------------------------------

.subckt rfd_load vcc gnd xp xn fbp fbn ldp ldn vbnh

* amplifier pair
* one Nx=1 device a side at 1 mA, common-emitter from x to ld
xqap ldp xp em gnd npn13G2 Nx=1
xqan ldn xn em gnd npn13G2 Nx=1

* collector loads
* 470 ohm carries the 1.1 mA amplifier current plus about 0.3 mA of feedback
* current, putting ld 0.71 V below vcc for tail headroom at 3.0 V and -40 C.
* Drawn 4.2 um wide for 0.4 mA/um and twelve contact widths a head at the
* worst corner's 1.7 mA; 7.31 um keeps the 2 um by 3.35 um value at typical.
xrcp vcc ldp gnd rppd w=4.2u l=7.31u
xrcn vcc ldn gnd rppd w=4.2u l=7.31u

* feedback resistors and series damping
* 2.5 um of rfb and 0.5 um of rdamp in series, about 458 ohm at typical, set
* the transimpedance. rdamp is the damping resistor at the x end, drawn at the
* kit's shortest rppd (0.5 um). At this loop gain the inner loop keeps over
* 70 deg of margin with rdamp shorted too, so it carries no stability. 2.5 um
* in place of 2.15 um gains about 1 dB at the slow, hot corner; with the
* level shift's series resistor as long as before it carried the quad's
* offset into a slow, cold sample (2 of 30 failed), and with that resistor
* shortened to 149 ohm none of 30 fails there.
xrfbp ldp fbmp gnd rppd w=2u l=2.5u
xrfbn ldn fbmn gnd rppd w=2u l=2.5u
xrdp  fbmp fbp gnd rppd w=2u l=0.5u
xrdn  fbmn fbn gnd rppd w=2u l=0.5u

* pull-ups
* 660 ohm feeds about 1.25 mA of the quad's 1.5 mA into x, so the feedback
* path drops about 0.13 V. Drawn 3.8 um wide and 9.41 um long, the same
* value as 2 um by 4.84 um, for the worst corner's 1.5 mA.
xrpup vcc xp gnd rppd w=3.8u l=9.41u
xrpun vcc xn gnd rppd w=3.8u l=9.41u

* tail sink
* 22 units for 2 mA in two halves of 11 fingers, 5 um each, one a side of
* the axis; the emitter node sits near 1.5 V at 3.3 V
xtail1 em vbnh gnd gnd sg13_hv_nmos w=55u l=0.5u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u
xtail2 em vbnh gnd gnd sg13_hv_nmos w=55u l=0.5u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u

.ends rfd_load
